// Lock and loss-of-lock detector on the decoded TDC error.
module igla_lock_detect (
    input  logic clk,
    input  logic rst_n,
    input  logic track,
    input  logic clear,         // drops lock and restarts the count, no loss recorded
    input  logic near_zero,
    input  logic acquire,       // the acquisition gear runs, so no code counts towards lock
    input  logic saturated,
    output logic lock,
    output logic lock_lost      // sticky until reset
);

    localparam int LOCK_COUNT   = 32;
    localparam int UNLOCK_COUNT = 4;

    logic [5:0] good_count;
    logic [2:0] saturated_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good_count      <= '0;
            saturated_count <= '0;
            lock            <= 1'b0;
            lock_lost       <= 1'b0;
        end else if (!track || clear) begin
            good_count      <= '0;
            saturated_count <= '0;
            lock            <= 1'b0;
        end else begin
            // assert lock
            if (!near_zero || acquire)
                good_count <= '0;
            else if (good_count != 6'(LOCK_COUNT))
                good_count <= good_count + 6'd1;

            if (near_zero && !acquire && good_count == 6'(LOCK_COUNT - 1))
                lock <= 1'b1;

            // loss of lock
            if (!saturated)
                saturated_count <= '0;
            else if (saturated_count != 3'(UNLOCK_COUNT))
                saturated_count <= saturated_count + 3'd1;

            if (saturated && saturated_count == 3'(UNLOCK_COUNT - 1) && lock) begin
                lock      <= 1'b0;
                lock_lost <= 1'b1;
            end
        end
    end

endmodule
