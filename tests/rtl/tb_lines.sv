// Directed test of the DAC lines: every code by preset, a random walk of the loop, and the edge that moves them.
`timescale 1ns/1ps

module tb_lines;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        load = 1'b0;
    logic        run = 1'b0;
    logic        acquire = 1'b0;
    logic [8:0]  code_hot = 9'b0_0001_0000;
    logic        zero_positive = 1'b0;
    logic        eight_positive = 1'b1;
    logic [9:0]  kp = 10'd64;
    logic [10:0] preset = 11'd0;
    logic [10:0] fine;
    logic [5:0]  fine_line;
    logic [5:0]  fine_line_b;
    logic [31:1] seg;
    logic [31:1] seg_b;

    igla_pi_filter dut (.*);

    always #5 clk = ~clk;

    int checks = 0;
    int failures = 0;

    // EXPECTED LINES

    // The code that the DAC sums from the lines, by the weights of its units
    function automatic int code_of_lines();
        int code;
        code = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            code += fine_line[bit_index] << bit_index;
        for (int k = 1; k < 32; k++)
            code += seg[k] ? 64 : 0;
        return code;
    endfunction

    task automatic expect_lines(input int code, input string what);
        logic [31:1] thermometer;
        for (int k = 1; k < 32; k++)
            thermometer[k] = (code / 64) >= k;
        checks++;
        if (fine !== 11'(code) || fine_line !== 6'(code % 64) || seg !== thermometer
            || fine_line_b !== ~fine_line || seg_b !== ~seg || code_of_lines() != code) begin
            failures++;
            $display("FAIL %s: code %0d, fine %0d, lines %b %b, complements %b %b",
                     what, code, fine, seg, fine_line, seg_b, fine_line_b);
        end
    endtask

    // EDGE OF EVERY CHANGE

    // fine and every line may move only at a rising edge, and the check 1 ns after each
    // edge finds the lines of the code that fine holds, so a line one edge late fails.
    realtime last_edge = 0;
    int      edges = 0;
    int      fine_moves = 0;
    int      line_moves = 0;
    logic    lines_moved;

    always @(posedge clk) begin
        last_edge = $realtime;
        edges++;
        lines_moved = 1'b0;
    end

    always @(fine)
        if (rst_n) begin
            fine_moves++;
            if ($realtime != last_edge) begin
                failures++;
                $display("FAIL fine moved at %0t, away from a rising edge", $realtime);
            end
        end

    always @(fine_line or fine_line_b or seg or seg_b)
        if (rst_n && !lines_moved) begin
            lines_moved = 1'b1;
            line_moves++;
            if ($realtime != last_edge) begin
                failures++;
                $display("FAIL lines moved at %0t, away from a rising edge", $realtime);
            end
        end

    always @(posedge clk)
        if (rst_n) begin
            #1;
            expect_lines(int'(fine), $sformatf("edge %0d", edges));
        end

    // RANDOM WALK

    // One TDC code a cycle, drawn with both gears and any gain, so that fine moves by
    // the proportional and integral paths and meets both clamps.
    int seed = 11;
    int visited [2048];
    int visit_count = 0;

    task automatic walk(input int cycles, input int lowest, input int highest);
        int e;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge clk);
            e = $urandom_range(highest + 4, lowest + 4);
            code_hot       = 9'b1 << e;
            zero_positive  = 1'($urandom);
            eight_positive = 1'($urandom);
            acquire        = ($urandom_range(9, 0) == 0);
            if ($urandom_range(63, 0) == 0)
                kp = 10'($urandom_range(1023, 1));
            run = 1'b1;
            @(posedge clk);
            #2;
            if (visited[fine] == 0)
                visit_count++;
            visited[fine]++;
        end
        @(negedge clk);
        run = 1'b0;
    endtask

    initial begin
        void'($urandom(seed));
        for (int code = 0; code < 2048; code++)
            visited[code] = 0;

        // reset value, with rst_n falling from unknown
        #1;
        rst_n = 1'b0;
        #1;
        expect_lines(1024, "in reset");
        repeat (2) @(posedge clk);
        #3;
        rst_n = 1'b1;

        // every code by preset, in rising and in falling order
        for (int code = 0; code < 2048; code++) begin
            @(negedge clk);
            load   = 1'b1;
            preset = 11'(code);
            @(posedge clk);
            #2;
            expect_lines(code, "preset, rising order");
        end
        for (int code = 2047; code >= 0; code--) begin
            @(negedge clk);
            preset = 11'(code);
            @(posedge clk);
            #2;
            expect_lines(code, "preset, falling order");
        end
        @(negedge clk);
        load = 1'b0;

        // hold: neither load nor run
        preset = 11'd5;
        repeat (4) @(posedge clk);
        #2;
        expect_lines(0, "hold");

        // the loop from mid-scale, then pushed to each clamp and back
        @(negedge clk);
        load   = 1'b1;
        preset = 11'd1000;
        @(negedge clk);
        load = 1'b0;
        walk(10000, -4, 4);
        kp = 10'd600;
        walk(3000, 2, 4);
        walk(3000, -4, -2);
        walk(3000, 2, 4);
        walk(10000, -4, 4);

        checks++;
        if (!visited[0] || !visited[2047] || visit_count < 1500) begin
            failures++;
            $display("FAIL the walk visited %0d codes, clamps %0d and %0d times",
                     visit_count, visited[0], visited[2047]);
        end
        checks++;
        if (line_moves != fine_moves) begin
            failures++;
            $display("FAIL the lines moved on %0d edges and fine on %0d", line_moves, fine_moves);
        end

        $display("tb_lines: %0d codes walked, fine moved on %0d edges", visit_count, fine_moves);
        $display("tb_lines: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
