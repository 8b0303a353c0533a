// Single-latch TDC: eight thresholds on the phase of div_clk against ref_tdc.
`timescale 1fs/1fs

module igla_tdc_model (
    input  logic       div_clk,
    input  logic       ref_tdc,
    input  logic       tdc_en,
    input  logic       cal_en,
    input  logic       bias_ok,
    output logic [7:0] tdc_q
);

    localparam int HISTORY = 8;

    real tau_s         = 0.0;
    real threshold [8];             // lag in TDC steps about code 4's centre below which a bit is set
    real offset_s      = 0.0;       // lag of div_clk that reads as zero
    real latch_delay_s = 0.0;

    // Last true phase error (lag of the nearest div_clk rise, less the offset) and
    // a count of samples, for the benches
    real phase_error_s = 0.0;
    int  samples       = 0;

    // DIV_CLK HISTORY
    real edge_time [HISTORY];
    bit  edge_level [HISTORY];
    int  edges = 0;

    initial begin
        tdc_q = 8'b0000_1111;
        for (int k = 0; k < 8; k++)
            threshold[k] = 3.5 - k;
    end

    always @(div_clk) begin
        for (int i = HISTORY - 1; i > 0; i--) begin
            edge_time[i]  = edge_time[i-1];
            edge_level[i] = edge_level[i-1];
        end
        edge_time[0]  = $realtime;
        edge_level[0] = (div_clk === 1'b1);
        if (edges < HISTORY)
            edges++;
    end

    function automatic bit level_at(input real when);
        for (int i = 0; i < edges; i++)
            if (edge_time[i] <= when)
                return edge_level[i];
        return 1'b0;
    endfunction

    function automatic real nearest_rise(input real when);
        real best;
        best = -1.0e30;
        for (int i = 0; i < edges; i++)
            if (edge_level[i] && $abs(edge_time[i] - when) < $abs(best - when))
                best = edge_time[i];
        return best;
    endfunction

    // SAMPLING
    // A flop decides on the level of div_clk at its threshold: a bit is set once the
    // rising edge has passed it and div_clk is still high, so beyond the high time
    // the code turns over as in the transistor line. The latches change latch_delay_s
    // after the edge and hold until the next decision, which must come after every
    // sampling instant.
    task automatic decide(input real reference);
        logic [7:0] code;
        real        rise;
        #(latch_delay_s * 1e15);
        for (int k = 0; k < 8; k++)
            code[k] = level_at(reference + (offset_s + threshold[k] * tau_s) * 1e15);
        tdc_q = code;
        rise = nearest_rise(reference + offset_s * 1e15);
        phase_error_s = (rise - reference) * 1e-15 - offset_s;
        samples++;
    endtask

    always @(posedge ref_tdc) begin
        if (tdc_en === 1'b1 && cal_en === 1'b0 && bias_ok === 1'b1) begin
            tdc_q = 8'bx;
            fork
                decide($realtime);
            join_none
        end
    end

    initial begin
        #1;
        for (int k = 0; k < 8; k++)
            assert (offset_s + threshold[k] * tau_s < latch_delay_s)
            else $display("FAIL tdc: threshold %0d samples after the latches settle", k);
    end

endmodule
