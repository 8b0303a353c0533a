// Sequential shift-and-add multiplier.
module igla_multiply #(
    parameter int WIDTH_A = 12,
    parameter int WIDTH_B = 12
) (
    input  logic                       clk,
    input  logic                       rst_n,
    input  logic                       start,
    input  logic [WIDTH_A-1:0]         a,       // both taken at start
    input  logic [WIDTH_B-1:0]         b,
    output logic                       done,    // one cycle, product valid
    output logic [WIDTH_A+WIDTH_B-1:0] product
);

    localparam int STEP_WIDTH = $clog2(WIDTH_B + 1);

    // The multiplier sits in the low half of product and leaves it one bit a cycle as
    // the partial sum moves in from the top.
    logic                  busy;
    logic [STEP_WIDTH-1:0] step;
    logic [WIDTH_A-1:0]    multiplicand;
    logic [WIDTH_A:0]      sum;

    // PARTIAL SUM

    // The sum is split in two halves, and the upper one is formed for both carries, so
    // that a step costs half a carry chain. Pre-TRACK paths are timed at about 4 ns.
    localparam int LOW_WIDTH  = (WIDTH_A + 1) / 2;
    localparam int HIGH_WIDTH = WIDTH_A - LOW_WIDTH;

    logic [WIDTH_A-1:0]  partial;
    logic [WIDTH_A-1:0]  addend;
    logic [LOW_WIDTH:0]  low_sum;
    logic [HIGH_WIDTH:0] high_sum;
    logic [HIGH_WIDTH:0] high_carried;

    assign partial = product[WIDTH_A+WIDTH_B-1:WIDTH_B];
    assign addend  = product[0] ? multiplicand : '0;

    assign low_sum      = {1'b0, partial[LOW_WIDTH-1:0]} + {1'b0, addend[LOW_WIDTH-1:0]};
    assign high_sum     = {1'b0, partial[WIDTH_A-1:LOW_WIDTH]} + {1'b0, addend[WIDTH_A-1:LOW_WIDTH]};
    assign high_carried = {1'b0, partial[WIDTH_A-1:LOW_WIDTH]} + {1'b0, addend[WIDTH_A-1:LOW_WIDTH]} + 1'b1;

    assign sum = {low_sum[LOW_WIDTH] ? high_carried : high_sum, low_sum[LOW_WIDTH-1:0]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy         <= 1'b0;
            step         <= '0;
            multiplicand <= '0;
            product      <= '0;
            done         <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy         <= 1'b1;
                step         <= '0;
                multiplicand <= a;
                product      <= (WIDTH_A+WIDTH_B)'(b);
            end else if (busy) begin
                product <= {sum, product[WIDTH_B-1:1]};
                step    <= step + 1'b1;
                if (step == STEP_WIDTH'(WIDTH_B - 1)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
