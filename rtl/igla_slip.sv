// Feedback edges counted in each reference period, for the slip decision.
module igla_slip (
    input  logic clk,
    input  logic rst_n,
    input  logic div_clk,
    output logic gained,            // two or more div_clk edges in the window
    output logic lost               // no div_clk edge in the window
);

    function automatic logic [2:0] to_binary(input logic [2:0] gray);
        return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
    endfunction

    function automatic logic [2:0] to_gray(input logic [2:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    // DIV_CLK DOMAIN

    // The counter leaves reset while the divider is still held in reset, so its
    // release needs no synchroniser in the div_clk domain.
    logic [2:0] gray;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            gray <= '0;
        else
            gray <= to_gray(to_binary(gray) + 3'd1);
    end

    // SYNCHRONISER

    // Both stages and the window registers run on the falling edge of clk, where
    // div_clk edges are farthest from a locked loop. A first stage caught by an edge
    // settles to the count before or after it, and either is a valid Gray code.
    logic [2:0] gray_meta;
    logic [2:0] gray_sync;
    logic [2:0] gray_start;         // count at the previous falling edge
    logic [2:0] gray_next;          // that count plus one

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta  <= '0;
            gray_sync  <= '0;
            gray_start <= '0;
            gray_next  <= 3'b001;
        end else begin
            gray_meta  <= gray;
            gray_sync  <= gray_meta;
            gray_start <= gray_sync;
            gray_next  <= to_gray(to_binary(gray_sync) + 3'd1);
        end
    end

    // WINDOW COUNT

    // After falling edge k the outputs describe the period between falling edges
    // k - 2 and k - 1, the window of the TDC code captured at k - 1, which the decode's
    // second stage holds until the next rising edge. They reach that edge in half a
    // cycle, so the count is compared with the start count and its successor rather
    // than subtracted.
    assign lost   = gray_sync == gray_start;
    assign gained = !lost && gray_sync != gray_next;

endmodule
