// TDC code capture, thermometer decode and sign of saturated codes.
module igla_tdc_decode (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       track,
    input  logic [7:0] tdc_q,
    input  logic       div_clk,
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

    // SLIP COUNT

    // A slip is decided from the divider, as a window between falling reference edges
    // with no div_clk edge (the feedback clock fell behind) or with two (it ran ahead).
    // A jump between codes 0 and 8 with one edge a window is a fast crossing and keeps
    // the codes' own signs.
    logic gained;
    logic lost;

    igla_slip slip (
        .clk     (clk),
        .rst_n   (rst_n),
        .div_clk (div_clk),
        .gained  (gained),
        .lost    (lost)
    );

    // SIGN MEMORY

    // The count of a window arrives one falling edge after the code of that window,
    // so it is paired with the previous code (held) on the rising edge that follows.
    // The code of the slipped period and the one after it therefore go out with the
    // sign from before the slip. That is safe because a slip leaves the phase half a
    // reference period from the nearest in-range code, far more than two cycles of
    // frequency error or correction can cover, and in-range codes never use the count.
    //
    // The window reaches half a period on both sides, but a lagging code reads 8 as
    // soon as the lag exceeds the low time of div_clk (32 to 48 % of the period). After
    // a slip back towards the window the side is therefore kept until a saturated code
    // agrees with it or an in-range code arrives. Giving code 8 its own sign there
    // would hold the phase at the window edge, with the count moving between 0 and -1.
    logic              held;            // the previous code was saturated
    logic              held_high;       // and was code 8
    logic signed [2:0] slips;           // net slips since the last in-range code, +-3
    logic              remember;        // saturated codes take the remembered side
    logic              behind;          // remembered side is a lagging feedback clock

    logic signed [2:0] slips_next;

    always_comb begin
        slips_next = slips;
        if (gained && slips != 3'sd3)
            slips_next = slips + 3'sd1;
        else if (lost && slips != -3'sd3)
            slips_next = slips - 3'sd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held      <= 1'b0;
            held_high <= 1'b0;
            slips     <= '0;
            remember  <= 1'b0;
            behind    <= 1'b0;
        end else if (!track) begin
            held      <= 1'b0;
            held_high <= 1'b0;
            slips     <= '0;
            remember  <= 1'b0;
            behind    <= 1'b0;
        end else begin
            held      <= saturated;
            held_high <= code_hot[8];

            if (!held) begin
                slips    <= '0;
                remember <= 1'b0;
            end else begin
                slips <= slips_next;
                if (slips_next != 3'sd0) begin
                    remember <= 1'b1;
                    behind   <= slips_next[2];
                end else if (held_high != behind) begin
                    remember <= 1'b0;
                end
            end
        end
    end

    // SIGN OF A SATURATED CODE

    // A saturated code takes its own sign (8 is positive) unless the sign memory holds
    // a side, and always right after an in-range code.
    logic use_memory;

    assign use_memory     = held && remember;
    assign zero_positive  = use_memory && !behind;
    assign eight_positive = !use_memory || !behind;

endmodule
