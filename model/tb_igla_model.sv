// Self-checking cases of the IGLA model, one case a run, chosen by +case=NAME.
`timescale 1fs/1fs

module tb_igla_model;

    // REGISTERS
    localparam logic [3:0] CTRL      = 4'h0;
    localparam logic [3:0] DIV_N     = 4'h1;
    localparam logic [3:0] BAND_OVR  = 4'h2;
    localparam logic [3:0] STATUS    = 4'h4;
    localparam logic [3:0] BAND      = 4'h5;
    localparam logic [3:0] FINE      = 4'h6;
    localparam logic [3:0] CAL_COUNT = 4'h7;
    localparam logic [3:0] GAIN_LOW  = 4'h8;
    localparam logic [3:0] GAIN_HIGH = 4'h9;
    localparam logic [3:0] KP        = 4'hA;

    localparam logic [15:0] ENABLE        = 16'h0001;
    localparam logic [15:0] STANDBY       = 16'h0002;
    localparam logic [15:0] BAND_OVERRIDE = 16'h0004;
    localparam logic [15:0] CAL_OVERRIDE  = 16'h0010;

    localparam logic [3:0] STATE_IDLE    = 4'd0;
    localparam logic [3:0] STATE_BIAS    = 4'd1;
    localparam logic [3:0] STATE_SEARCH  = 4'd2;
    localparam logic [3:0] STATE_GAIN    = 4'd3;
    localparam logic [3:0] STATE_KP      = 4'd4;
    localparam logic [3:0] STATE_START   = 4'd5;
    localparam logic [3:0] STATE_TRACK   = 4'd6;
    localparam logic [3:0] STATE_STANDBY = 4'd7;
    localparam logic [3:0] STATE_WAKE    = 4'd8;
    localparam logic [3:0] STATE_HALT    = 4'd9;

    localparam real WINDOW_LOW  = 0.2 * 2047;
    localparam real WINDOW_HIGH = 0.8 * 2047;

    localparam real COLDSTART_LIMIT_US = 15.0;
    localparam real RELOCK_LIMIT_US    = 3.0;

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

`ifdef SAT_WEIGHT
    defparam model.ctrl.filter.SAT_WEIGHT = `SAT_WEIGHT;
`endif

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
        $display("figure %s %.6g", name, value);
    endtask

    // PHASE ERROR RECORD
    // One true phase error a reference cycle, taken on the falling edge of ref_clk
    // after the TDC latches have settled
    localparam int MAX_RECORD = 65536;

    bit  recording  = 1'b0;
    int  recorded   = 0;
    int  step_sample = -1;          // first sample of a delayed reference edge
    real errors [MAX_RECORD];

    always @(negedge model.ref_clk)
        if (recording && recorded < MAX_RECORD) begin
            errors[recorded] = model.tdc.phase_error_s;
            recorded++;
        end

    task automatic record(input string path, input int cycles, input string header);
        int file;
        recorded  = 0;
        recording = 1'b1;
        repeat (cycles) @(negedge model.ref_clk);
        #1;
        recording = 1'b0;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);
        if (step_sample >= 0)
            header = $sformatf("%s step_sample=%0d", header, step_sample);
        $fdisplay(file, "# %s", header);
        for (int i = 0; i < recorded; i++)
            $fdisplay(file, "%.6e", errors[i]);
        $fclose(file);
    endtask

    // REFERENCE
    // Edges fall on the femtosecond grid of a real-valued phase, so a period of
    // 1/f_ref with no exact fs value does not drift.
    real ref_hz    = 100e6;
    real ref_shift = 0.0;           // s, added to every later edge
    real start_ref_shift = 0.0;     // s, the same for a restart's start phase
    real ref_phase;

    initial begin
        ref_phase = 1e-9;
        forever begin
            #(ref_phase * 1e15 - $realtime);
            ref_in = 1'b1;
            #(0.5e15 / ref_hz);
            ref_in = 1'b0;
            if (ref_shift != 0.0)
                step_sample = recorded + 1;
            ref_phase = ref_phase + 1.0 / ref_hz + ref_shift + start_ref_shift;
            ref_shift = 0.0;
            start_ref_shift = 0.0;
        end
    end

    // BUS
    `include "igla_model_bus.svh"

    // MONITORS
    logic [3:0] state;
    bit         tracked     = 1'b0;
    bit         lock_seen   = 1'b0;
    bit         lock_dropped = 1'b0;   // lock fell after it first rose
    bit         out_early   = 1'b0;    // out_en before the first lock
    real        lock_time   = -1.0;

    assign state = model.ctrl.state;

    always @(posedge model.ref_clk) begin
        if (state == STATE_TRACK)
            tracked = 1'b1;
        if (model.out_en === 1'b1 && !lock_seen)
            out_early = 1'b1;
    end

    always @(posedge lock) begin
        if (!lock_seen)
            lock_time = $realtime;
        lock_seen = 1'b1;
    end

    always @(negedge lock)
        if (lock_seen)
            lock_dropped = 1'b1;

    // RATIO WRITE MONITORS
    // From a DIV_N write on: each change of the sequencer state or of the ratio in use,
    // sampled on the falling edge of ref_clk where both are settled, and the first fall
    // of lock, of out_en and of the DCO or divider enables
    bit  watching = 1'b0;
    int  history_state [$];
    int  history_ratio [$];
    real history_time  [$];
    real lock_off_time  = -1.0;
    real out_off_time   = -1.0;
    real stop_time      = -1.0;
    bit  out_reopened   = 1'b0;     // out_en rose again before lock

    task automatic start_watching();
        history_state.delete();
        history_ratio.delete();
        history_time.delete();
        lock_off_time = -1.0;
        out_off_time  = -1.0;
        stop_time     = -1.0;
        out_reopened  = 1'b0;
        lock_seen     = 1'b0;
        lock_dropped  = 1'b0;
        lock_time     = -1.0;
        watching      = 1'b1;
    endtask

    always @(negedge model.ref_clk)
        if (watching && (history_state.size() == 0 || state != history_state[$] || model.div_n != history_ratio[$])) begin
            history_state.push_back(state);
            history_ratio.push_back(model.div_n);
            history_time.push_back($realtime);
        end

    always @(negedge lock)
        if (watching && lock_off_time < 0.0)
            lock_off_time = $realtime;

    always @(negedge model.out_en)
        if (watching && out_off_time < 0.0)
            out_off_time = $realtime;

    always @(posedge model.out_en)
        if (watching && !lock_seen)
            out_reopened = 1'b1;

    always @(negedge model.dco_en or negedge model.dco_start_req or posedge model.div_rst)
        if (watching && stop_time < 0.0)
            stop_time = $realtime;

    // START OFFSET
    // A case moves where the first feedback edge of a synchronous restart lands
    // against its reference edge. A later edge lengthens the DCO start delay. An
    // earlier one shortens the DCO start delay, then the retimer delay, then the
    // divider latency, each down to zero, and moves the next reference edge later
    // by what is left.
    real start_shift   = 0.0;       // s, later first edge
    real offset_target = -1.0;      // s, absolute offset wanted, or none

    function automatic real natural_offset();
        int edge_count;
        edge_count = model.divider.first_edge[model.div_n];
        return model.retimer.delay_s + model.dco.edge_time(edge_count) - model.dco.extra_start_delay_s
             + model.divider.latency_s - 1.0 / ref_hz;
    endfunction

    task automatic clear_shift();
        model.dco.extra_start_delay_s   = 0.0;
        model.retimer.extra_delay_s     = 0.0;
        model.divider.extra_latency_s   = 0.0;
    endtask

    real fired_edge;                // ref_tdc edge that started the DCO
    real applied_ref_shift = 0.0;   // s, start_ref_shift of the last restart

    always @(posedge model.dco_start_req) begin
        if (state == STATE_START) begin
            real shift, part;
            shift = start_shift;
            if (offset_target >= 0.0) begin
                clear_shift();
                shift = offset_target - natural_offset();
            end

            part = shift < -model.dco.start_delay_s ? -model.dco.start_delay_s : shift;
            model.dco.extra_start_delay_s = part;
            shift = shift - part;

            part = shift < -model.retimer.delay_s ? -model.retimer.delay_s : shift;
            model.retimer.extra_delay_s = part;
            shift = shift - part;

            part = shift < -model.divider.latency_s ? -model.divider.latency_s : shift;
            model.divider.extra_latency_s = part;
            shift = shift - part;

            // The reference edge after the one that fires the retimer is still to come
            start_ref_shift = -shift;
            applied_ref_shift = -shift;
        end
    end

    always @(state)
        if (state != STATE_START && state != STATE_TRACK)
            clear_shift();

    // The offset seen is the first div_clk edge after a restart into TRACK, less
    // the reference edge one period after the edge that fired the retimer
    always @(posedge model.dco_start)
        if (state == STATE_START) begin
            fired_edge = model.refbuf.last_tdc_edge;
            @(posedge model.div_clk);
            figure("start_offset_ns", ($realtime - fired_edge) * 1e-6 - 1e9 / ref_hz - applied_ref_shift * 1e9);
        end

    // COMMON STEPS
    real release_time;

    task automatic reset_release();
        repeat (3) @(posedge ref_in);
        #2.3e6;
        rst_n = 1'b1;
        release_time = $realtime;
    endtask

    task automatic wait_lock(input int max_cycles, output bit locked);
        locked = lock_seen;
        for (int i = 0; i < max_cycles && !locked; i++) begin
            @(posedge model.ref_clk);
            locked = lock_seen;
        end
    endtask

    // Locked at N f_ref: DCO edges over a whole number of reference cycles
    task automatic check_frequency(input int cycles);
        int  dco_edges, n;
        n = model.div_n;
        dco_edges = 0;
        @(posedge model.ref_clk);
        fork
            repeat (cycles) @(posedge model.ref_clk);
            forever @(posedge model.dco_clk) dco_edges++;
        join_any
        disable fork;
        check(dco_edges >= n * cycles - 1 && dco_edges <= n * cycles + 1,
              $sformatf("%0d DCO edges in %0d reference cycles at N = %0d", dco_edges, cycles, n));
    endtask

    task automatic check_held(input int cycles, input string what);
        bit dropped_before;
        dropped_before = lock_dropped;
        repeat (cycles) @(posedge model.ref_clk);
        check(!lock_dropped && !dropped_before && lock === 1'b1 && model.lock_lost !== 1'b1,
              $sformatf("%s: lock not held", what));
    endtask

    // Codes and gains of the running loop, through the bus and from the model
    task automatic report_loop();
        logic [15:0] value;
        real         fine_code, local_gain;
        int          band_code;
        bus_read(KP, value);
        figure("kp_code", value);
        check(value > 0, "KP reads 0 in lock");
        bus_read(BAND, value);
        band_code = value;
        figure("band", value);
        bus_read(FINE, value);
        fine_code = value;
        figure("fine", value);
        bus_read(CAL_COUNT, value);
        figure("cal_count", value);
        bus_read(GAIN_LOW, value);
        figure("gain_low", value);
        bus_read(GAIN_HIGH, value);
        figure("gain_high", value);
        // 32 codes each side hold as many low carries as high ones of each kind
        local_gain = (model.dco.frequency_at(band_code, int'(fine_code) + 32)
                    - model.dco.frequency_at(band_code, int'(fine_code) - 32)) / 64.0;
        figure("kdco_hz_per_lsb", local_gain);
        figure("f_dco_hz", model.dco.frequency_at(band_code, int'(fine_code)));
        figure("tau_s", model.tdc.tau_s);
        figure("ref_period_s", 1.0 / ref_hz);
        figure("div_n", model.div_n);
    endtask

    task automatic set_divider(input int n);
        if (n != 10)
            bus_write(DIV_N, 16'(n));
    endtask

    // Counts that the sequencer would have measured, for cal_override
    function automatic int gain_count(input int band_code, input int fine_code, input int n);
        return $rtoi(256.0 * model.dco.frequency_at(band_code, fine_code) / (n * ref_hz) + 0.5);
    endfunction

    function automatic int ring_count();
        return $rtoi(256.0 * model.ring.ring_hz / model.ring.prescale / ref_hz + 0.5);
    endfunction

    // The RTL lowers the interpolated place by the DCO's curvature
    function automatic real preset_of(input int low, input int high);
        real place, position;
        place    = 256.0 + (256.0 - low) * 1536.0 / (high - low);
        position = place - 256.0;
        return place - position * (1536.0 - position) * 5.0 / 32768.0;
    endfunction

    // The band whose code for f lies nearest mid-scale
    function automatic int band_for(input real hz);
        int  best;
        real distance, best_distance;
        best = 0;
        best_distance = 1e9;
        for (int b = 0; b < 16; b++) begin
            distance = $abs(code_for(b, hz) - 1023.5);
            if (distance < best_distance) begin
                best = b;
                best_distance = distance;
            end
        end
        return best;
    endfunction

    function automatic real code_for(input int band_code, input real hz);
        for (int code = 1; code < 2048; code++)
            if (model.dco.frequency_at(band_code, code) >= hz)
                return code - 1 + (hz - model.dco.frequency_at(band_code, code - 1))
                     / (model.dco.frequency_at(band_code, code) - model.dco.frequency_at(band_code, code - 1));
        return 4096.0;
    endfunction

    // Stops the IP, writes the counts for band_code and starts it under cal_override.
    // The counts are shifted together by up to three, to put the preset nearest
    // the code wanted.
    task automatic override_counts(input int band_code, input int n, input real code_wanted,
                                   output int best_low, output int best_high);
        int  low, high;
        real error, best_error;
        low  = gain_count(band_code, 256, n);
        high = gain_count(band_code, 1792, n);
        best_error = 1e9;
        for (int shift_low = -3; shift_low <= 3; shift_low++)
            for (int shift_high = -3; shift_high <= 3; shift_high++) begin
                error = $abs(preset_of(low + shift_low, high + shift_high) - code_wanted);
                if (error < best_error) begin
                    best_error = error;
                    best_low   = low + shift_low;
                    best_high  = high + shift_high;
                end
            end
    endtask

    task automatic start_overridden(input int band_code, input int n, input real code_wanted);
        int best_low, best_high;
        override_counts(band_code, n, code_wanted, best_low, best_high);
        bus_write(CTRL, 16'h0000);
        bus_write(DIV_N, 16'(n));
        bus_write(BAND_OVR, 16'(band_code));
        bus_write(CAL_COUNT, 16'(ring_count()));
        bus_write(GAIN_LOW, 16'(best_low));
        bus_write(GAIN_HIGH, 16'(best_high));
        bus_write(CTRL, ENABLE | BAND_OVERRIDE | CAL_OVERRIDE);
        figure("preset_code", preset_of(best_low, best_high));
        figure("preset_wanted", code_wanted);
        figure("preset_error_pct", 100.0 * (model.dco.frequency_at(band_code, $rtoi(preset_of(best_low, best_high) + 0.5))
                                            / (n * ref_hz) - 1.0));
    endtask

    // CASES
    string case_name;
    string output_path;
    int    div_n_case;
    int    hold_cycles;
    int    record_cycles;
    real   value;

    // Cold start from reset release, band search and calibration included. The
    // TRACK entry phase moves by a whole number of eighths of a reference period.
    task automatic case_coldstart();
        int phase;
        bit locked;
        if (!$value$plusargs("phase=%d", phase))
            phase = 0;
        start_shift = phase / 8.0 / ref_hz;
        figure("entry_phase", phase);
        reset_release();
        set_divider(div_n_case);
        wait_lock(3000, locked);
        check(locked, "no lock within 3000 reference cycles");
        check(!model.err_search && !model.err_cal, "error bit set in a cold start");
        check(!out_early, "out_en before lock");
        if (!locked)
            return;
        figure("coldstart_us", (lock_time - release_time) * 1e-9);
        check((lock_time - release_time) * 1e-9 <= COLDSTART_LIMIT_US,
              $sformatf("cold start took %0g us", (lock_time - release_time) * 1e-9));
        check_frequency(100);
        report_loop();
        if (output_path != "")
            record(output_path, record_cycles, "locked phase error a reference cycle (s), cold start");
        check_held(hold_cycles, "after the cold start");
        check(model.out_en === 1'b1, "out_en low in lock");
    endtask

    // TRACK entered under cal_override with counts that put the preset 0.5 % fast
    task automatic case_entry_off();
        int  band_code;
        real target, code_wanted;
        bit  locked;
        reset_release();
        target = div_n_case * ref_hz;
        band_code = band_for(target);
        code_wanted = code_for(band_code, 1.005 * target);
        start_overridden(band_code, div_n_case, code_wanted);
        wait_lock(3000, locked);
        check(locked, "no lock after an entry 0.5 % off");
        if (!locked)
            return;
        figure("entry_lock_us", (lock_time - release_time) * 1e-9);
        check_frequency(100);
        check_held(hold_cycles, "after the entry 0.5 % off");
    endtask

    // Relock after standby, the DCO drifted during standby
    task automatic case_relock();
        real drift, drift_before, offset_ns, wake_time;
        int  fine_before, standby_cycles, refreshes;
        bit  locked;
        if (!$value$plusargs("drift=%f", drift))
            drift = 0.01;
        if (!$value$plusargs("drift_before=%f", drift_before))
            drift_before = 0.0;
        if (!$value$plusargs("offset_ns=%f", offset_ns))
            offset_ns = 0.65;
        if (!$value$plusargs("standby_cycles=%d", standby_cycles))
            standby_cycles = 80;
        figure("drift_pct", drift * 100.0);
        figure("offset_target_ns", offset_ns);
        reset_release();
        set_divider(div_n_case);
        wait_lock(3000, locked);
        check(locked, "no lock before standby");
        if (!locked)
            return;
        repeat (100) @(posedge model.ref_clk);

        // A slow drift in lock first, as from warming since the calibration, so that the
        // held codes lie away from the calibration's preset
        if (drift_before != 0.0) begin
            for (int part = 1; part <= 100; part++) begin
                model.dco.drift = drift_before * part / 100.0;
                repeat (10) @(posedge model.ref_clk);
            end
            repeat (200) @(posedge model.ref_clk);
            check(model.lock === 1'b1, "lock lost while the DCO drifted in lock");
        end

        fine_before = model.fine;
        bus_write(CTRL, ENABLE | STANDBY);
        repeat (20) @(posedge model.ref_clk);
        check(model.out_en === 1'b0 && model.dco_en === 1'b0 && model.bias_en === 1'b0 && model.div_rst === 1'b1,
              "standby left a block on");

        // Standby holds every code, so the fine code may differ from the last one in
        // lock by no more than the proportional steps of the last two updates
        check(model.fine >= fine_before - 8 && model.fine <= fine_before + 8,
              $sformatf("standby moved the fine code from %0d to %0d", fine_before, model.fine));
        model.dco.drift = drift_before + drift;
        // a long standby refreshes the DAC's held gates with the DCO stopped
        refreshes = 0;
        fork
            repeat (standby_cycles) @(posedge model.ref_clk);
            forever @(posedge model.dco_en) refreshes++;
        join_any
        disable fork;
        figure("standby_refreshes", refreshes);
        check(refreshes == standby_cycles / 65536, $sformatf("%0d refreshes in %0d cycles of standby", refreshes, standby_cycles));
        check(model.dco_start === 1'b0, "DCO started in standby");

        offset_target = offset_ns * 1e-9;
        lock_seen = 1'b0;
        lock_dropped = 1'b0;
        lock_time = -1.0;
        bus_write(CTRL, ENABLE);
        wake_time = $realtime - 1e6;
        wait_lock(1000, locked);
        check(locked, "no relock within 1000 reference cycles");
        if (!locked)
            return;
        figure("relock_us", (lock_time - wake_time) * 1e-9);
        check((lock_time - wake_time) * 1e-9 <= RELOCK_LIMIT_US,
              $sformatf("relock took %0g us", (lock_time - wake_time) * 1e-9));
        check_frequency(100);
        check_held(hold_cycles, "after relock");
    endtask

    // A reference phase step of 2 tau in lock
    task automatic case_step();
        bit locked;
        int settle;
        if (!$value$plusargs("settle=%d", settle))
            settle = 200;
        reset_release();
        set_divider(div_n_case);
        wait_lock(3000, locked);
        check(locked, "no lock before the step");
        if (!locked)
            return;
        repeat (settle) @(posedge model.ref_clk);
        report_loop();
        fork
            record(output_path, 100, $sformatf("phase error a reference cycle (s), 2 tau reference step tau_s=%.6e",
                                               model.tdc.tau_s));
            begin
                repeat (20) @(negedge model.ref_clk);
                #1e6;
                ref_shift = 2.0 * model.tdc.tau_s;
            end
        join
        check(!lock_dropped && lock === 1'b1, "lock lost on a 2 tau step");
    endtask

    // A reference outside the DCO range raises err_search and never tracks
    task automatic case_out_of_range();
        int          cycles;
        logic [15:0] status;
        reset_release();
        set_divider(div_n_case);
        cycles = 0;
        while (!model.err_search && cycles < 3000) begin
            @(posedge model.ref_clk);
            cycles++;
        end
        check(model.err_search === 1'b1, $sformatf("no err_search at %0g MHz, N = %0d", ref_hz / 1e6, div_n_case));
        repeat (1000) @(posedge model.ref_clk);
        bus_read(STATUS, status);
        check(status[6] === 1'b1 && status[4] === 1'b0, $sformatf("STATUS reads %h with a reference out of range", status));
        check(!tracked, "TRACK reached with a reference out of range");
        check(!lock_seen && model.out_en !== 1'b1, "lock or out_en with a reference out of range");
        figure("search_error", model.err_search === 1'b1 && !tracked);
    endtask

    // A dead calibration ring raises err_cal and never tracks
    task automatic case_dead_ring();
        int          cycles;
        logic [15:0] status;
        model.ring.dead = 1'b1;
        reset_release();
        cycles = 0;
        while (!model.err_cal && cycles < 3000) begin
            @(posedge model.ref_clk);
            cycles++;
        end
        check(model.err_cal === 1'b1, "no err_cal with a dead ring");
        repeat (1000) @(posedge model.ref_clk);
        bus_read(STATUS, status);
        check(status[7] === 1'b1 && status[4] === 1'b0, $sformatf("STATUS reads %h with a dead ring", status));
        check(!tracked, "TRACK reached with a dead ring");
        check(!lock_seen, "lock with a dead ring");
        figure("cal_error", model.err_cal === 1'b1 && !tracked);
    endtask

    // Warm-up in lock. The temperature ramp is compressed to ramp_us each way.
    task automatic case_warmup();
        real start_temp, end_temp, ramp_us, code_wanted, target;
        int  band_code, steps, fine_low, fine_high;
        bit  locked;
        string edge_name;
        if (!$value$plusargs("start_temp=%f", start_temp))
            start_temp = -40.0;
        if (!$value$plusargs("edge=%s", edge_name))
            edge_name = "low";
        if (!$value$plusargs("ramp_us=%f", ramp_us))
            ramp_us = 50.0;
        end_temp = start_temp < 0.0 ? 105.0 : -40.0;
        model.dco.temperature = start_temp;
        band_code = band_for(div_n_case * ref_hz);
        code_wanted = edge_name == "low" ? WINDOW_LOW : WINDOW_HIGH;
        ref_hz = model.dco.frequency_at(band_code, $rtoi(code_wanted)) / div_n_case;
        figure("ref_mhz", ref_hz / 1e6);
        figure("band", band_code);
        reset_release();
        start_overridden(band_code, div_n_case, code_wanted);
        wait_lock(3000, locked);
        check(locked, "no lock before the warm-up");
        if (!locked)
            return;
        repeat (100) @(posedge model.ref_clk);

        fine_low = 2047;
        fine_high = 0;
        steps = $rtoi(ramp_us * 1e-6 * ref_hz);
        for (int leg = 0; leg < 2; leg++)
            for (int i = 1; i <= steps; i++) begin
                @(posedge model.ref_clk);
                model.dco.temperature = leg == 0 ? start_temp + (end_temp - start_temp) * i / steps
                                                 : end_temp + (start_temp - end_temp) * i / steps;
                if (model.fine < fine_low)  fine_low  = model.fine;
                if (model.fine > fine_high) fine_high = model.fine;
            end
        figure("fine_min", fine_low);
        figure("fine_max", fine_high);
        check(!lock_dropped && lock === 1'b1 && model.lock_lost !== 1'b1, "lock lost in the warm-up");
        check(fine_low > 0 && fine_high < 2047, "fine code reached an end in the warm-up");
    endtask

    // Lock held on a carry of the fine DAC at its worst measured step
    task automatic case_carry();
        string kind;
        int    band_code, carry, base;
        real   code_now;
        bit    locked;
        if (!$value$plusargs("carry=%s", kind))
            kind = "tracking_low";
        band_code = band_for(div_n_case * ref_hz);
        code_now = code_for(band_code, div_n_case * ref_hz);
        base = 32 * $rtoi(code_now / 32.0);
        if (kind == "other_low")
            carry = base;
        else if (kind == "other_high")
            carry = base + 16;
        else if (kind == "tracking_low")
            carry = base + 8;
        else if (kind == "tracking_high")
            carry = base + 24;
        else
            $fatal(1, "unknown carry %s", kind);
        figure("carry_code", carry);
        figure("carry_step_lsb", (model.dco.frequency_at(band_code, carry) - model.dco.frequency_at(band_code, carry - 1))
               / (model.dco.table_hz(band_code, carry + 0.5) - model.dco.table_hz(band_code, carry - 0.5)));
        ref_hz = 0.5 * (model.dco.frequency_at(band_code, carry) + model.dco.frequency_at(band_code, carry - 1)) / div_n_case;
        reset_release();
        start_overridden(band_code, div_n_case, carry);
        wait_lock(3000, locked);
        check(locked, $sformatf("no lock on the %s carry", kind));
        if (!locked)
            return;
        if (output_path != "")
            record(output_path, record_cycles, $sformatf("locked phase error a reference cycle (s), %s carry", kind));
        check_held(hold_cycles, $sformatf("on the %s carry", kind));
    endtask

    // A valid DIV_N write while enabled, after lock at the first ratio, landing in the
    // sequencer state named by +at=STATE (override: in TRACK under cal_override)
    task automatic wait_state(input logic [3:0] wanted, input int max_cycles);
        for (int i = 0; i < max_cycles && state != wanted; i++)
            @(posedge model.ref_clk);
        #1e6;
    endtask

    task automatic case_ratio_write();
        string      at;
        int         new_n, band_code, low, high, first, allowed;
        logic [3:0] wanted, landed;
        real        period, write_time, bias_time, wait_from, taken_cycles;
        bit         locked, at_once, early_start;

        if (!$value$plusargs("at=%s", at))
            $fatal(1, "no +at=STATE");
        if (!$value$plusargs("new_n=%d", new_n))
            $fatal(1, "no +new_n=N");
        period = 1e15 / ref_hz;
        figure("new_n", new_n);

        // Lock at the first ratio
        reset_release();
        if (at == "override") begin
            band_code = band_for(div_n_case * ref_hz);
            start_overridden(band_code, div_n_case, code_for(band_code, div_n_case * ref_hz));
        end else begin
            set_divider(div_n_case);
        end
        wait_lock(3000, locked);
        check(locked, "no lock at the first ratio");
        if (!locked)
            return;
        repeat (50) @(posedge model.ref_clk);

        // Bring the sequencer to the state of the write
        bias_time = -1.0;
        at_once   = 1'b1;
        if (at == "track" || at == "override") begin
            wanted  = STATE_TRACK;
            allowed = 1 << STATE_TRACK;
        end else if (at == "standby") begin
            bus_write(CTRL, ENABLE | STANDBY);
            repeat (20) @(posedge model.ref_clk);
            wanted  = STATE_STANDBY;
            allowed = (1 << STATE_STANDBY) | (1 << STATE_WAKE) | (1 << STATE_BIAS);
            at_once = 1'b0;
        end else if (at == "bias" || at == "wake") begin
            bus_write(CTRL, at == "bias" ? 16'h0000 : ENABLE | STANDBY);
            repeat (20) @(posedge model.ref_clk);
            bus_write(CTRL, ENABLE);
            wanted = at == "bias" ? STATE_BIAS : STATE_WAKE;
            wait_state(wanted, 4);
            bias_time = $realtime;
            allowed   = (1 << STATE_WAKE) | (1 << STATE_BIAS);
            at_once   = 1'b0;
        end else if (at == "search" || at == "gain" || at == "kp") begin
            bus_write(CTRL, 16'h0000);
            repeat (20) @(posedge model.ref_clk);
            bus_write(CTRL, ENABLE);
            wanted = at == "search" ? STATE_SEARCH : at == "gain" ? STATE_GAIN : STATE_KP;
            wait_state(wanted, 2000);
            // Well inside SEARCH and GAIN, at once in KP, which is short
            if (at == "search")
                repeat (40) @(posedge model.ref_clk);
            else if (at == "gain")
                repeat (100) @(posedge model.ref_clk);
            allowed = 1 << wanted;
        end else begin
            $fatal(1, "unknown state %s for the DIV_N write", at);
        end

        // The write, taken at the last edge of the bus access
        start_watching();
        bus_write(DIV_N, 16'(new_n));
        write_time = $realtime;
        landed = state;
        figure("write_state", landed);
        check(landed == wanted, $sformatf("the DIV_N write landed in state %0d, not %0d", landed, wanted));

        if (at == "standby") begin
            repeat (100) @(posedge model.ref_clk);
            check(state == STATE_STANDBY && history_state.size() == 1 && model.out_en !== 1'b1
                  && model.dco_en === 1'b0 && model.bias_en === 1'b0,
                  "the DIV_N write in STANDBY left STANDBY or turned a block on");
            bus_write(CTRL, ENABLE);
            bias_time = $realtime;
        end
        wait_from = at == "standby" ? bias_time : write_time;

        // Under the override the counts belong to the first ratio, so the loop must wait
        // with err_cal raised until counts of the new one are written
        if (at == "override") begin
            repeat (600) @(posedge model.ref_clk);
            check(model.err_cal === 1'b1, "no err_cal after the DIV_N write under the calibration override");
            band_code = band_for(new_n * ref_hz);
            override_counts(band_code, new_n, code_for(band_code, new_n * ref_hz), low, high);
            bus_write(BAND_OVR, 16'(band_code));
            bus_write(GAIN_LOW, 16'(low));
            bus_write(GAIN_HIGH, 16'(high));
            wait_from = $realtime;
            check(!lock_seen, "lock with the counts of the first ratio");
            for (int j = 1; j < history_state.size(); j++)
                check(history_state[j] != STATE_START && history_state[j] != STATE_TRACK,
                      $sformatf("state %0d entered with the counts of the first ratio", history_state[j]));
            repeat (20) @(posedge model.ref_clk);
            figure("halted", state == STATE_HALT);
            if (state == STATE_HALT) begin
                bus_write(CTRL, 16'h0000);
                bus_write(CTRL, ENABLE | BAND_OVERRIDE | CAL_OVERRIDE);
            end
        end

        wait_lock(3000, locked);
        watching = 1'b0;

        // Leaving TRACK drops lock at once and gates CLK_OUT before the DCO or divider stop
        if (wanted == STATE_TRACK) begin
            figure("lock_drop_cycles", lock_off_time < 0.0 ? -1.0 : (lock_off_time - write_time) / period);
            check(lock_off_time >= 0.0 && lock_off_time - write_time <= 4 * period,
                  "lock not dropped at once by the DIV_N write");
            check(out_off_time >= 0.0 && (stop_time < 0.0 || out_off_time < stop_time),
                  "out_en not low before the DCO or the divider stopped");
        end

        // The new ratio is first used in SEARCH, with no restart into TRACK before it
        if (at != "override") begin
            first = -1;
            for (int j = 0; j < history_state.size() && first < 0; j++)
                if (history_ratio[j] == new_n)
                    first = j;
            check(first >= 0 && history_state[first] == STATE_SEARCH, "the new ratio was not taken in SEARCH");
            early_start = 1'b0;
            for (int j = 0; j < (first < 0 ? history_state.size() : first); j++)
                if (!allowed[history_state[j]])
                    early_start = 1'b1;
            check(!early_start, "a state other than the bias wait came before SEARCH at the new ratio");
            if (first >= 0) begin
                taken_cycles = (history_time[first] - (bias_time >= 0.0 ? bias_time : write_time)) / period;
                figure("ratio_taken_cycles", taken_cycles);
                if (at_once)
                    check(taken_cycles <= 4.0, $sformatf("SEARCH at the new ratio came %0.1f cycles after the write",
                                                         taken_cycles));
                else
                    check(taken_cycles >= 31.0, $sformatf("SEARCH at the new ratio came %0.1f cycles into the bias wait",
                                                          taken_cycles));
            end
        end

        // Lock at the new ratio
        check(locked, "no lock at the new ratio within 3000 reference cycles");
        if (!locked)
            return;
        figure("ratio_lock_us", (lock_time - wait_from) * 1e-9);
        check(!out_reopened, "out_en rose before lock at the new ratio");
        check(model.div_n == new_n, $sformatf("locked at N = %0d, not %0d", model.div_n, new_n));
        check_frequency(100);
        check(!model.err_search && !model.err_cal, "error bit set at the new ratio");
        check_held(hold_cycles, "at the new ratio");
        check(model.out_en === 1'b1, "out_en low in lock at the new ratio");
    endtask

    // RUN
    initial begin
        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "no +case=NAME");
        if (!$value$plusargs("div_n=%d", div_n_case))
            div_n_case = 10;
        if (!$value$plusargs("ref_mhz=%f", value))
            value = 100.0;
        ref_hz = value * 1e6;
        if (!$value$plusargs("out=%s", output_path))
            output_path = "";
        if (!$value$plusargs("hold=%d", hold_cycles))
            hold_cycles = 300;
        if (!$value$plusargs("record=%d", record_cycles))
            record_cycles = 1000;
        if (record_cycles > MAX_RECORD)
            $fatal(1, "at most %0d cycles can be recorded", MAX_RECORD);
        #1;
        $display("case %s, N = %0d, %.4g MHz", case_name, div_n_case, ref_hz / 1e6);

        if (case_name == "coldstart")
            case_coldstart();
        else if (case_name == "entry_off")
            case_entry_off();
        else if (case_name == "relock")
            case_relock();
        else if (case_name == "step")
            case_step();
        else if (case_name == "out_of_range")
            case_out_of_range();
        else if (case_name == "dead_ring")
            case_dead_ring();
        else if (case_name == "warmup")
            case_warmup();
        else if (case_name == "carry")
            case_carry();
        else if (case_name == "ratio_write")
            case_ratio_write();
        else
            $fatal(1, "unknown case %s", case_name);

        $display("tb_igla_model: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
