// Directed and random test of the sequential multiplier and divider.
`timescale 1ns/1ps

module tb_arith;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        divide_start = 1'b0;
    logic [23:0] numerator;
    logic [23:0] denominator;
    logic        divide_done;
    logic [11:0] quotient;
    logic        multiply_start = 1'b0;
    logic [11:0] a;
    logic [11:0] b;
    logic        multiply_done;
    logic [23:0] product;
    logic        wide_start = 1'b0;
    logic [11:0] wide_a;
    logic [14:0] wide_b;
    logic        wide_done;
    logic [26:0] wide_product;

    int checks = 0;
    int failures = 0;

    igla_divide divider (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (numerator),
        .denominator (denominator),
        .done        (divide_done),
        .quotient    (quotient)
    );

    igla_multiply multiplier (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (multiply_start),
        .a       (a),
        .b       (b),
        .done    (multiply_done),
        .product (product)
    );

    // widths of the sequencer's multiplier
    igla_multiply #(
        .WIDTH_A (12),
        .WIDTH_B (15)
    ) wide_multiplier (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (wide_start),
        .a       (wide_a),
        .b       (wide_b),
        .done    (wide_done),
        .product (wide_product)
    );

    always #5 clk = ~clk;

    task automatic divide(input longint top, input longint bottom);
        longint want;
        int     cycles;

        numerator = 24'(top);
        denominator = 24'(bottom);
        @(posedge clk);
        #1;
        divide_start = 1'b1;
        @(posedge clk);
        #1;
        divide_start = 1'b0;
        cycles = 0;
        while (!divide_done && cycles < 40) begin
            @(posedge clk);
            #1;
            cycles++;
        end

        // rounded to nearest with halves up, saturated at 4095
        want = bottom == 0 ? 4095 : (2 * top + bottom) / (2 * bottom);
        if (want > 4095)
            want = 4095;
        checks++;
        if (!divide_done || quotient != want) begin
            failures++;
            $display("FAIL %0d / %0d: %0d, expected %0d", top, bottom, quotient, want);
        end
    endtask

    task automatic multiply(input int left, input int right);
        int cycles;

        a = 12'(left);
        b = 12'(right);
        @(posedge clk);
        #1;
        multiply_start = 1'b1;
        @(posedge clk);
        #1;
        multiply_start = 1'b0;
        a = ~a;
        b = ~b;
        cycles = 0;
        while (!multiply_done && cycles < 20) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        checks++;
        if (!multiply_done || product != left * right || cycles != 12) begin
            failures++;
            $display("FAIL %0d x %0d: %0d after %0d cycles", left, right, product, cycles);
        end
    endtask

    task automatic multiply_wide(input longint left, input longint right);
        int cycles;

        wide_a = 12'(left);
        wide_b = 15'(right);
        @(posedge clk);
        #1;
        wide_start = 1'b1;
        @(posedge clk);
        #1;
        wide_start = 1'b0;
        wide_a = ~wide_a;
        wide_b = ~wide_b;
        cycles = 0;
        while (!wide_done && cycles < 20) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        checks++;
        if (!wide_done || wide_product != left * right || cycles != 15) begin
            failures++;
            $display("FAIL wide %0d x %0d: %0d after %0d cycles", left, right, wide_product, cycles);
        end
    endtask

    int seed = 7;

    initial begin
        repeat (2) @(posedge clk);
        rst_n = 1'b1;

        // DIVIDER

        divide(1148797, 8640);          // typical kp, 132.96
        divide(21, 6);                  // 3.5 rounds up
        divide(20, 6);                  // 3.33 rounds down
        divide(6, 20);                  // 0.3 rounds to 0
        divide(7, 2);
        divide(2, 7);
        divide(0, 5);
        divide(5, 0);                   // zero denominator saturates
        divide(4095 * 1000 + 499, 1000);
        divide(4095 * 1000 + 500, 1000); // rounds past full scale
        divide(24'hFFFFFF, 1);
        divide(24'hFFFFFF, 24'hFFFFFF);
        for (int trial = 0; trial < 300; trial++)
            divide($urandom(seed) % (1 << 24), 1 + $urandom % (1 << ($urandom % 24)));

        // MULTIPLIER

        multiply(135, 64);
        multiply(64, 135);
        multiply(4095, 4095);
        multiply(0, 4095);
        multiply(4095, 0);
        multiply(1, 1);
        for (int trial = 0; trial < 100; trial++)
            multiply($urandom % 4096, $urandom % 4096);

        multiply_wide(109, 16384);
        multiply_wide(768, 3840);
        multiply_wide(4095, 32767);
        multiply_wide(32767 % 4096, 1);
        multiply_wide(0, 32767);
        multiply_wide(4095, 0);
        for (int trial = 0; trial < 100; trial++)
            multiply_wide($urandom % 4096, $urandom % 32768);

        $display("tb_arith: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
