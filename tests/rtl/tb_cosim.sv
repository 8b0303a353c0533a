// Bit mapping of the d_cosim wrapper, with register writes from the file given by +settings=FILE.
`timescale 1ps/1ps

module tb_cosim;

    logic [0:11] din;
    logic [0:11] dout_fine;
    logic [0:30] dout_seg;
    logic [0:30] dout_seg_b;
    logic [0:18] dout;

    int checks = 0;
    int failures = 0;

    igla_cosim cosim (.*);

    `include "igla_cosim_lines.svh"

    task automatic expect_value(input int value, input int want, input string what);
        checks++;
        if (value != want) begin
            failures++;
            $display("FAIL %s: %0d, expected %0d", what, value, want);
        end
    endtask

    // din[0] is ref_clk, din[1] rst_n, din[2:9] tdc_q[7:0], din[10] div_clk and
    // din[11] presc_clk
    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    always #5000 ref_clk = ~ref_clk;
    always #4500 div_clk = ~div_clk;
    assign din[0]  = ref_clk;
    assign din[10] = div_clk;
    assign din[11] = 1'b0;

    int write_edge;
    int edge_count;

    initial begin
        din[1]   = 1'b0;
        din[2:9] = 8'b0000_1111;                 // e = 0
        repeat (2) @(posedge ref_clk);
        #2000;

        // in reset
        expect_value(line_code(), 1024, "fine lines in reset");
        expect_value(dout[4:7], 10, "div_n in reset");
        expect_value(dout[8], 1, "div_rst in reset");
        expect_value(dout[9:18], 0, "other outputs in reset");

        // The first write (DIV_N) takes effect on the fifth edge after the release.
        din[1] = 1'b1;
        write_edge = -1;
        for (edge_count = 1; edge_count < 12; edge_count++) begin
            @(posedge ref_clk);
            #1000;
            if (write_edge < 0 && cosim.dut.div_n_set == 4'd9)
                write_edge = edge_count;
        end
        expect_value(write_edge, 5, "edge of the first write");
        expect_value(dout[12], 1, "bias_en in BIAS");

        // settings written by test_rtl.py, with the counts under cal_override
        wait (cosim.dut.state == 4'd6);
        @(posedge ref_clk);
        #1000;
        expect_value(line_code(), 1300, "fine lines at the preset");
        expect_value(dout[0:3], 7, "band");
        expect_value(dout[4:7], 9, "div_n");
        expect_value(dout[8], 0, "div_rst in TRACK");
        expect_value(dout[9], 1, "dco_start_req in TRACK");
        expect_value(dout[10], 1, "dco_en");
        expect_value(dout[11], 1, "tdc_en");
        expect_value(dout[12], 1, "bias_en");
        expect_value(dout[13], 0, "cal_en");
        // 111 from the counts, scaled by 1.084 at FINE_OVR 1300
        expect_value(cosim.dut.kp, 120, "kp from the written counts");

        // e = +2 lowers fine
        din[2:9] = 8'b0011_1111;
        repeat (3) @(posedge ref_clk);
        #1000;
        expect_value(line_code() >= 0 && line_code() < 1300, 1, "fine lines lowered by a leading feedback edge");
        expect_value(line_code(), cosim.fine, "fine lines against fine");

        $display("tb_cosim: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
