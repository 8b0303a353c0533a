// Reset test of igla_ctrl: no output may be unknown a few cycles after reset.
`timescale 1ns/1ps

module tb_reset;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic [7:0]  tdc_q = 8'b0000_1111;
    logic        div_clk = 1'b0;
    logic        presc_clk = 1'b0;

    // The bus is idle, and an idle master need not drive its address or data.
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'bx;
    logic [3:0]  paddr = 'x;
    logic [15:0] pwdata = 'x;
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

    always #5 ref_clk = ~ref_clk;

    int unknowns = 0;

    task automatic check(input logic [15:0] value, input string name);
        if ($isunknown(value)) begin
            unknowns++;
            $display("unknown output %s = %b", name, value);
        end
    endtask

    // rst_n falls from unknown at 1 ns, before the first clock edge, as a power-on
    // reset would.
    initial begin
        #1;
        rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #2;
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        #2;

        check(16'(band), "band");
        check(16'(fine), "fine");
        check(16'(fine_line), "fine_line");
        check(16'(fine_line_b), "fine_line_b");
        check(16'(seg[15:1]), "seg[15:1]");
        check(16'(seg[31:16]), "seg[31:16]");
        check(16'(seg_b[15:1]), "seg_b[15:1]");
        check(16'(seg_b[31:16]), "seg_b[31:16]");
        check(16'(div_n), "div_n");
        check(16'(div_rst), "div_rst");
        check(16'(dco_en), "dco_en");
        check(16'(dco_start_req), "dco_start_req");
        check(16'(tdc_en), "tdc_en");
        check(16'(cal_en), "cal_en");
        check(16'(bias_en), "bias_en");
        check(16'(out_en), "out_en");
        check(16'(lock), "lock");
        check(16'(lock_lost), "lock_lost");
        check(16'(err_search), "err_search");
        check(16'(err_cal), "err_cal");
        check(prdata, "prdata");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
