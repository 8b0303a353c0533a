// Bit mapping of the d_cosim wrapper, with settings from the file given by +settings=FILE.
`timescale 1ps/1ps

module tb_cosim;

    logic [0:9]  din;
    logic [0:29] dout;

    int checks = 0;
    int failures = 0;

    igla_cosim cosim (.*);

    task automatic expect_value(input int value, input int want, input string what);
        checks++;
        if (value != want) begin
            failures++;
            $display("FAIL %s: %0d, expected %0d", what, value, want);
        end
    endtask

    // din[0] is ref_clk, din[1] rst_n and din[2:9] tdc_q[7:0]
    logic ref_clk = 1'b0;
    always #5000 ref_clk = ~ref_clk;
    assign din[0] = ref_clk;

    initial begin
        din[1]   = 1'b0;
        din[2:9] = 8'b0011_1111;                 // e = +2
        repeat (2) @(posedge ref_clk);
        #2000;

        // settings written by test_rtl.py, in reset
        expect_value(dout[11:14], 7, "band");
        expect_value(dout[15:18], 9, "div_n");
        expect_value(dout[19], 1, "div_rst in reset");
        expect_value(dout[20], 0, "dco_start_req in reset");
        expect_value(dout[21], 1, "dco_en");
        expect_value(dout[22], 1, "tdc_en");
        expect_value(dout[23], 1, "bias_en");
        expect_value(dout[24:29], 0, "cal_en, out_en, lock, lock_lost, err_search, err_cal");

        din[1] = 1'b1;
        repeat (3) @(posedge ref_clk);
        #1000;
        expect_value(dout[0:10], 1300, "fine at the preset");
        expect_value(cosim.kp, 150, "kp rounded from 150.4");
        expect_value(cosim.start_wait, 3, "start_wait");

        // start, then one acquisition update of 4 x 150 x 2 / 64 = 18.75 steps down
        wait (dout[20] === 1'b1);
        repeat (3) @(posedge ref_clk);
        #1000;
        expect_value(dout[0:10], 1281, "fine after the first update");

        $display("tb_cosim: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
