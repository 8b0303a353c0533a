// Directed test of the acquisition gear: 8 in-range codes, a 32-cycle bound, restarts and hold.
`timescale 1ns/1ps

module tb_gear;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic run = 1'b0;
    logic saturated = 1'b1;
    logic acquire;
    logic acquire_short;
    logic acquire_free;

    int checks = 0;
    int failures = 0;

    igla_gear #(.MAX_CYCLES (32)) dut (.*);

    igla_gear dut_free (.clk, .rst_n, .start, .run, .saturated, .acquire (acquire_free));

    igla_gear #(.IN_RANGE_COUNT (3), .MAX_CYCLES (12)) dut_short (
        .clk, .rst_n, .start, .run, .saturated, .acquire (acquire_short)
    );

    always #5 clk = ~clk;

    task automatic expect_gear(input logic want, input string what);
        checks++;
        if (acquire !== want) begin
            failures++;
            $display("FAIL %s: acquire %b, expected %b", what, acquire, want);
        end
    endtask

    task automatic expect_short(input logic want, input string what);
        checks++;
        if (acquire_short !== want) begin
            failures++;
            $display("FAIL %s: acquire %b with counts 3 and 12, expected %b", what, acquire_short, want);
        end
    endtask

    task automatic samples(input int count, input logic sat, input logic running = 1'b1);
        run       = running;
        saturated = sat;
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic restart();
        start = 1'b1;
        @(posedge clk);
        #1;
        start = 1'b0;
    endtask

    initial begin
        rst_n = 1'b0;
        #1;
        expect_gear(1'b0, "in reset");
        repeat (2) @(posedge clk);
        #1;
        rst_n = 1'b1;
        samples(3, 1'b0);
        expect_gear(1'b0, "no start after reset");

        // 8 in-range codes in a row end the gear
        restart();
        expect_gear(1'b1, "start");
        samples(5, 1'b1);
        expect_gear(1'b1, "saturated codes hold the gear");
        samples(7, 1'b0);
        expect_gear(1'b1, "7 in-range codes");
        samples(1, 1'b1);
        samples(7, 1'b0);
        expect_gear(1'b1, "a saturated code restarts the count");
        samples(1, 1'b0);
        expect_gear(1'b0, "8 in-range codes");

        // tracking holds through saturation until the next start
        samples(10, 1'b1);
        expect_gear(1'b0, "saturation after the gear ended");

        // a start in the middle of a count begins it again
        restart();
        samples(5, 1'b0);
        restart();
        expect_gear(1'b1, "second start");
        samples(7, 1'b0);
        expect_gear(1'b1, "7 in-range codes after the second start");
        samples(1, 1'b0);
        expect_gear(1'b0, "8 in-range codes after the second start");

        // a start takes the edge on which it comes, and that code is not counted
        run       = 1'b1;
        saturated = 1'b0;
        restart();
        samples(7, 1'b0);
        expect_gear(1'b1, "start with run, 7 codes after it");
        samples(1, 1'b0);
        expect_gear(1'b0, "start with run, 8 codes after it");

        // standby holds the count and the gear
        restart();
        samples(5, 1'b0);
        samples(30, 1'b0, 1'b0);
        expect_gear(1'b1, "held in standby after 5 codes");
        samples(30, 1'b1, 1'b0);
        samples(2, 1'b0);
        expect_gear(1'b1, "7 codes across standby");
        samples(1, 1'b0);
        expect_gear(1'b0, "8 codes across standby");

        // the gear ends after 32 samples at most, whatever the codes
        restart();
        repeat (3) begin
            samples(7, 1'b0);
            samples(1, 1'b1);
        end
        samples(7, 1'b0);
        expect_gear(1'b1, "31 samples, never 8 in range in a row");
        samples(1, 1'b1);
        expect_gear(1'b0, "32 samples end the gear");
        samples(5, 1'b0);
        expect_gear(1'b0, "tracking after the bound");

        restart();
        samples(31, 1'b1);
        expect_gear(1'b1, "31 saturated samples");
        samples(1, 1'b1);
        expect_gear(1'b0, "32 saturated samples end the gear");

        // the 8th in-range code on the 32nd sample ends it once
        restart();
        samples(24, 1'b1);
        samples(7, 1'b0);
        expect_gear(1'b1, "24 saturated and 7 in-range samples");
        samples(1, 1'b0);
        expect_gear(1'b0, "8th in-range code on the 32nd sample");

        // a restart clears the sample count, and standby holds it
        restart();
        samples(20, 1'b1);
        restart();
        samples(20, 1'b1);
        samples(40, 1'b1, 1'b0);
        samples(11, 1'b1);
        expect_gear(1'b1, "31 samples after a restart, across standby");
        samples(1, 1'b1);
        expect_gear(1'b0, "32 samples after a restart, across standby");

        // without the bound, only 8 in-range codes end the gear
        restart();
        samples(300, 1'b1);
        checks++;
        if (acquire_free !== 1'b1) begin
            failures++;
            $display("FAIL 300 saturated samples without the bound: acquire %b", acquire_free);
        end
        samples(7, 1'b0);
        samples(1, 1'b0);
        checks++;
        if (acquire_free !== 1'b0) begin
            failures++;
            $display("FAIL 8 in-range codes without the bound: acquire %b", acquire_free);
        end

        // other counts
        restart();
        samples(2, 1'b0);
        expect_short(1'b1, "2 in-range codes of 3");
        samples(1, 1'b0);
        expect_short(1'b0, "3 in-range codes of 3");
        restart();
        samples(11, 1'b1);
        expect_short(1'b1, "11 samples of 12");
        samples(1, 1'b1);
        expect_short(1'b0, "12 samples of 12");

        // reset ends the gear
        restart();
        rst_n = 1'b0;
        #1;
        expect_gear(1'b0, "reset during the gear");

        $display("tb_gear: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
