// Edge counter in a foreign clock domain, opened and read from the reference domain.
module igla_counter #(
    parameter int WIDTH   = 12,
    parameter int TIMEOUT = 32         // reference cycles allowed for the done flag
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             count_clk,
    input  logic             window,    // held high for the counting window
    output logic             busy,      // a window is open or not yet read
    output logic             done,      // one cycle, count valid
    output logic [WIDTH-1:0] count
);

    // REFERENCE SIDE

    // active releases the counting domain from reset one cycle before gate opens, so
    // the synchroniser sees a steady 0 at the release. gate follows window one cycle
    // late and is as long as window. A clock too slow or dead to return the done flag
    // within TIMEOUT cycles reads as a count of 0.
    logic       active;
    logic       window_q;
    logic       gate;
    logic       waiting;
    logic [5:0] timer;
    logic [1:0] finished_sync;

    logic             counting_finished;
    logic [WIDTH-1:0] counting_value;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            finished_sync <= '0;
        else
            finished_sync <= {finished_sync[0], counting_finished};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active   <= 1'b0;
            window_q <= 1'b0;
            gate     <= 1'b0;
            waiting <= 1'b0;
            timer   <= '0;
            done    <= 1'b0;
            count   <= '0;
        end else begin
            done     <= 1'b0;
            window_q <= window;
            gate     <= window_q & active;

            if (window && !active && !waiting)
                active <= 1'b1;

            if (gate && !window_q) begin
                waiting <= 1'b1;
                timer   <= '0;
            end else if (waiting) begin
                if (finished_sync[1] || timer == 6'(TIMEOUT - 1)) begin
                    count   <= finished_sync[1] ? counting_value : '0;
                    done    <= 1'b1;
                    waiting <= 1'b0;
                    active  <= 1'b0;
                end else begin
                    timer <= timer + 6'd1;
                end
            end
        end
    end

    assign busy = active;

    // COUNTING SIDE

    logic [2:0] enable_sync;

    always_ff @(posedge count_clk or negedge active) begin
        if (!active) begin
            enable_sync       <= '0;
            counting_value    <= '0;
            counting_finished <= 1'b0;
        end else begin
            enable_sync <= {enable_sync[1:0], gate};
            if (enable_sync[1])
                counting_value <= counting_value + WIDTH'(1);
            if (enable_sync[2] && !enable_sync[1])
                counting_finished <= 1'b1;
        end
    end

endmodule
