// The loop bench's runs of the model: TRACK from preset codes, then a 2 tau reference step.
`timescale 1fs/1fs

module tb_igla_loop;

    // REGISTERS
    localparam logic [3:0] CTRL      = 4'h0;
    localparam logic [3:0] DIV_N     = 4'h1;
    localparam logic [3:0] BAND_OVR  = 4'h2;
    localparam logic [3:0] FINE_OVR  = 4'h3;
    localparam logic [3:0] CAL_COUNT = 4'h7;
    localparam logic [3:0] GAIN_LOW  = 4'h8;
    localparam logic [3:0] GAIN_HIGH = 4'h9;
    localparam logic [3:0] KP        = 4'hA;
    localparam logic [3:0] BIAS_WAIT = 4'hB;

    localparam logic [3:0]  STATE_START = 4'd5;
    localparam int          MAX_EDGES   = 4096;

    // DUT
    logic        ref_in = 1'b0;
    logic        rst_n  = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [3:0]  paddr  = '0;
    logic [15:0] pwdata = '0;
    logic [15:0] prdata;
    logic        lock;
    logic        clk_out;

    igla_model model (.*);

    // CHECKS
    int checks   = 0;
    int failures = 0;

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic figure(input string name, input real value);
        $display("figure %s %.9g", name, value);
    endtask

    // SETTINGS
    int  band_code, fine_code, ring_count, low_count, high_count, wait_cycles, divide, control;
    int  cycles, step_cycle;
    real step_s, target_hz, offset_s;
    bit  offset_given;
    string edge_path;

    task automatic setting(input string name, output int value);
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "tb_igla_loop: no +%s", name);
    endtask

    task automatic real_setting(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "tb_igla_loop: no +%s", name);
    endtask

    // REFERENCE
    // Input edge k lies at 1 ns + k / f_ref, and every edge from step_edge on is
    // delayed by step_s. step_edge is set once the DCO has started.
    real ref_hz    = 100e6;
    int  ref_count = 0;
    int  step_edge = 1 << 30;
    real ref_shift = 0.0;               // start phase, set at the DCO start
    int  shift_edge = 1 << 30;

    initial begin
        real edge_time;
        forever begin
            edge_time = 1e-9 + ref_count / ref_hz + (ref_count >= step_edge ? step_s : 0.0)
                      + (ref_count >= shift_edge ? ref_shift : 0.0);
            #(edge_time * 1e15 - $realtime);
            ref_in = 1'b1;
            #(0.5e15 / ref_hz);
            ref_in = 1'b0;
            ref_count++;
        end
    end

    // BUS
    `include "igla_model_bus.svh"

    // RETIMER HOLD
    // The model's logic raises dco_start_req with no clock tree or clock-to-q, so the
    // retimer would take it on the ref_tdc edge that follows the same ref_clk edge and
    // start the DCO one reference cycle early. On silicon and in the transistor deck
    // the request misses that edge, so the retimer is held back by one period here.
    real last_ref_clk = 0.0;
    real retime_hold  = 0.0;

    always @(posedge model.ref_clk)
        last_ref_clk = $realtime;

    always @(posedge model.dco_start_req)
        if (model.ctrl.state == STATE_START) begin
            real skew;
            skew = model.refbuf.ref_tdc_delay_s - model.refbuf.ref_clk_delay_s;
            retime_hold = ($realtime - last_ref_clk) * 1e-15 < skew ? 1.0 / ref_hz : 0.0;
            figure("retime_hold_s", retime_hold);
            model.dco.extra_start_delay_s = 0.0;
            model.retimer.extra_delay_s   = retime_hold;
        end

    // START PHASE
    // The reference edges after the one that fired the retimer are moved so that the
    // first feedback edge lies offset_s after the first of them, as the transistor
    // check moves its own reference. Moving the reference reaches any offset, where
    // the start delays could only be shortened down to zero.
    function automatic real first_feedback_s();
        return model.dco.edge_time(model.divider.first_edge[model.div_n]) + model.divider.latency_s;
    endfunction

    // EDGE RECORD
    // Reference and feedback edges after the DCO start, for the bench's own phase measure
    real start_time = -1.0;
    real ref_edges [MAX_EDGES];
    real div_edges [MAX_EDGES];
    int  ref_edge_count = 0;
    int  div_edge_count = 0;

    always @(posedge model.dco_start)
        if (start_time < 0.0) begin
            start_time = $realtime;
            // ref_count is still the index of the input edge that fired the retimer
            step_edge = ref_count + 1 + step_cycle;
            figure("start_s", start_time * 1e-15);
            if (offset_given) begin
                ref_shift = start_time * 1e-15 + first_feedback_s() - offset_s - model.refbuf.ref_tdc_delay_s
                          - (1e-9 + (ref_count + 1) / ref_hz);
                shift_edge = ref_count + 1;
                figure("ref_shift_s", ref_shift);
                check(ref_shift > -0.5 / ref_hz && ref_shift < 0.5 / ref_hz,
                      $sformatf("start offset %0g ns needs a reference shift of %0g ns", offset_s * 1e9, ref_shift * 1e9));
            end
        end

    always @(posedge model.ref_tdc)
        if (start_time >= 0.0 && ref_edge_count < MAX_EDGES) begin
            ref_edges[ref_edge_count] = $realtime;
            ref_edge_count++;
        end

    always @(posedge model.div_clk)
        if (start_time >= 0.0 && div_edge_count < MAX_EDGES) begin
            div_edges[div_edge_count] = $realtime;
            div_edge_count++;
        end

    // LOCK MONITOR
    real lock_rise = -1.0;
    int  lock_falls = 0;
    bit  lost_seen = 1'b0;

    always @(posedge lock)
        lock_rise = $realtime;

    always @(negedge lock)
        if (lock_rise >= 0.0)
            lock_falls++;

    always @(posedge model.lock_lost)
        lost_seen = 1'b1;

    // RUN
    initial begin
        logic [15:0] value;
        int file;

        setting("band", band_code);
        setting("fine", fine_code);
        setting("ring", ring_count);
        setting("low", low_count);
        setting("high", high_count);
        setting("bias_wait", wait_cycles);
        setting("div_n", divide);
        setting("ctrl", control);
        setting("cycles", cycles);
        setting("step_cycle", step_cycle);
        real_setting("step_s", step_s);
        real_setting("target_hz", target_hz);
        offset_given = $value$plusargs("offset_s=%f", offset_s);
        if (!$value$plusargs("edges=%s", edge_path))
            $fatal(1, "tb_igla_loop: no +edges");

        // A target frequency scales the model's DCO to it at the start code
        if (target_hz > 0.0)
            model.dco.drift = target_hz / model.dco.frequency_at(band_code, fine_code) - 1.0;

        // Reset release and the register writes of the transistor deck
        repeat (3) @(posedge ref_in);
        #2.3e6;
        rst_n = 1'b1;
        bus_write(DIV_N, 16'(divide));
        bus_write(BAND_OVR, 16'(band_code));
        bus_write(FINE_OVR, 16'(fine_code));
        bus_write(CAL_COUNT, 16'(ring_count));
        bus_write(GAIN_LOW, 16'(low_count));
        bus_write(GAIN_HIGH, 16'(high_count));
        bus_write(CTRL, 16'(control));
        bus_write(BIAS_WAIT, 16'(wait_cycles));

        wait (start_time >= 0.0);
        repeat (cycles) @(posedge model.ref_tdc);
        @(negedge model.ref_clk);

        bus_read(KP, value);
        figure("kp_code", value);
        figure("fine_final", model.fine);
        figure("lock_final", lock === 1'b1);
        figure("lock_rise_s", lock_rise < 0.0 ? -1.0 : lock_rise * 1e-15);
        figure("lock_falls", lock_falls);
        figure("lock_lost", lost_seen);
        figure("drift", model.dco.drift);
        check(ref_edge_count < MAX_EDGES && div_edge_count < MAX_EDGES, "edge record full");

        file = $fopen(edge_path, "w");
        if (file == 0)
            $fatal(1, "tb_igla_loop: cannot write %s", edge_path);
        for (int i = 0; i < ref_edge_count; i++)
            $fdisplay(file, "ref %.6e", ref_edges[i] * 1e-15);
        for (int i = 0; i < div_edge_count; i++)
            $fdisplay(file, "div %.6e", div_edges[i] * 1e-15);
        $fclose(file);

        $display("tb_igla_loop: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
