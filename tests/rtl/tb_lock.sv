// Directed test of the lock and loss-of-lock detector.
`timescale 1ns/1ps

module tb_lock;

    logic clk = 1'b0;
    logic rst_n;
    logic track = 1'b0;
    logic clear = 1'b0;
    logic near_zero = 1'b0;
    logic acquire = 1'b1;
    logic saturated = 1'b0;
    logic lock;
    logic lock_lost;

    int checks = 0;
    int failures = 0;

    igla_lock_detect dut (.*);

    always #5 clk = ~clk;

    task automatic cycles(input int count, input logic near, input logic sat);
        near_zero = near;
        saturated = sat;
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic expect_state(input logic want_lock, input logic want_lost, input string what);
        checks++;
        if (lock !== want_lock || lock_lost !== want_lost) begin
            failures++;
            $display("FAIL %s: lock %b lock_lost %b, expected %b %b",
                     what, lock, lock_lost, want_lock, want_lost);
        end
    endtask

    initial begin
        rst_n = 1'b0;
        #1;
        expect_state(1'b0, 1'b0, "in reset");
        repeat (2) @(posedge clk);
        #1;
        rst_n = 1'b1;
        track = 1'b1;

        // codes near zero in the acquisition gear do not count
        cycles(40, 1'b1, 1'b0);
        expect_state(1'b0, 1'b0, "40 good cycles in the acquisition gear");
        acquire = 1'b0;

        // 32 consecutive good cycles
        cycles(31, 1'b1, 1'b0);
        expect_state(1'b0, 1'b0, "31 good cycles");
        cycles(1, 1'b0, 1'b0);
        expect_state(1'b0, 1'b0, "a bad cycle restarts the count");
        cycles(31, 1'b1, 1'b0);
        expect_state(1'b0, 1'b0, "31 good cycles again");
        cycles(1, 1'b1, 1'b0);
        expect_state(1'b1, 1'b0, "32 good cycles");

        // errors above one step but in range keep lock
        cycles(10, 1'b0, 1'b0);
        expect_state(1'b1, 1'b0, "in-range errors");

        // three saturated cycles keep lock, four clear it
        cycles(3, 1'b0, 1'b1);
        expect_state(1'b1, 1'b0, "3 saturated cycles");
        cycles(1, 1'b1, 1'b0);
        cycles(3, 1'b0, 1'b1);
        expect_state(1'b1, 1'b0, "saturated run broken by a good cycle");
        cycles(1, 1'b0, 1'b1);
        expect_state(1'b0, 1'b1, "4 saturated cycles");

        // relock, and lock_lost stays set
        cycles(32, 1'b1, 1'b0);
        expect_state(1'b1, 1'b1, "relock after 32 good cycles");

        // leaving track drops lock only
        track = 1'b0;
        cycles(1, 1'b1, 1'b0);
        expect_state(1'b0, 1'b1, "track low");
        track = 1'b1;
        cycles(31, 1'b1, 1'b0);
        expect_state(1'b0, 1'b1, "count restarts after track low");

        // a clear drops lock at once without a loss and restarts the count
        cycles(1, 1'b1, 1'b0);
        expect_state(1'b1, 1'b1, "lock before the clear");
        clear = 1'b1;
        cycles(1, 1'b1, 1'b0);
        clear = 1'b0;
        expect_state(1'b0, 1'b1, "clear drops lock");
        cycles(31, 1'b1, 1'b0);
        expect_state(1'b0, 1'b1, "31 good cycles after a clear");
        cycles(1, 1'b1, 1'b0);
        expect_state(1'b1, 1'b1, "32 good cycles after a clear");

        // saturation before lock does not set lock_lost
        rst_n = 1'b0;
        #1;
        expect_state(1'b0, 1'b0, "reset clears lock_lost");
        @(posedge clk);
        #1;
        rst_n = 1'b1;
        cycles(8, 1'b0, 1'b1);
        expect_state(1'b0, 1'b0, "saturation without lock");

        // a clear in lock sets no loss either
        cycles(32, 1'b1, 1'b0);
        clear = 1'b1;
        cycles(1, 1'b0, 1'b1);
        clear = 1'b0;
        expect_state(1'b0, 1'b0, "clear with a saturated code");

        $display("tb_lock: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
