// Directed test of the TDC decode: thermometer codes, bubbles, saturation and slip memory.
`timescale 1ns/1ps

module tb_decode;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              track = 1'b0;
    logic [7:0]        tdc_q = 8'b0000_1111;
    logic [8:0]        code_hot;
    logic              zero_positive;
    logic              eight_positive;
    logic              saturated;
    logic              near_zero;

    int checks = 0;
    int failures = 0;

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

    // The code is captured on the falling edge and the slip memory moves on the
    // rising edge that follows.
    task automatic sample(input logic [7:0] q, input int want, input string what);
        logic want_saturated;
        logic want_near;

        want_saturated = (want == 8) || (want == -8);
        want_near      = (want >= -1) && (want <= 1);
        tdc_q = q;
        @(negedge clk);
        #1;
        checks++;
        if (error() != want || saturated !== want_saturated || near_zero !== want_near) begin
            failures++;
            $display("FAIL %s: tdc_q %b gives error %0d saturated %b near_zero %b, expected %0d %b %b",
                     what, q, error(), saturated, near_zero, want, want_saturated, want_near);
        end
        @(posedge clk);
        #1;
    endtask

    task automatic restart();
        track = 1'b0;
        @(posedge clk);
        #1;
        track = 1'b1;
    endtask

    initial begin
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

        // a saturated code reached from an in-range code takes its own sign, and a
        // jump straight to the other end is a slip that keeps the sign
        sample(8'b1111_1111,  8, "code 8 after a negative error");
        sample(8'b0000_0000,  8, "code 0 after a slip to 8");
        sample(8'b0000_0000,  8, "code 0 held after the slip");
        sample(8'b0111_1111,  3, "back in range");
        sample(8'b0000_0000, -8, "code 0 after a positive error");
        sample(8'b1111_1111, -8, "code 8 after a slip to 0");
        sample(8'b0011_1111,  2, "positive error");
        sample(8'b0000_1111,  0, "zero error");
        sample(8'b0000_0000, -8, "code 0 after a zero error");

        // the first saturated codes after a restart take their own sign
        restart();
        sample(8'b1111_1111,  8, "first code 8");
        sample(8'b0000_0000,  8, "code 0 after a first code 8");
        restart();
        sample(8'b0000_0000, -8, "first code 0");
        sample(8'b1111_1111, -8, "code 8 after a first code 0");
        sample(8'b0000_1111,  0, "zero error after saturation");
        sample(8'b1111_1111,  8, "code 8 after an in-range code");

        // a code that changes after the falling edge waits for the next one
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
        if (error() != 2) begin
            failures++;
            $display("FAIL capture: error %0d after the falling edge, expected 2", error());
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
