* feedback divider, three 2/3 cells with modulus extension

.subckt div dco_clk div_n0 div_n1 div_n2 div_n3 div_rst div_clk VDD VSS

* 2/3 CHAIN
* Cells 1 and 3 reset with fo high, cell 2 only when cell 3 is bypassed (n3b).
xcell1 dco_clk div_rst VDD mod2 div_n0 fo1 mod1 VDD VSS div23
xcell2 fo1 div_rst n3b mod_in2 div_n1 fo2 mod2 VDD VSS div23
xcell3 fo2 div_rst VDD VDD div_n2 fo3 mod3 VDD VSS div23

* EXTENSION AND OUTPUT
xext div_n1 div_n2 div_n3 div_rst fo1 mod2 mod3 mod_in2 n3b div_clk VDD VSS div_ext

* WIRE ESTIMATES
cw_fo1 fo1 VSS 2f
cw_fo2 fo2 VSS 1f
cw_mod2 mod2 VSS 2f
cw_mod3 mod3 VSS 2f
cw_mod_in2 mod_in2 VSS 1f
cw_n3b n3b VSS 1f
.ends div
