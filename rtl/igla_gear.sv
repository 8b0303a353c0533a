// Acquisition gear of the loop filter, from TRACK entry until the code stays in range.
module igla_gear #(
    parameter int IN_RANGE_COUNT = 8,   // in-range codes in a row that end the gear
    parameter int MAX_CYCLES     = 0    // samples after which the gear ends anyway, 0 for none
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,             // TRACK entry
    input  logic run,
    input  logic saturated,
    output logic acquire
);

    localparam int RANGE_BITS = $clog2(IN_RANGE_COUNT);
    localparam int CYCLE_BITS = MAX_CYCLES > 1 ? $clog2(MAX_CYCLES) : 1;

    if (IN_RANGE_COUNT < 2 || MAX_CYCLES == 1 || MAX_CYCLES < 0) begin : check_counts
        $error("igla_gear: IN_RANGE_COUNT must be at least 2, and MAX_CYCLES 0 or at least 2");
    end

    logic [RANGE_BITS-1:0] in_range;    // consecutive in-range codes so far
    logic [CYCLE_BITS-1:0] cycles;      // samples taken in the gear so far

    // The bound ends a gear that swings with saturated codes at both ends, which the
    // in-range count alone never sees. It is off by default, because with two cycles of
    // latency a cold start far from the preset needs the acquisition gear for up to a
    // few hundred samples, and the TRACK time-out bounds the gear anyway.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acquire  <= 1'b0;
            in_range <= '0;
            cycles   <= '0;
        end else if (start) begin
            acquire  <= 1'b1;
            in_range <= '0;
            cycles   <= '0;
        end else if (run && acquire) begin
            cycles <= cycles + 1'b1;
            if (saturated)
                in_range <= '0;
            else
                in_range <= in_range + 1'b1;

            if (MAX_CYCLES > 1 && cycles == CYCLE_BITS'(MAX_CYCLES - 1))
                acquire <= 1'b0;
            if (!saturated && in_range == RANGE_BITS'(IN_RANGE_COUNT - 1))
                acquire <= 1'b0;
        end
    end

endmodule
