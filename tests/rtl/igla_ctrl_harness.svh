// igla_ctrl with its ports as testbench signals, the bus tasks and a 100 MHz reference.
// The including module defines CODE_ZERO, the code that tdc_q starts at.

logic        ref_clk = 1'b0;
logic        rst_n;
logic [7:0]  tdc_q = CODE_ZERO;
logic        div_clk = 1'b0;
logic        presc_clk = 1'b0;
logic        psel = 1'b0;
logic        penable = 1'b0;
logic        pwrite = 1'b0;
logic [3:0]  paddr = '0;
logic [15:0] pwdata = '0;
logic [15:0] prdata;

logic [3:0]  band;
logic [10:0] fine;
logic [5:0]  fine_line;
logic [5:0]  fine_line_b;
logic [31:1] seg;
logic [31:1] seg_b;
logic [3:0]  div_n;
logic        div_rst;
logic        dco_en;
logic        dco_start_req;
logic        tdc_en;
logic        cal_en;
logic        bias_en;
logic        out_en;
logic        lock;
logic        lock_lost;
logic        err_search;
logic        err_cal;

igla_ctrl dut (.*);

`include "igla_bus.svh"

always #5 ref_clk = ~ref_clk;

`include "igla_lines_check.svh"
