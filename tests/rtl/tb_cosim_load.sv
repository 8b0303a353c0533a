// Register loads of the d_cosim wrapper at the reset release, from the file given by +settings=FILE.
`timescale 1ps/1ps

module tb_cosim_load;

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

    logic ref_clk = 1'b0;
    always #5000 ref_clk = ~ref_clk;
    assign din[0]  = ref_clk;
    assign din[10] = 1'b0;
    assign din[11] = 1'b0;

    int edge_count = 0;
    int bias_edge = -1;
    int kp_edge = -1;
    int track_edge = -1;

    always @(posedge ref_clk) begin
        #1000;
        edge_count++;
        if (bias_edge < 0 && cosim.dut.state == 4'd1)
            bias_edge = edge_count;
        if (kp_edge < 0 && cosim.dut.state == 4'd4)
            kp_edge = edge_count;
        if (track_edge < 0 && cosim.dut.state == 4'd6)
            track_edge = edge_count;
    end

    initial begin
        din[1]   = 1'b0;
        din[2:9] = 8'b0000_1111;                 // e = 0
        repeat (2) @(posedge ref_clk);
        #2000;
        edge_count = 0;
        din[1] = 1'b1;

        // The loads are in place before the sequencer leaves IDLE.
        wait (bias_edge > 0);
        expect_value(cosim.dut.div_n_set, 9, "DIV_N loaded");
        expect_value(cosim.dut.regs.band_set, 7, "BAND_OVR loaded");
        expect_value(cosim.dut.regs.fine_set, 1300, "FINE_OVR loaded");
        expect_value(cosim.dut.regs.ring_count_set, 135, "CAL_COUNT loaded");
        expect_value(cosim.dut.regs.low_count_set, 224, "GAIN_LOW loaded");
        expect_value(cosim.dut.regs.high_count_set, 288, "GAIN_HIGH loaded");
        expect_value(cosim.dut.regs.bias_wait, 1, "BIAS_WAIT loaded");
        expect_value({cosim.dut.regs.cal_override, cosim.dut.regs.fine_override, cosim.dut.regs.band_override,
                      cosim.dut.regs.standby, cosim.dut.regs.enable}, 5'h1D, "CTRL loaded");
        expect_value(bias_edge, 3, "edge of BIAS");

        wait (track_edge > 0);
        // The write of BIAS_WAIT = 5 below lands inside the cold settling, so BIAS ends on it.
        expect_value(kp_edge, bias_edge + 5 + cosim.dut.sequencer.COLD_EXTRA, "KP after BIAS with the cold settling");
        expect_value(line_code(), 1300, "fine lines at the preset");
        expect_value(dout[0:3], 7, "band");
        expect_value(dout[4:7], 9, "div_n");
        // 111 from the average gain, scaled to the local gain at FINE_OVR 1300
        expect_value(cosim.dut.kp, 120, "kp from the loaded counts");

        // A write after the loads still reaches the register
        expect_value(cosim.dut.regs.bias_wait, 5, "BIAS_WAIT written after the loads");
        expect_value(cosim.dut.regs.fine_set, 1300, "FINE_OVR kept after the write");

        $display("tb_cosim_load: %0d checks, %0d failures", checks, failures);
        $finish;
    end

    initial begin
        #2_000_000;
        $display("FAIL time-out");
        $display("tb_cosim_load: %0d checks, %0d failures", checks, failures + 1);
        $finish;
    end

endmodule
