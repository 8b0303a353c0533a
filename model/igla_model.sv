// IGLA with real-number block models around the control RTL.
`timescale 1fs/1fs

module igla_model (
    input  logic        ref_in,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        lock,
    output logic        clk_out
);

    // NETS
    logic        ref_clk, ref_tdc;
    logic        bias_en, bias_ok;
    logic        dco_en, dco_start_req, dco_start, dco_clk;
    logic [3:0]  band, div_n;
    logic [10:0] fine;
    logic [5:0]  fine_line, fine_line_b;
    logic [31:1] seg, seg_b;
    logic        div_rst, div_clk;
    logic        tdc_en, cal_en, presc_clk;
    logic [7:0]  tdc_q;
    logic        out_en, lock_lost, err_search, err_cal;

    // BLOCKS
    igla_refbuf_model  refbuf  (.ref_in, .tdc_en, .ref_clk, .ref_tdc);
    igla_bias_model    bias    (.bias_en, .bias_ok);
    igla_retimer_model retimer (.ref_tdc, .dco_start_req, .dco_start);
    igla_dco_model     dco     (.bias_ok, .dco_en, .dco_start, .band, .fine_line, .fine_line_b, .seg, .seg_b, .dco_clk);
    igla_div_model     divider (.dco_clk, .div_n, .div_rst, .div_clk);
    igla_tdc_model     tdc     (.div_clk, .ref_tdc, .tdc_en, .cal_en, .bias_ok, .tdc_q);
    igla_ring_model    ring    (.cal_en, .bias_ok, .presc_clk);

    igla_ctrl ctrl (
        .ref_clk, .rst_n, .tdc_q, .div_clk, .presc_clk,
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
        .band, .fine, .fine_line, .fine_line_b, .seg, .seg_b, .div_n,
        .div_rst, .dco_en, .dco_start_req, .tdc_en, .cal_en, .bias_en, .out_en,
        .lock, .lock_lost, .err_search, .err_cal
    );

    // OUTPUT GATE
    // out_en is taken while dco_clk is low, so CLK_OUT never carries a runt pulse
    logic out_open;

    always @(dco_clk or out_en)
        if (!dco_clk)
            out_open = (out_en === 1'b1);

    assign clk_out = dco_clk & out_open;

    // PARAMETERS
    // A flat file of "name value" lines, written from the corner's JSON by
    // measure/model_params.py and named by +params=FILE.
    real   temp_c;
    real   ring_period_steps;
    string corner;

    initial load_parameters();

    function automatic int name_index(input logic [8*32-1:0] name);
        case (name)
            "corner":             return 0;
            "temp_c":             return 1;
            "dco_hz":             return 2;
            "dco_temp_coeff_ppm": return 3;
            "dco_carry_tracking": return 4;
            "dco_carry_other":    return 5;
            "dco_start_delay_s":  return 6;
            "dco_start_period_s": return 7;
            "div_first_edge":     return 8;
            "div_latency_s":      return 9;
            "tdc_tau_s":          return 10;
            "tdc_threshold":      return 11;
            "tdc_offset_s":       return 12;
            "tdc_latch_delay_s":  return 13;
            "ring_hz":            return 14;
            "ring_period_steps":  return 15;
            "ring_prescale":      return 16;
            "bias_start_s":       return 17;
            "ref_clk_delay_s":    return 18;
            "ref_tdc_delay_s":    return 19;
            "retimer_delay_s":    return 20;
            "dco_drift_cycle_s":  return 21;
            "dco_start_drift":    return 22;
            "dco_step_response":  return 23;
            "dco_change_glitch":  return 24;
            "dco_wake_standby_s": return 25;
            "dco_wake_drift":     return 26;
            default:              return -1;
        endcase
    endfunction

    task automatic load_parameters();
        string          path;
        logic [8*32-1:0] name;
        logic [8*32-1:0] word;
        integer         file, got, want, band_index, code, index, lines;
        real            value, other;
        bit [26:0]      seen;
        real            wake_standby_s;
        bit [7:0]       thresholds_seen;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "igla_model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "igla_model: cannot open %s", path);

        lines           = 0;
        seen            = '0;
        thresholds_seen = '0;
        while (!$feof(file)) begin
            if ($fscanf(file, " %s", name) != 1)
                break;
            lines++;
            case (name)
                "corner": begin
                    want = 1;
                    got  = $fscanf(file, " %s", word);
                    corner = $sformatf("%0s", word);
                end
                "dco_hz": begin
                    want = 3;
                    got  = $fscanf(file, " %d %d %f", band_index, code, value);
                    dco.add_point(band_index, code, value);
                end
                "dco_start_period_s": begin
                    want = 1;
                    got  = $fscanf(file, " %f", value);
                    dco.add_start_period(value);
                end
                "dco_start_drift": begin
                    want = 1;
                    got  = $fscanf(file, " %f", value);
                    dco.add_start_drift(value);
                end
                "dco_wake_drift": begin
                    want = 1;
                    got  = $fscanf(file, " %f", value);
                    dco.add_wake_drift(value);
                end
                "dco_step_response": begin
                    want = 1;
                    got  = $fscanf(file, " %f", value);
                    dco.add_step_response(value);
                end
                "dco_change_glitch": begin
                    want = 3;
                    got  = $fscanf(file, " %d %d %f", index, code, value);
                    dco.add_change_glitch(index, code, value);
                end
                "dco_carry_tracking": begin
                    want = 2;
                    got  = $fscanf(file, " %f %f", value, other);
                    dco.carry_tracking_low  = value;
                    dco.carry_tracking_high = other;
                end
                "dco_carry_other": begin
                    want = 2;
                    got  = $fscanf(file, " %f %f", value, other);
                    dco.carry_other_low  = value;
                    dco.carry_other_high = other;
                end
                "div_first_edge": begin
                    want = 2;
                    got  = $fscanf(file, " %d %d", index, code);
                    if (index < 4 || index > 15)
                        $fatal(1, "igla_model: first edge for N = %0d", index);
                    divider.first_edge[index] = code;
                end
                "tdc_threshold": begin
                    want = 2;
                    got  = $fscanf(file, " %d %f", index, value);
                    if (index < 0 || index > 7)
                        $fatal(1, "igla_model: threshold %0d", index);
                    tdc.threshold[index] = value;
                    thresholds_seen[index] = 1'b1;
                end
                default: begin
                    want = 1;
                    got  = $fscanf(file, " %f", value);
                    case (name)
                        "temp_c":             temp_c = value;
                        "dco_temp_coeff_ppm": dco.temp_coeff_ppm = value;
                        "dco_start_delay_s":  dco.start_delay_s = value;
                        "dco_drift_cycle_s":  dco.drift_cycle_s = value;
                        "dco_wake_standby_s": wake_standby_s = value;
                        "div_latency_s":      divider.latency_s = value;
                        "tdc_tau_s":          tdc.tau_s = value;
                        "tdc_offset_s":       tdc.offset_s = value;
                        "tdc_latch_delay_s":  tdc.latch_delay_s = value;
                        "ring_hz":            ring.ring_hz = value;
                        "ring_period_steps":  ring_period_steps = value;
                        "ring_prescale":      ring.prescale = $rtoi(value);
                        "bias_start_s":       bias.start_s = value;
                        "ref_clk_delay_s":    refbuf.ref_clk_delay_s = value;
                        "ref_tdc_delay_s":    refbuf.ref_tdc_delay_s = value;
                        "retimer_delay_s":    retimer.delay_s = value;
                        default:              $fatal(1, "igla_model: unknown parameter %0s in %s", name, path);
                    endcase
                end
            endcase
            if (got != want)
                $fatal(1, "igla_model: garbled line for %0s in %s", name, path);
            seen[name_index(name)] = 1'b1;
        end
        $fclose(file);

        for (int i = 0; i < 26; i++)
            if (!seen[i])
                $fatal(1, "igla_model: %s lacks parameter %0d of the flat format", path, i);
        // A parameter set made before the wake was measured gives a standby of 0 and no
        // wake lines, and its wakes take the start drift
        if ((wake_standby_s > 0.0) != (dco.wake_count > 0))
            $fatal(1, "igla_model: %s gives a wake standby of %0g s with %0d wake drift values",
                   path, wake_standby_s, dco.wake_count);
        if (thresholds_seen != '1)
            $fatal(1, "igla_model: %s lacks a TDC threshold", path);
        for (int b = 0; b < 16; b++)
            if (dco.points[b] < 2)
                $fatal(1, "igla_model: %s has %0d points for band %0d", path, dco.points[b], b);

        dco.temp_nominal = temp_c;
        dco.temperature  = temp_c;
        divider.fill_first_edges();
        $display("igla_model: %0s, %0d lines from %s", corner, lines, path);
    endtask


endmodule
