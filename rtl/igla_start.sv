// Start sequence from reset release to the tracking loop.
module igla_start (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] start_wait,
    output logic       div_rst,
    output logic       dco_start_req,
    output logic       track,
    output logic       acquire
);

    // dco_start follows the request on the next reference edge, and the first feedback
    // edge reaches the TDC one reference cycle after that. The filter therefore starts
    // with the sample taken two cycles after the request.
    localparam int ARM_CYCLES     = 2;
    localparam int ACQUIRE_CYCLES = 24;

    typedef enum logic [1:0] {
        WAIT,
        REQUEST,
        ARM,
        TRACK
    } state_t;

    state_t     state;
    logic [5:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= WAIT;
            count         <= '0;
            div_rst       <= 1'b1;
            dco_start_req <= 1'b0;
            acquire       <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    if (count == start_wait) begin
                        div_rst <= 1'b0;
                        state   <= REQUEST;
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                REQUEST: begin
                    dco_start_req <= 1'b1;
                    count         <= '0;
                    state         <= ARM;
                end

                ARM: begin
                    if (count == 6'(ARM_CYCLES - 1)) begin
                        count   <= '0;
                        acquire <= 1'b1;
                        state   <= TRACK;
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                TRACK: begin
                    if (acquire) begin
                        if (count == 6'(ACQUIRE_CYCLES - 1))
                            acquire <= 1'b0;
                        count <= count + 6'd1;
                    end
                end
            endcase
        end
    end

    assign track = (state == TRACK);

endmodule
