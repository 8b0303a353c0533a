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
    output logic                         done,      // one cycle, quotient valid
    output logic [QUOTIENT_WIDTH-1:0]    quotient   // saturates at all ones
);

    // The loop finds floor(2 x numerator / denominator) with one bit more than the
    // result and then adds one and halves it, which rounds halves up. A numerator
    // whose top part already reaches the denominator, or a zero denominator, gives
    // a saturated quotient.
    localparam int STEPS      = QUOTIENT_WIDTH + 1;
    localparam int TOP_WIDTH  = NUMERATOR_WIDTH - QUOTIENT_WIDTH;
    localparam int REM_WIDTH  = DENOMINATOR_WIDTH + 1;

    typedef enum logic [1:0] {
        IDLE,
        CHECK,
        DIVIDE,
        ROUND
    } state_t;

    state_t                        state;
    logic [REM_WIDTH-1:0]          remainder;
    logic [STEPS-1:0]              dividend_low;     // bits still to bring down
    logic [STEPS-1:0]              doubled;          // floor(2 n / d)
    logic [$clog2(STEPS+1)-1:0]    step;
    logic [DENOMINATOR_WIDTH-1:0]  divisor;

    logic [REM_WIDTH-1:0] shifted;
    logic [REM_WIDTH:0]   difference;

    assign shifted    = {remainder[REM_WIDTH-2:0], dividend_low[STEPS-1]};
    assign difference = {1'b0, shifted} - {2'b0, divisor};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            remainder    <= '0;
            dividend_low <= '0;
            doubled      <= '0;
            step         <= '0;
            divisor      <= '0;
            done         <= 1'b0;
            quotient     <= '0;
        end else begin
            done <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        remainder    <= REM_WIDTH'(numerator[NUMERATOR_WIDTH-1:QUOTIENT_WIDTH]);
                        dividend_low <= {numerator[QUOTIENT_WIDTH-1:0], 1'b0};
                        divisor      <= denominator;
                        doubled      <= '0;
                        step         <= '0;
                        state        <= CHECK;
                    end
                end

                CHECK: begin
                    if (divisor == '0 || remainder >= REM_WIDTH'(divisor)) begin
                        quotient <= '1;
                        done     <= 1'b1;
                        state    <= IDLE;
                    end else begin
                        state <= DIVIDE;
                    end
                end

                DIVIDE: begin
                    if (!difference[REM_WIDTH]) begin
                        remainder <= difference[REM_WIDTH-1:0];
                        doubled   <= {doubled[STEPS-2:0], 1'b1};
                    end else begin
                        remainder <= shifted;
                        doubled   <= {doubled[STEPS-2:0], 1'b0};
                    end
                    dividend_low <= dividend_low << 1;
                    step         <= step + 1'b1;
                    if (step == ($clog2(STEPS+1))'(STEPS - 1))
                        state <= ROUND;
                end

                ROUND: begin
                    if (&doubled)
                        quotient <= '1;
                    else
                        quotient <= QUOTIENT_WIDTH'((doubled + 1'b1) >> 1);
                    done  <= 1'b1;
                    state <= IDLE;
                end
            endcase
        end
    end

endmodule
