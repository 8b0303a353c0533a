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

// DAC LINES
// Every cycle, in every state and under the overrides, the lines and their
// complements must give the code that fine holds.
function automatic logic [31:1] segments_of(input logic [10:0] code);
    logic [31:1] lines;
    for (int k = 1; k < 32; k++)
        lines[k] = int'(code[10:6]) >= k;
    return lines;
endfunction

always @(negedge ref_clk)
    if (!$isunknown(fine)) begin
        checks++;
        if (fine_line !== fine[5:0] || fine_line_b !== ~fine[5:0]
            || seg !== segments_of(fine) || seg_b !== ~segments_of(fine)) begin
            failures++;
            $display("FAIL DAC lines at fine %0d: %b %b, complements %b %b",
                     fine, seg, fine_line, seg_b, fine_line_b);
        end
    end
