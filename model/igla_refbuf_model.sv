// Reference buffer: two delayed copies of REF_IN, the TDC one gated by tdc_en.
`timescale 1fs/1fs

module igla_refbuf_model (
    input  logic ref_in,
    input  logic tdc_en,
    output logic ref_clk,
    output logic ref_tdc
);

    real ref_clk_delay_s = 0.0;
    real ref_tdc_delay_s = 0.0;
    real last_tdc_edge   = 0.0;     // fs

    always @(posedge ref_tdc)
        last_tdc_edge = $realtime;

    initial begin
        ref_clk = 1'b0;
        ref_tdc = 1'b0;
    end

    // The gate is a plain NAND on REF_IN and tdc_en, so tdc_en rising while REF_IN is
    // high gives an early ref_tdc edge, as the transistor cell would.
    always @(ref_in)
        ref_clk <= #(ref_clk_delay_s * 1e15) ref_in;

    always @(ref_in or tdc_en)
        ref_tdc <= #(ref_tdc_delay_s * 1e15) (ref_in & tdc_en);

    always @(tdc_en)
        assert (!$isunknown(tdc_en)) else $display("FAIL refbuf: tdc_en unknown at %0t fs", $realtime);

endmodule
