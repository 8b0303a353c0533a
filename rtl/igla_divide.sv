// Sequential restoring divider with the quotient rounded to nearest.
module igla_divide #(
    parameter int NUMERATOR_WIDTH   = 24,
    parameter int DENOMINATOR_WIDTH = 24,
    parameter int QUOTIENT_WIDTH    = 12
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         start,
    input  logic [NUMERATOR_WIDTH-1:0]   numerator,
    input  logic [DENOMINATOR_WIDTH-1:0] denominator,
    output logic                         done,          // one cycle, quotient valid
    output logic [QUOTIENT_WIDTH-1:0]    quotient       // saturates at all ones
);

    // The loop finds floor(2 x numerator / denominator) with one bit more than the
    // result, then adds one and halves it, which rounds halves up. A numerator whose
    // top part already reaches the denominator, or a zero denominator, saturates. The
    // top part must fit in DENOMINATOR_WIDTH bits.
    localparam int STEPS      = QUOTIENT_WIDTH + 1;
    localparam int STEP_WIDTH = $clog2(STEPS + 1);

    typedef enum logic [1:0] {
        IDLE,
        CHECK,
        DIVIDE,
        ROUND
    } state_t;

    state_t                       state;
    logic [DENOMINATOR_WIDTH-1:0] divisor;
    logic [DENOMINATOR_WIDTH-1:0] remainder;
    logic [STEPS-1:0]             shifter;      // dividend bits out, quotient bits in
    logic [STEP_WIDTH-1:0]        step;

    // TRIAL SUBTRACTION

    // The subtraction is split in two halves, and the upper one is formed for both
    // borrows, so that a step costs half a carry chain. Pre-TRACK paths are timed at
    // the period of the fastest reference that the search must reject.
    localparam int LOW_WIDTH  = (DENOMINATOR_WIDTH + 1) / 2;
    localparam int HIGH_WIDTH = DENOMINATOR_WIDTH + 1 - LOW_WIDTH;

    logic [DENOMINATOR_WIDTH:0] shifted;
    logic [DENOMINATOR_WIDTH:0] subtrahend;
    logic [LOW_WIDTH:0]         low_difference;
    logic [HIGH_WIDTH:0]        high_difference;
    logic [HIGH_WIDTH:0]        high_borrowed;
    logic                       fits;             // shifted >= divisor
    logic [DENOMINATOR_WIDTH:0] difference;

    assign shifted    = {remainder, shifter[STEPS-1]};
    assign subtrahend = {1'b0, divisor};

    assign low_difference  = {1'b0, shifted[LOW_WIDTH-1:0]} - {1'b0, subtrahend[LOW_WIDTH-1:0]};
    assign high_difference = {1'b0, shifted[DENOMINATOR_WIDTH:LOW_WIDTH]}
                           - {1'b0, subtrahend[DENOMINATOR_WIDTH:LOW_WIDTH]};
    assign high_borrowed   = {1'b0, shifted[DENOMINATOR_WIDTH:LOW_WIDTH]}
                           - {1'b0, subtrahend[DENOMINATOR_WIDTH:LOW_WIDTH]} - 1'b1;

    assign fits       = low_difference[LOW_WIDTH] ? !high_borrowed[HIGH_WIDTH] : !high_difference[HIGH_WIDTH];
    assign difference = {low_difference[LOW_WIDTH] ? high_borrowed[HIGH_WIDTH-1:0] : high_difference[HIGH_WIDTH-1:0],
                         low_difference[LOW_WIDTH-1:0]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            divisor   <= '0;
            remainder <= '0;
            shifter   <= '0;
            step      <= '0;
            done      <= 1'b0;
            quotient  <= '0;
        end else begin
            done <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        divisor   <= denominator;
                        remainder <= DENOMINATOR_WIDTH'(numerator[NUMERATOR_WIDTH-1:QUOTIENT_WIDTH]);
                        shifter   <= {numerator[QUOTIENT_WIDTH-1:0], 1'b0};
                        step      <= '0;
                        state     <= CHECK;
                    end
                end

                CHECK: begin
                    if (divisor == '0 || remainder >= divisor) begin
                        quotient <= '1;
                        done     <= 1'b1;
                        state    <= IDLE;
                    end else begin
                        state <= DIVIDE;
                    end
                end

                DIVIDE: begin
                    if (fits) begin
                        remainder <= difference[DENOMINATOR_WIDTH-1:0];
                        shifter   <= {shifter[STEPS-2:0], 1'b1};
                    end else begin
                        remainder <= shifted[DENOMINATOR_WIDTH-1:0];
                        shifter   <= {shifter[STEPS-2:0], 1'b0};
                    end
                    step <= step + 1'b1;
                    if (step == STEP_WIDTH'(STEPS - 1))
                        state <= ROUND;
                end

                ROUND: begin
                    if (&shifter)
                        quotient <= '1;
                    else
                        quotient <= QUOTIENT_WIDTH'((shifter + 1'b1) >> 1);
                    done  <= 1'b1;
                    state <= IDLE;
                end
            endcase
        end
    end

endmodule
