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

    localparam logic [7:0] CODE_ZERO = 8'b0000_1111;

    // CAPTURE

    // The SR latches change about 0.7 ns after the reference edge, which races the
    // logic clock tree, so the raw bits are taken on the falling edge. A stage within
    // about 1 ps of its threshold can still change 5.2 ns after the edge, inside that
    // capture window, so the bits go through a second stage on the next rising edge and
    // only the second stage is decoded. The half cycle between the two is resolution
    // time for a first-stage flop caught by a late bit. Whichever level it settles to,
    // the second stage holds a valid pattern and the count gives exactly one code.
    logic [7:0] sample;             // falling-edge capture
    logic [7:0] settled;            // rising-edge copy, decoded

`ifdef SYNTHESIS
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            sample <= CODE_ZERO;
        else
            sample <= tdc_q;
    end
`else
    // In simulation a bit that is unknown (x) at the falling edge stands for a stage
    // that changed inside the capture window. The flop settles to one level or the
    // other within the half cycle, so simulation draws one at random.
    function automatic logic [7:0] resolve(input logic [7:0] bits);
        for (int tap = 0; tap < 8; tap++)
            if (bits[tap] === 1'bx)
                bits[tap] = 1'($urandom);
        return bits;
    endfunction

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            sample <= CODE_ZERO;
        else
            sample <= resolve(tdc_q);
    end
`endif

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            settled <= CODE_ZERO;
        else
            settled <= sample;
    end

    // COUNT OF ONES

    // The count is a full cycle path from the second stage to fine, through the
    // filter's select among precomputed results.
    logic [3:0] count;

    always_comb begin
        count = 4'd0;
        for (int tap = 0; tap < 8; tap++)
            count = count + 4'(settled[tap]);
        code_hot = 9'b1 << count;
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

    // The count of a window and the code of the same window both reach the rising edge
    // on which that code moves fine, so they are paired there, and the sign memory they
    // update serves the codes that follow. The code of the slipped period therefore goes
    // out with the sign from before the slip. That is safe because a slip leaves the
    // phase half a reference period from the nearest in-range code, far more than a
    // cycle of frequency error or correction can cover, and in-range codes never use
    // the count.
    //
    // The window reaches half a period on both sides, but a lagging code reads 8 as
    // soon as the lag exceeds the low time of div_clk (32 to 48 % of the period). After
    // a slip back towards the window the side is therefore kept until a saturated code
    // agrees with it or an in-range code arrives. Giving code 8 its own sign there
    // would hold the phase at the window edge, with the count moving between 0 and -1.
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
            slips    <= '0;
            remember <= 1'b0;
            behind   <= 1'b0;
        end else if (!track || !saturated) begin
            slips    <= '0;
            remember <= 1'b0;
        end else begin
            slips <= slips_next;
            if (slips_next != 3'sd0) begin
                remember <= 1'b1;
                behind   <= slips_next[2];
            end else if (code_hot[8] != behind) begin
                remember <= 1'b0;
            end
        end
    end

    // SIGN OF A SATURATED CODE

    // A saturated code takes its own sign (8 is positive) unless the sign memory holds
    // a side. An in-range code clears the memory, so the code after it always takes
    // its own sign.
    assign zero_positive  = remember && !behind;
    assign eight_positive = !remember || !behind;

endmodule
