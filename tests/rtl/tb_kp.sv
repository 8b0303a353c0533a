// Directed test of the Kp and fine preset arithmetic on written counts (cal_override).
`timescale 1ns/1ps

module tb_kp;

    localparam int KP_STATE = 4;
    localparam int START    = 5;
    localparam int TRACK    = 6;
    localparam int HALT     = 9;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic [7:0]  tdc_q = 8'b0000_1111;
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

    // REFERENCE ARITHMETIC

    // R is the RTL parameter, 1402 / 64 = 21.906 TDC steps
    function automatic real kp_exact(input int ring, input int low, input int high);
        return 20635976.0 / (1402.0 / 64.0 * ring * (high - low));
    endfunction

    function automatic real place_exact(input int low, input int high);
        return 256.0 + (256.0 - low) * 1536.0 / (high - low);
    endfunction

    // RUN ON WRITTEN COUNTS

    int cycles_in_kp;
    int result_state;

    task automatic run_counts(input int ring, input int low, input int high,
                              input logic [15:0] control, input int fine_written);
        int cycles;

        bus_write(4'h0, 16'h0000);
        bus_write(4'h7, 16'(ring));
        bus_write(4'h8, 16'(low));
        bus_write(4'h9, 16'(high));
        bus_write(4'h3, 16'(fine_written));
        bus_write(4'h2, 16'd5);
        bus_write(4'h1, 16'd7);
        bus_write(4'hB, 16'd4);
        bus_write(4'h0, control);

        cycles = 0;
        cycles_in_kp = 0;
        while (dut.state != START && dut.state != HALT && cycles < 200) begin
            @(posedge ref_clk);
            #2;
            cycles++;
            if (dut.state == KP_STATE)
                cycles_in_kp++;
        end
        repeat (5) @(posedge ref_clk);
        #2;
        result_state = dut.state;
    endtask

    task automatic check_kp(input int ring, input int low, input int high, input string what);
        real want_kp;
        real want_place;

        run_counts(ring, low, high, 16'h0011, 0);
        want_kp = kp_exact(ring, low, high);
        want_place = place_exact(low, high);
        expect_value(result_state, TRACK, {what, ": TRACK"});
        expect_true(dut.kp >= want_kp - 0.5 && dut.kp <= want_kp + 0.5,
                    $sformatf("%s: kp %0d against %.3f", what, dut.kp, want_kp));
        expect_true(fine >= want_place - 0.5 && fine <= want_place + 0.5,
                    $sformatf("%s: preset %0d against %.3f", what, fine, want_place));
        expect_true(cycles_in_kp <= 60, $sformatf("%s: %0d cycles in KP", what, cycles_in_kp));
        expect_value(band, 5, {what, ": band from BAND_OVR"});
        expect_value(div_n, 7, {what, ": div_n taken at TRACK"});
    endtask

    task automatic check_error(input int ring, input int low, input int high,
                               input logic want_search, input logic want_cal, input string what);
        run_counts(ring, low, high, 16'h0011, 0);
        expect_value(result_state, HALT, {what, ": HALT"});
        expect_value({err_search, err_cal}, {want_search, want_cal}, {what, ": error bits"});
    endtask

    initial begin
        rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #2;
        rst_n = 1'b1;

        // KP AND PRESET

        run_counts(135, 224, 288, 16'h0011, 0);
        expect_value(dut.kp, 109, "typical counts give kp 109");
        expect_value(fine, 1024, "typical counts give fine 1024");

        check_kp(135, 224, 288, "typical");
        check_kp(200, 240, 330, "fast ring");
        check_kp(90, 100, 400, "slow ring, wide span");
        check_kp(120, 200, 290, "ring 120, span 90");
        check_kp(90, 200, 320, "ring 90, span 120");
        check_kp(160, 256, 300, "target on the low count");
        check_kp(160, 200, 256, "target on the high count");
        check_kp(87, 255, 400, "smallest plausible ring");
        check_kp(293, 100, 257, "largest plausible ring");

        run_counts(293, 255, 257, 16'h0011, 0);
        expect_value(dut.kp, 1023, "kp saturates at 1023");
        expect_value(fine, 1024, "preset with a span of 2");

        // FINE OVERRIDE

        run_counts(135, 224, 288, 16'h0019, 777);
        expect_value(result_state, TRACK, "fine_override: TRACK");
        expect_value(fine, 777, "fine_override: preset from FINE_OVR");
        expect_value(dut.kp, 109, "fine_override: kp unchanged");
        expect_true(cycles_in_kp < 40, $sformatf("fine_override: %0d cycles in KP", cycles_in_kp));
        $display("tb_kp: %0d cycles in KP with fine_override at typical counts", cycles_in_kp);

        // ERRORS

        check_error(135, 288, 224, 1'b1, 1'b0, "counts swapped");
        check_error(135, 240, 240, 1'b1, 1'b0, "no span");
        check_error(135, 270, 400, 1'b1, 1'b0, "target below the span");
        check_error(135, 100, 250, 1'b1, 1'b0, "target above the span");
        check_error(86, 224, 288, 1'b0, 1'b1, "ring count below the window");
        check_error(294, 224, 288, 1'b0, 1'b1, "ring count above the window");
        check_error(0, 224, 288, 1'b0, 1'b1, "dead ring");

        $display("tb_kp: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
