// Directed test of the feedback edge count: windows, latency and a fast div_clk.
`timescale 1ns/1ps

module tb_slip;

    logic clk = 1'b0;
    logic rst_n;
    logic div_clk = 1'b0;
    logic gained;
    logic lost;

    int checks = 0;
    int failures = 0;

    igla_slip dut (.*);

    always #5 clk = ~clk;

    // FREE-RUNNING DIV_CLK

    // 420 MHz, the fastest div_clk in use, which gives 4 or 5 edges a window.
    logic fast = 1'b0;

    always begin
        wait (fast);
        div_clk = 1'b1;
        #1.19;
        div_clk = 1'b0;
        #1.19;
    end

    // ONE WINDOW AT A TIME

    // Each call starts just after a falling edge of clk, puts the given edges (0.1 ns
    // pulses) into the window that ends at the next falling edge, and checks the outputs
    // after that edge.
    // They describe the window before, because the count is one falling edge behind.
    int window_edges [$];

    task automatic expect_window(input int edges, input string what);
        checks++;
        if (gained !== (edges >= 2) || lost !== (edges == 0)) begin
            failures++;
            $display("FAIL %s: gained %b lost %b for %0d edges", what, gained, lost, edges);
        end
    endtask

    task automatic window(input int edges, input string what, input realtime first = 1.0,
                          input realtime spacing = 1.0);
        fork
            begin
                #(first);
                for (int pulse = 0; pulse < edges; pulse++) begin
                    if (pulse > 0)
                        #(spacing - 0.1);
                    div_clk = 1'b1;
                    #0.1;
                    div_clk = 1'b0;
                end
            end
            begin
                @(negedge clk);
                #0.1;
            end
        join
        window_edges.push_back(edges);
        if (window_edges.size() >= 2)
            expect_window(window_edges[window_edges.size() - 2], what);
    endtask

    initial begin
        rst_n = 1'b0;
        #1;
        checks++;
        if (gained !== 1'b0 || lost !== 1'b1) begin
            failures++;
            $display("FAIL reset: gained %b lost %b", gained, lost);
        end
        @(posedge clk);
        #1;
        rst_n = 1'b1;
        @(negedge clk);
        #0.1;

        // one edge a window, then each kind of slip, and counts that wrap the counter
        repeat (4) window(1, "one edge a window");
        window(0, "no edge");
        window(1, "one edge after none");
        window(2, "two edges");
        window(1, "one edge after two");
        window(3, "three edges");
        window(0, "no edge after three");
        window(0, "no edge twice");
        window(7, "seven edges");
        window(1, "one edge after seven");
        repeat (3) window(1, "one edge a window again");

        // an edge just before a falling edge belongs to the window it ends
        window(1, "edge 0.2 ns before the falling edge", 9.7);
        window(1, "edge 0.2 ns after the falling edge", 0.1);
        window(2, "edges 0.2 ns after and before falling edges", 0.1, 9.6);
        window(0, "window emptied by the edge before");
        window(1, "one edge after the boundary cases");
        window(1, "one edge, last boundary check");

        // 420 MHz: 4 or 5 edges in every window
        fast = 1'b1;
        repeat (3) @(negedge clk);
        #0.1;
        for (int cycle = 0; cycle < 12; cycle++) begin
            checks++;
            if (gained !== 1'b1 || lost !== 1'b0) begin
                failures++;
                $display("FAIL 420 MHz, window %0d: gained %b lost %b", cycle, gained, lost);
            end
            @(negedge clk);
            #0.1;
        end
        fast = 1'b0;
        @(negedge div_clk);
        @(negedge clk);
        @(negedge clk);
        #0.1;
        window_edges.delete();
        window(0, "");
        window(0, "div_clk stopped");
        window(1, "one edge after the stop");
        window(1, "one edge a window after the stop");

        $display("tb_slip: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
