// Directed test of the TDC decode: thermometer codes, bubbles, saturation and slips.
`timescale 1ns/1ps

module tb_decode;

    logic              clk = 1'b0;
    logic              rst_n;
    logic              track = 1'b0;
    logic [7:0]        tdc_q = 8'b0000_1111;
    logic              div_clk = 1'b0;
    logic [8:0]        code_hot;
    logic              zero_positive;
    logic              eight_positive;
    logic              saturated;
    logic              near_zero;

    int checks = 0;
    int failures = 0;

    // After a restart the memory is cleared on the edge that copies the next sample into
    // the second stage, and the edge after it pairs that sample with its window, as at
    // TRACK entry.
    bit rearm = 1'b0;

    igla_tdc_decode dut (.*);

    always #5 clk = ~clk;

    // Error that the filter will apply, or 99 for a code that is not one-hot.
    function automatic int error();
        if ($countones(code_hot) != 1 || $isunknown(code_hot))
            return 99;
        for (int code = 0; code < 9; code++)
            if (code_hot[code]) begin
                if (code == 0)
                    return zero_positive ? 8 : -8;
                if (code == 8)
                    return eight_positive ? 8 : -8;
                return code - 4;
            end
        return 99;
    endfunction

    // Each sample starts 1 ns after a rising edge, which stands for the TDC's reference
    // edge, and puts its div_clk edges (one unless given) between that edge and the
    // falling edge on which the code is captured, so they fall in the code's own window.
    // The code is checked after the next rising edge, which copies it into the second
    // stage, when the filter would use it.
    task automatic sample(input logic [7:0] q, input int want, input string what,
                          input int edges = 1);
        logic want_saturated;
        logic want_near;

        want_saturated = (want == 8) || (want == -8);
        want_near      = (want >= -1) && (want <= 1);
        tdc_q = q;
        for (int pulse = 0; pulse < edges; pulse++) begin
            div_clk = 1'b1;
            #0.5;
            div_clk = 1'b0;
            #0.5;
        end
        @(negedge clk);
        @(posedge clk);
        #1;
        if (rearm) begin
            track = 1'b1;
            rearm = 1'b0;
        end
        checks++;
        if (error() != want || saturated !== want_saturated || near_zero !== want_near) begin
            failures++;
            $display("FAIL %s: tdc_q %b gives error %0d saturated %b near_zero %b, expected %0d %b %b",
                     what, q, error(), saturated, near_zero, want, want_saturated, want_near);
        end
    endtask

    task automatic restart();
        track = 1'b0;
        rearm = 1'b1;
    endtask

    initial begin
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1;
        rst_n = 1'b1;
        restart();

        // thermometer codes
        sample(8'b0000_1111,  0, "code 4");
        sample(8'b0000_0111, -1, "code 3");
        sample(8'b0001_1111,  1, "code 5");
        sample(8'b0000_0011, -2, "code 2");
        sample(8'b0011_1111,  2, "code 6");
        sample(8'b0000_0001, -3, "code 1");
        sample(8'b0111_1111,  3, "code 7");

        // bubbles count as ones
        sample(8'b0001_0111,  0, "bubble at tap 3");
        sample(8'b0110_1111,  2, "bubble at tap 4");
        sample(8'b0000_0101, -2, "bubble at tap 1");

        // a jump between 0 and 8 with one div_clk edge a period is a fast crossing, so
        // every saturated code keeps its own sign
        sample(8'b1111_1111,  8, "code 8 after an in-range code");
        sample(8'b0000_0000, -8, "code 0 straight after code 8");
        sample(8'b1111_1111,  8, "code 8 straight after code 0");
        sample(8'b1111_1111,  8, "code 8 held");
        sample(8'b0000_0000, -8, "code 0 after code 8 held");
        sample(8'b0000_1111,  0, "zero error after the crossings");

        // a period with no div_clk edge is a lag slip; the code of that period keeps its
        // own sign, and later saturated codes are negative
        sample(8'b0000_0000, -8, "code 0 before the lag slip");
        sample(8'b1111_1111,  8, "code 8 in the period with no edge", 0);
        sample(8'b1111_1111, -8, "code 8 one period after the lag slip");
        sample(8'b1111_1111, -8, "code 8 two periods after the lag slip");
        sample(8'b0000_0000, -8, "code 0 after the lag slip");
        sample(8'b1111_1111, -8, "code 8 still after the lag slip");
        sample(8'b0000_0111, -1, "in range after the lag slip");
        sample(8'b1111_1111,  8, "code 8 after the lag slip was cleared");
        sample(8'b0000_0000, -8, "code 0 after the lag slip was cleared");
        sample(8'b0000_1111,  0, "zero error after the lag slip");

        // a period with two edges is a lead slip; after two of them and two periods with
        // no edge the count is back at zero, but the side is kept until a code 8 agrees
        sample(8'b1111_1111,  8, "code 8 before the leading slip");
        sample(8'b0000_0000, -8, "code 0 in the period with two edges", 2);
        sample(8'b0000_0000,  8, "code 0 one period after the leading slip");
        sample(8'b0000_0000,  8, "code 0 two periods after the leading slip");
        sample(8'b1111_1111,  8, "code 8 after the leading slip");
        sample(8'b0000_0000,  8, "code 0 in a second period with two edges", 2);
        sample(8'b0000_0000,  8, "code 0 in a period with no edge", 0);
        sample(8'b0000_0000,  8, "code 0 in another period with no edge", 0);
        sample(8'b0000_0000,  8, "code 0, one slip left");
        sample(8'b0000_0000,  8, "code 0 keeps the side with the slips undone");
        sample(8'b1111_1111,  8, "code 8 that agrees with the side");
        sample(8'b0000_0000, -8, "code 0 right after the agreement");
        sample(8'b0000_0000, -8, "code 0 after the agreement");
        sample(8'b0011_1111,  2, "positive error after the leading slips");

        // a lag beyond the low time of div_clk reads code 8; after the lag slip and
        // the slip back, code 8 keeps the lagging side until a code 0 agrees
        sample(8'b0000_1111,  0, "zero error before the lag beyond the low time");
        sample(8'b0000_0000, -8, "code 0 inside the low time");
        sample(8'b1111_1111,  8, "code 8 beyond the low time");
        sample(8'b1111_1111,  8, "code 8 in the period with no edge", 0);
        sample(8'b1111_1111, -8, "code 8 one period after the lag slip");
        sample(8'b1111_1111, -8, "code 8 two periods after the lag slip");
        sample(8'b1111_1111, -8, "code 8 in the period with two edges", 2);
        sample(8'b1111_1111, -8, "code 8 one period after the slip back");
        sample(8'b1111_1111, -8, "code 8 keeps the side after the slip back");
        sample(8'b1111_1111, -8, "code 8 still on the lagging side");
        sample(8'b0000_0000, -8, "code 0 that agrees with the side");
        sample(8'b1111_1111,  8, "code 8 right after the agreement");
        sample(8'b1111_1111,  8, "code 8 after the agreement");
        sample(8'b0000_1111,  0, "zero error after the lagging side");

        // a slip while in range does not count, and three slips is the limit
        sample(8'b0000_1111,  0, "zero error with two edges", 2);
        sample(8'b0000_0000, -8, "code 0 after an in-range slip");
        sample(8'b0000_0000, -8, "code 0 still after an in-range slip");
        sample(8'b1111_1111,  8, "first of four lead slips", 2);
        sample(8'b1111_1111,  8, "second of four lead slips", 2);
        sample(8'b0000_0000,  8, "third of four lead slips", 2);
        sample(8'b0000_0000,  8, "fourth of four lead slips", 2);
        sample(8'b0000_0000,  8, "first of four lag slips", 0);
        sample(8'b0000_0000,  8, "second of four lag slips", 0);
        sample(8'b0000_0000,  8, "third of four lag slips", 0);
        sample(8'b0000_0000,  8, "fourth of four lag slips", 0);
        sample(8'b0000_0000, -8, "one period after the lag slips");
        sample(8'b0000_0000, -8, "count held at three lead slips");
        sample(8'b0000_1111,  0, "zero error after the limit");

        // a restart clears the count, and the first code after it counts its own window
        sample(8'b0000_0000, -8, "code 0 before a lag slip and a restart");
        sample(8'b1111_1111,  8, "code 8 in a period with no edge", 0);
        sample(8'b1111_1111, -8, "code 8 one period later");
        restart();
        sample(8'b1111_1111,  8, "first code 8 after the restart");
        sample(8'b1111_1111,  8, "second code 8 after the restart");
        sample(8'b1111_1111,  8, "third code 8 after the restart");
        restart();
        sample(8'b0000_0000, -8, "first code 0, no edge in its window", 0);
        sample(8'b1111_1111, -8, "code 8 one period after the first window");
        sample(8'b1111_1111, -8, "code 8 two periods after the first window");
        sample(8'b0000_1111,  0, "zero error after the first window");

        // outside track the count is held at zero whatever the windows hold
        track = 1'b0;
        sample(8'b0000_0000, -8, "code 0 outside track", 0);
        sample(8'b0000_0000, -8, "code 0 outside track, no edge", 0);
        sample(8'b1111_1111,  8, "code 8 outside track, two edges", 2);
        sample(8'b1111_1111,  8, "code 8 outside track", 2);
        track = 1'b1;

        // a code that changes after the falling edge waits for the next one, and a
        // captured code is decoded only after the rising edge that follows
        sample(8'b0000_1111,  0, "zero error before the capture test");
        @(negedge clk);
        #1;
        tdc_q = 8'b0011_1111;
        @(posedge clk);
        #1;
        checks++;
        if (error() != 0) begin
            failures++;
            $display("FAIL capture: error %0d before the falling edge, expected 0", error());
        end
        @(negedge clk);
        #1;
        checks++;
        if (error() != 0) begin
            failures++;
            $display("FAIL capture: error %0d after the falling edge, expected 0 until the rising edge", error());
        end
        @(posedge clk);
        #1;
        checks++;
        if (error() != 2) begin
            failures++;
            $display("FAIL capture: error %0d after the rising edge, expected 2", error());
        end

        // reset value of the capture register
        rst_n = 1'b0;
        #1;
        checks++;
        if (error() != 0 || saturated !== 1'b0 || near_zero !== 1'b1) begin
            failures++;
            $display("FAIL reset: error %0d saturated %b near_zero %b", error(), saturated, near_zero);
        end

        $display("tb_decode: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
