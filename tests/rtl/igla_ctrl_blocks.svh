// Behavioural DCO, divider and ring around igla_ctrl, on the signals of igla_ctrl_harness.svh.
// Band 0 is the fastest. The ring count is 135, and a dead ring is ring_alive low.

real dco_top    = 1.6173e9;
real band_ratio = 0.9;
real fine_span  = 0.3;
real ring_hz    = 135.0 / 256.0 * 32.0 * 100e6;
bit  ring_alive = 1'b1;

function automatic real dco_hz(input int band_code, input int fine_code);
    return dco_top * band_ratio ** band_code * (1.0 + fine_span * (fine_code - 1024) / 2048.0);
endfunction

always begin
    if (dco_en && dco_start_req && !div_rst) begin
        div_clk = 1'b1;
        #(0.5e9 * div_n / dco_hz(band, fine));
        div_clk = 1'b0;
        #(0.5e9 * div_n / dco_hz(band, fine));
    end else begin
        div_clk = 1'b0;
        @(dco_en or dco_start_req or div_rst);
    end
end

always begin
    if (cal_en && ring_alive) begin
        presc_clk = 1'b1;
        #(16e9 / ring_hz);
        presc_clk = 1'b0;
        #(16e9 / ring_hz);
    end else begin
        presc_clk = 1'b0;
        @(cal_en or ring_alive);
    end
end
