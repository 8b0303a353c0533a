// TDC code capture, thermometer decode and slip memory.
module igla_tdc_decode (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       track,
    input  logic [7:0] tdc_q,
    output logic [8:0] code_hot,        // one-hot count of ones
    output logic       zero_positive,   // sign given to code 0
    output logic       eight_positive,  // sign given to code 8
    output logic       saturated,
    output logic       near_zero        // |e| <= 1
);

    // COUNT OF ONES

    logic [3:0] count;
    logic [8:0] count_hot;

    always_comb begin
        count = 4'd0;
        for (int tap = 0; tap < 8; tap++)
            count = count + 4'(tdc_q[tap]);
        count_hot = 9'b1 << count;
    end

    // CAPTURE

    // The SR latches change about 0.7 ns after the reference edge, which races the
    // logic clock tree, so the decoded code is taken on the falling edge half a cycle
    // later. Decoding ahead of the capture leaves the falling-to-rising half cycle to
    // a select among precomputed results.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            code_hot <= 9'b0_0001_0000;
        else
            code_hot <= count_hot;
    end

    assign saturated = code_hot[0] | code_hot[8];
    assign near_zero = code_hot[3] | code_hot[4] | code_hot[5];

    // SLIP MEMORY

    // A jump straight between codes 0 and 8 is a slipped cycle, so a saturated code
    // that follows a saturated one keeps the sign used for that one. A saturated code
    // that follows an in-range code takes its own sign, because in acquisition the
    // phase can cross the whole line in one cycle.
    logic held;                     // the previous sample was saturated
    logic held_positive;            // and was taken as positive

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held          <= 1'b0;
            held_positive <= 1'b0;
        end else if (!track) begin
            held          <= 1'b0;
            held_positive <= 1'b0;
        end else begin
            held          <= saturated;
            held_positive <= code_hot[8] ? eight_positive : zero_positive;
        end
    end

    assign zero_positive  = held & held_positive;
    assign eight_positive = !held | held_positive;

endmodule
