// Calibration ring divided by the prescaler into presc_clk.
`timescale 1fs/1fs

module igla_ring_model (
    input  logic cal_en,
    input  logic bias_ok,
    output logic presc_clk
);

    real ring_hz  = 0.0;
    int  prescale = 32;
    bit  dead     = 1'b0;           // a case stops the ring

    logic running;

    assign running = cal_en && bias_ok && !dead;

    initial presc_clk = 1'b0;

    // The toggles start from reset, so the first presc_clk edge is a whole
    // half prescaler period after the ring starts.
    always begin
        presc_clk = 1'b0;
        wait (running);
        while (running) begin
            #(0.5 * prescale / ring_hz * 1e15);
            if (running)
                presc_clk = !presc_clk;
        end
    end

    always @(posedge cal_en)
        assert (ring_hz > 0.0 && prescale > 0)
        else $display("FAIL ring: no ring frequency or prescale set");

endmodule
