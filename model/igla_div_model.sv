// Feedback divider: a div_clk edge every N DCO edges after its measured first edge.
`timescale 1fs/1fs

module igla_div_model (
    input  logic       dco_clk,
    input  logic [3:0] div_n,
    input  logic       div_rst,
    output logic       div_clk
);

    int  first_edge [16];           // DCO edge of the first div_clk edge, by N
    real latency_s       = 0.0;
    real extra_latency_s = 0.0;     // a case moves the start offset

    int count;
    int modulus;
    bit started;
    int resets = 0;

    initial begin
        div_clk = 1'b0;
        for (int n = 0; n < 16; n++)
            first_edge[n] = 0;
    end

    // First edges are measured at N = 6 and 10; between them the offset from N is
    // interpolated.
    task automatic fill_first_edges();
        int low, high;
        low  = first_edge[6] - 6;
        high = first_edge[10] - 10;
        assert (first_edge[6] > 0 && first_edge[10] > 0)
        else $fatal(1, "divider model: first edges at N = 6 and 10 are needed");
        for (int n = 4; n < 16; n++)
            if (n != 6 && n != 10)
                first_edge[n] = n + $rtoi($floor(low + (high - low) * (n - 6) / 4.0 + 0.5));
    endtask

    // An edge still in flight when div_rst rises is dropped, as the reset flops would
    task automatic drive(input logic level, input int mine);
        #((latency_s + extra_latency_s) * 1e15);
        if (resets == mine)
            div_clk = level;
    endtask

    always @(posedge div_rst) begin
        resets++;
        div_clk = 1'b0;
    end

    always @(posedge dco_clk or posedge div_rst) begin
        if (div_rst) begin
            count   <= 0;
            started <= 1'b0;
        end else begin
            if (count == 0 && !started)
                assert (div_n >= 4 && !$isunknown(div_n))
                else $display("FAIL divider: N = %0d at start, %0t fs", div_n, $realtime);

            if (!started) begin
                if (count + 1 == first_edge[div_n]) begin
                    fork drive(1'b1, resets); join_none
                    started <= 1'b1;
                    modulus <= div_n;
                    count   <= 0;
                end else begin
                    count <= count + 1;
                end
            end else if (count + 1 == modulus) begin
                fork drive(1'b1, resets); join_none
                modulus <= div_n;
                count   <= 0;
            end else begin
                if (count + 1 == modulus / 2)
                    fork drive(1'b0, resets); join_none
                count <= count + 1;
            end
        end
    end

    always @(div_rst)
        assert (!$isunknown(div_rst)) else $display("FAIL divider: div_rst unknown at %0t fs", $realtime);

endmodule
