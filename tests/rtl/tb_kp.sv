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
    `include "igla_lines_check.svh"
    `include "igla_kp_reference.svh"

    always #5 ref_clk = ~ref_clk;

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
        while (dut.state != START && dut.state != HALT && cycles < 300) begin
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

    // The integer references must hold exactly. The real ones hold to a code for Kp,
    // and to 1.5 codes for the preset, whose place is rounded and whose bend is floored.
    task automatic check_kp(input int ring, input int low, input int high, input string what);
        int  place;
        int  position;
        real want_kp;
        real want_preset;

        run_counts(ring, low, high, 16'h0011, 0);
        place = place_of(low, high);
        position = place - 256;
        want_kp = kp_exact(ring, low, high, position);
        want_preset = preset_exact(low, high);
        expect_value(result_state, TRACK, {what, ": TRACK"});
        expect_value(dut.kp, kp_of(ring, low, high), {what, ": kp"});
        expect_value(fine, preset_of(low, high), {what, ": preset"});
        expect_true(dut.kp >= want_kp - 1.0 && dut.kp <= want_kp + 1.0,
                    $sformatf("%s: kp %0d against %.3f", what, dut.kp, want_kp));
        expect_true(fine >= want_preset - 1.5 && fine <= want_preset + 1.5,
                    $sformatf("%s: preset %0d against %.3f", what, fine, want_preset));
        expect_true(cycles_in_kp <= 100, $sformatf("%s: %0d cycles in KP", what, cycles_in_kp));
        expect_value(band, 5, {what, ": band from BAND_OVR"});
        expect_value(div_n, 7, {what, ": div_n taken at TRACK"});
    endtask

    task automatic check_fine(input int ring, input int low, input int high, input int code,
                              input int want_kp, input string what);
        run_counts(ring, low, high, 16'h0019, code);
        expect_value(result_state, TRACK, {what, ": TRACK"});
        expect_value(fine, code, {what, ": preset from FINE_OVR"});
        expect_value(dut.kp, want_kp, {what, ": kp"});
        expect_value(dut.kp, kp_scaled(kp_raw(ring, low, high), position_of_fine(code)),
                     {what, ": kp against the integer reference"});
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

        // At mid-scale the slope is exactly 1 and the bend 90 codes
        run_counts(135, 224, 288, 16'h0011, 0);
        expect_value(dut.kp, 111, "typical counts give kp 111");
        expect_value(fine, 934, "typical counts give fine 1024 - 90");
        expect_value(cycles_in_kp, 92, "cycles in KP at typical counts");
        $display("tb_kp: %0d cycles in KP at typical counts", cycles_in_kp);

        // Near u = 0.2 (q 307) and 0.8 (q 1229), the bend is 57 both ways
        run_counts(135, 240, 320, 16'h0011, 0);
        expect_value(fine, 563 - 57, "q 307: preset");
        expect_value(dut.kp, 76, "q 307: kp 89 scaled by 0.859");
        run_counts(135, 192, 272, 16'h0011, 0);
        expect_value(fine, 1485 - 57, "q 1229: preset");
        expect_value(dut.kp, 102, "q 1229: kp 89 scaled by 1.141");

        check_kp(135, 224, 288, "typical");
        check_kp(135, 240, 320, "u near 0.2");
        check_kp(135, 192, 272, "u near 0.8");
        check_kp(200, 240, 330, "fast ring");
        check_kp(90, 100, 400, "slow ring, wide span");
        check_kp(120, 200, 290, "ring 120, span 90");
        check_kp(90, 200, 320, "ring 90, span 120");
        check_kp(160, 256, 300, "target on the low count");
        check_kp(160, 200, 256, "target on the high count");
        check_kp(87, 255, 400, "smallest plausible ring");
        check_kp(293, 100, 257, "largest plausible ring");

        // Ends of the span get no bend
        run_counts(160, 256, 300, 16'h0011, 0);
        expect_value(fine, 256, "target on the low count: preset 256");
        run_counts(160, 200, 256, 16'h0011, 0);
        expect_value(fine, 1792, "target on the high count: preset 1792");

        // Kp limits: 1634 at q 768, 1090 scaled to 835 at q 0, and a saturated
        // quotient of 4095 at q 1536
        run_counts(293, 255, 257, 16'h0011, 0);
        expect_value(dut.kp, 1023, "kp saturates at 1023");
        expect_value(fine, 934, "preset with a span of 2");
        run_counts(293, 256, 259, 16'h0011, 0);
        expect_value(dut.kp, 835, "kp above 1023 before the slope");
        expect_value(fine, 256, "preset with the target on the low count of a span of 3");
        run_counts(87, 255, 256, 16'h0011, 0);
        expect_value(result_state, TRACK, "span of 1: TRACK");
        expect_value(dut.kp, 1023, "saturated quotient gives kp 1023");
        expect_value(fine, 1792, "preset with the target on the high count of a span of 1");

        // FINE OVERRIDE

        // Kp 111 at q 0, 521 and 1536 is 84.98, 102.63 and 137.02, so both roundings
        // show, and the codes below 256 and above 1792 clamp.
        check_fine(135, 224, 288, 777, 103, "fine_override 777");
        check_fine(135, 224, 288, 100, 85, "fine_override 100");
        check_fine(135, 224, 288, 256, 85, "fine_override 256");
        check_fine(135, 224, 288, 1024, 111, "fine_override 1024");
        check_fine(135, 224, 288, 1792, 137, "fine_override 1792");
        check_fine(135, 224, 288, 2000, 137, "fine_override 2000");
        check_fine(135, 240, 320, 1024, 89, "fine_override at the counts of q 307");
        run_counts(135, 224, 288, 16'h0019, 777);
        expect_value(cycles_in_kp, 72, "cycles in KP under fine_override");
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
