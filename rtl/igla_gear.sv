// Acquisition gear of the loop filter, from TRACK entry until the code stays in range.
module igla_gear (
    input  logic clk,
    input  logic rst_n,
    input  logic start,             // TRACK entry
    input  logic run,
    input  logic saturated,
    output logic acquire
);

    localparam int IN_RANGE_COUNT = 8;

    logic [2:0] in_range;           // consecutive in-range codes so far

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acquire  <= 1'b0;
            in_range <= '0;
        end else if (start) begin
            acquire  <= 1'b1;
            in_range <= '0;
        end else if (run && acquire) begin
            if (saturated)
                in_range <= '0;
            else if (in_range == 3'(IN_RANGE_COUNT - 1))
                acquire <= 1'b0;
            else
                in_range <= in_range + 3'd1;
        end
    end

endmodule
