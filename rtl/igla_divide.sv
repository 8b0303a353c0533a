// Sequential restoring divider with the quotient rounded to nearest.
module igla_divide #(
    parameter int NUMERATOR_WIDTH   = 24,
    parameter int DENOMINATOR_WIDTH = 24,
    parameter int QUOTIENT_WIDTH    = 12
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         start,
    input  logic [NUMERATOR_WIDTH-1:0]   numerator,     // held until done
    input  logic [DENOMINATOR_WIDTH-1:0] denominator,   // held until done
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
    logic [DENOMINATOR_WIDTH-1:0] remainder;
    logic [STEPS-1:0]             shifter;      // dividend bits out, quotient bits in
    logic [STEP_WIDTH-1:0]        step;

    logic [DENOMINATOR_WIDTH:0]   shifted;
    logic [DENOMINATOR_WIDTH+1:0] difference;

    assign shifted    = {remainder, shifter[STEPS-1]};
    assign difference = {1'b0, shifted} - {2'b0, denominator};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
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
                        remainder <= DENOMINATOR_WIDTH'(numerator[NUMERATOR_WIDTH-1:QUOTIENT_WIDTH]);
                        shifter   <= {numerator[QUOTIENT_WIDTH-1:0], 1'b0};
                        step      <= '0;
                        state     <= CHECK;
                    end
                end

                CHECK: begin
                    if (denominator == '0 || remainder >= denominator) begin
                        quotient <= '1;
                        done     <= 1'b1;
                        state    <= IDLE;
                    end else begin
                        state <= DIVIDE;
                    end
                end

                DIVIDE: begin
                    if (!difference[DENOMINATOR_WIDTH+1]) begin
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
