// Directed test of the igla_ctrl sequence around behavioural DCO, divider and ring.
`timescale 1ns/1ps

module tb_ctrl;

    localparam int IDLE    = 0;
    localparam int BIAS    = 1;
    localparam int SEARCH  = 2;
    localparam int GAIN    = 3;
    localparam int KP      = 4;
    localparam int START   = 5;
    localparam int TRACK   = 6;
    localparam int STANDBY = 7;
    localparam int WAKE    = 8;
    localparam int HALT    = 9;

    localparam int COLD_START_CYCLES = 1102;   // BIAS to START without a band move, cold settling included
    localparam int BAND_MOVE_CYCLES  = 1274;

    localparam logic [7:0] CODE_ZERO = 8'b0000_1111;
    localparam logic [7:0] CODE_HIGH = 8'b1111_1111;

    `include "igla_ctrl_harness.svh"
    `include "igla_kp_reference.svh"

    // BEHAVIOURAL DCO, DIVIDER AND RING

    // Band 0 is the fastest. At N = 10 the target lies near fine 631 of band 4, and the
    // mid-scale counts of bands 4 and 5 sit two counts clear of 32. The ring count is 135.
    `include "igla_ctrl_blocks.svh"

    function automatic real count_of(input int band_code, input int fine_code, input int ratio);
        return 256.0 * dco_hz(band_code, fine_code) / (ratio * 100e6);
    endfunction

    // MONITORS

    int  edge_count = 0;
    int  state_entry[16];
    int  visits[16];
    int  windows[$];               // band at each count window
    logic [3:0] last_state = '0;
    bit  early_out_en = 1'b0;      // out_en without lock since TRACK entry
    bit  seen_lock = 1'b0;

    always @(posedge ref_clk) begin
        #2;
        edge_count++;
        if (dut.state != last_state) begin
            state_entry[dut.state] = edge_count;
            visits[dut.state]++;
            last_state = dut.state;
            seen_lock = 1'b0;
        end
        if (lock)
            seen_lock = 1'b1;
        if (out_en && !seen_lock && dut.state == TRACK && !lock)
            early_out_en = 1'b1;
    end

    int  window_cycles[$];         // length of each count window

    always @(posedge dut.div_window) begin
        int length;

        windows.push_back(band);
        length = 0;
        while (dut.div_window === 1'b1) begin
            @(posedge ref_clk);
            #1;
            length++;
        end
        window_cycles.push_back(length);
    end

    task automatic clear_visits();
        for (int index = 0; index < 16; index++)
            visits[index] = 0;
        windows.delete();
        window_cycles.delete();
    endtask

    task automatic wait_state(input int want, input int limit, input string what);
        int cycles;

        cycles = 0;
        while (dut.state != want && cycles < limit) begin
            @(posedge ref_clk);
            #2;
            cycles++;
        end
        expect_value(dut.state, want, what);
    endtask

    task automatic restart(input logic [15:0] control);
        bus_write(4'h0, 16'h0000);
        repeat (3) @(posedge ref_clk);
        clear_visits();
        bus_write(4'h0, control);
    endtask

    function automatic bit near(input real value, input real want, input real tolerance);
        return value >= want - tolerance && value <= want + tolerance;
    endfunction

    logic [15:0] data;
    int   ring_read;
    int   low_read;
    int   high_read;
    int   kp_read;
    int   fine_entry;
    int   band_entry;
    int   fine_held;
    int   band_held;
    int   kp_held;
    logic [21:0] integrator_held;
    int   request_edge;
    int   release_edge;
    int   run_edge;
    int   out_fall;
    int   refresh_rise, refresh_cycles, refresh_wrong;
    int   stop_edge;

    initial begin
        rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #2;
        rst_n = 1'b1;

        // COLD START

        repeat (3) @(posedge ref_clk);
        #2;
        expect_value(dut.state, BIAS, "state after reset");
        expect_true(bias_en && dco_en && tdc_en && div_rst && !dco_start_req && !cal_en && !out_en,
                    "enables in BIAS");

        wait_state(SEARCH, 300, "SEARCH after BIAS");
        expect_value(state_entry[SEARCH] - state_entry[BIAS], 32 + dut.sequencer.COLD_EXTRA, "BIAS length at BIAS_WAIT 32 after a cold enable");
        @(posedge ref_clk);
        #2;
        expect_true(cal_en, "ring on in SEARCH");
        expect_value(div_n, 10, "div_n taken at SEARCH");

        wait_state(GAIN, 400, "GAIN after SEARCH");
        expect_value(windows.size(), 4, "count windows in SEARCH");
        if (windows.size() == 4) begin
            expect_value(windows[0], 8, "first search band");
            expect_value(windows[1], 4, "second search band");
            expect_value(windows[2], 6, "third search band");
            expect_value(windows[3], 5, "fourth search band");
        end
        expect_value(band, 4, "band found by the search");

        wait_state(KP, 1000, "KP after GAIN");
        expect_true(!cal_en, "ring off once counted");
        expect_value(visits[HALT], 0, "no error on the way");
        expect_value(windows.size(), 8, "short and long gain counts on one band");
        if (windows.size() == 8) begin
            for (int index = 4; index < 8; index++)
                expect_value(windows[index], 4, $sformatf("band of gain window %0d", index - 3));
            expect_value(window_cycles[3], 32, "search window length");
            expect_value(window_cycles[4], 64, "first short gain window");
            expect_value(window_cycles[5], 64, "second short gain window");
            expect_value(window_cycles[6], 256, "first long gain window");
            expect_value(window_cycles[7], 256, "second long gain window");
        end

        // restart into TRACK
        wait_state(START, 100, "START after KP");
        release_edge = -1;
        request_edge = -1;
        run_edge = -1;
        for (int cycle = 1; cycle < 10; cycle++) begin
            @(posedge ref_clk);
            #2;
            if (release_edge < 0 && !div_rst)
                release_edge = cycle;
            if (request_edge < 0 && dco_start_req)
                request_edge = cycle;
            if (run_edge < 0 && dut.run)
                run_edge = cycle;
        end
        expect_value(request_edge - release_edge, 1, "dco_start_req one cycle after div_rst falls");
        expect_value(run_edge - request_edge, 2, "TRACK two cycles after the request");
        expect_value(dut.state, TRACK, "TRACK after START");
        expect_true(dut.acquire, "acquisition gear at TRACK entry");
        expect_value(state_entry[START] - state_entry[BIAS], COLD_START_CYCLES, "cycles from BIAS to START");
        $display("tb_ctrl: BIAS %0d, SEARCH %0d, GAIN %0d, KP %0d cycles in a cold start",
                 state_entry[SEARCH] - state_entry[BIAS], state_entry[GAIN] - state_entry[SEARCH],
                 state_entry[KP] - state_entry[GAIN], state_entry[START] - state_entry[KP]);

        bus_read(4'h7, data);
        ring_read = data;
        bus_read(4'h8, data);
        low_read = data;
        bus_read(4'h9, data);
        high_read = data;
        bus_read(4'hA, data);
        kp_read = data;
        expect_true(near(ring_read, 135.0, 1.0), $sformatf("ring count %0d near 135", ring_read));
        expect_true(near(low_read, count_of(4, 256, 10), 1.0),
                    $sformatf("low count %0d near %.1f", low_read, count_of(4, 256, 10)));
        expect_true(near(high_read, count_of(4, 1792, 10), 1.0),
                    $sformatf("high count %0d near %.1f", high_read, count_of(4, 1792, 10)));
        expect_value(kp_read, kp_of(ring_read, low_read, high_read), "kp of the counts read");
        expect_value(dut.preset, preset_of(low_read, high_read), "preset of the counts read");

        // LOCK

        wait_state(TRACK, 10, "TRACK held");
        repeat (40) @(posedge ref_clk);
        #2;
        expect_true(lock, "lock after 40 zero codes");
        expect_true(out_en, "out_en after lock");
        expect_true(!early_out_en, "out_en never ahead of lock");
        expect_register(4'h4, 16'h0016, "STATUS in lock");

        // LOSS OF LOCK AND RECOVERY

        tdc_q = CODE_HIGH;
        repeat (6) @(posedge ref_clk);
        #2;
        expect_true(!lock && lock_lost, "loss of lock after saturated codes");
        expect_true(out_en, "out_en kept through a loss");
        tdc_q = CODE_ZERO;
        repeat (40) @(posedge ref_clk);
        #2;
        expect_true(lock, "lock recovered");
        expect_value(dut.state, TRACK, "no search after a recovered loss");
        bus_write(4'h4, 16'h0020);
        #2;
        expect_true(!lock_lost, "lock_lost cleared by writing 1");

        // STANDBY

        fine_held = fine;
        band_held = band;
        kp_held = dut.kp;
        bus_write(4'h0, 16'h0003);
        out_fall = -1;
        stop_edge = -1;
        for (int cycle = 0; cycle < 6; cycle++) begin
            if (out_fall < 0 && !out_en)
                out_fall = cycle;
            if (stop_edge < 0 && !bias_en)
                stop_edge = cycle;
            @(posedge ref_clk);
            #2;
        end
        expect_value(stop_edge - out_fall, 1, "enables fall one cycle after out_en");
        expect_value(dut.state, STANDBY, "STANDBY");
        expect_true(!bias_en && !dco_en && !tdc_en && !cal_en && div_rst && !dco_start_req,
                    "everything off in STANDBY");
        fine_held = fine;
        integrator_held = dut.filter.integrator;
        tdc_q = 8'b0000_0011;
        repeat (50) @(posedge ref_clk);
        #2;
        expect_value(fine, fine_held, "fine held in STANDBY");
        expect_value(band, band_held, "band held in STANDBY");
        expect_value(dut.kp, kp_held, "kp held in STANDBY");
        expect_value(dut.filter.integrator, integrator_held, "integrator held in STANDBY");
        expect_true(!out_en && !lock, "no output in STANDBY");

        // REFRESH OF THE HELD GATES
        // One refresh of 160 cycles at the end of each period of 65536, the DCO stopped
        refresh_rise = -1;
        refresh_cycles = 0;
        refresh_wrong = 0;
        for (int cycle = 0; cycle < 65536; cycle++) begin
            @(posedge ref_clk);
            #2;
            if (dco_en || bias_en) begin
                if (refresh_rise < 0)
                    refresh_rise = cycle;
                refresh_cycles++;
                if (!(dco_en && bias_en) || tdc_en || cal_en || !div_rst || dco_start_req || out_en)
                    refresh_wrong++;
            end
        end
        expect_value(refresh_cycles, 160, "refresh length");
        // the loop starts 55 cycles into STANDBY
        expect_value(refresh_rise, 65536 - 160 - 55, "refresh at the end of the period");
        expect_value(refresh_wrong, 0, "only the bias and the DAC on in a refresh");
        expect_value(fine, fine_held, "fine held through a refresh");
        expect_value(dut.filter.integrator, integrator_held, "integrator held through a refresh");

        // WAKE

        tdc_q = CODE_ZERO;
        clear_visits();
        bus_write(4'h0, 16'h0001);
        wait_state(WAKE, 5, "WAKE");
        expect_true(bias_en && dco_en && tdc_en && div_rst && !dco_start_req, "bias on in WAKE");
        wait_state(START, 100, "START after WAKE");
        expect_value(state_entry[START] - state_entry[WAKE], 32, "WAKE length at BIAS_WAIT 32");
        wait_state(TRACK, 10, "TRACK after WAKE");
        expect_value(fine, fine_held, "TRACK resumes from the held fine code");
        expect_true(dut.acquire, "acquisition gear after WAKE");
        expect_value(visits[SEARCH] + visits[GAIN] + visits[KP], 0, "no search on WAKE");
        // eight in-range codes end the acquisition gear, and 32 near zero after it give lock
        repeat (48) @(posedge ref_clk);
        #2;
        expect_true(lock && out_en, "lock and out_en after WAKE");

        // RETURN TO SEARCH

        clear_visits();
        tdc_q = CODE_HIGH;
        out_fall = -1;
        stop_edge = -1;
        for (int cycle = 0; cycle < 520; cycle++) begin
            @(posedge ref_clk);
            #2;
            if (out_fall < 0 && !out_en)
                out_fall = cycle;
            if (out_fall >= 0 && stop_edge < 0 && div_rst)
                stop_edge = cycle;
        end
        expect_value(dut.state, SEARCH, "SEARCH after a loss not recovered");
        expect_true(out_fall > 500 && out_fall < 510, $sformatf("out_en held until the time-out (%0d)", out_fall));
        expect_value(stop_edge - out_fall, 1, "DCO stops one cycle after out_en falls");
        tdc_q = CODE_ZERO;

        // BAND MOVED ONCE

        // Band 4 needs about fine 200 and band 5 about 1531, so band 5 is kept. The short
        // counts resolve about 200 codes here, and band 4 at fine 256 already reaches
        // the target count.
        dco_top = 1.62903e9;
        fine_span = 0.16;
        restart(16'h0001);
        wait_state(BIAS, 10, "BIAS of the band move");
        wait_state(START, 2000, "START after a band move");
        @(posedge ref_clk);
        #2;
        expect_value(state_entry[START] - state_entry[BIAS], BAND_MOVE_CYCLES,
                     "cycles from BIAS to START with a band move");
        $display("tb_ctrl: BIAS %0d, SEARCH %0d, GAIN %0d, KP %0d cycles with a band move",
                 state_entry[SEARCH] - state_entry[BIAS], state_entry[GAIN] - state_entry[SEARCH],
                 state_entry[KP] - state_entry[GAIN], state_entry[START] - state_entry[KP]);
        expect_value(windows.size(), 10, "four search windows, two short pairs and a long pair");
        if (windows.size() == 10) begin
            expect_value(windows[4], 4, "first gain band");
            expect_value(windows[6], 5, "second gain band, one slower");
            expect_value(windows[8], 5, "long counts on the band kept");
            expect_value(window_cycles[6], 64, "short window on the second band");
            expect_value(window_cycles[8], 256, "long window on the band kept");
        end
        wait_state(TRACK, 100, "TRACK after a band move");
        expect_value(band, 5, "band nearer mid-scale kept");

        // Here band 4 needs about fine 256 and band 5 lies past its top, so band 4 is kept.
        dco_top = 1.5862e9;
        fine_span = 0.12;
        restart(16'h0001);
        wait_state(KP, 2000, "KP with the first band nearer");
        expect_value(windows.size(), 10, "second band measured");
        if (windows.size() == 10) begin
            expect_value(windows[6], 5, "second gain band");
            expect_value(windows[8], 4, "long counts back on the first band");
        end
        wait_state(TRACK, 100, "TRACK on the first band");
        expect_value(band, 4, "first band kept");
        bus_read(4'h8, data);
        low_read = data;
        bus_read(4'h9, data);
        high_read = data;
        expect_true(near(low_read, count_of(4, 256, 10), 1.0), "GAIN_LOW of the band kept");
        expect_true(near(high_read, count_of(4, 1792, 10), 1.0), "GAIN_HIGH of the band kept");
        expect_value(dut.preset, preset_of(low_read, high_read), "preset of the band kept");
        dco_top = 1.6173e9;
        fine_span = 0.3;

        // BAND OVERRIDE

        // GAIN counts the written band once, with the long windows only.
        bus_write(4'h2, 16'd4);
        restart(16'h0005);
        wait_state(KP, 2000, "KP under band override");
        expect_value(windows.size(), 2, "long gain counts only under band override");
        if (windows.size() == 2) begin
            expect_value(windows[0], 4, "written band counted");
            expect_value(window_cycles[0], 256, "long window under band override");
            expect_value(window_cycles[1], 256, "second long window under band override");
        end
        wait_state(TRACK, 100, "TRACK under band override");
        expect_value(band, 4, "written band kept");

        // WINDOW CUT SHORT

        // The search is stopped halfway through its first window and started again at
        // once with a one-cycle BIAS, while the counter still waits for its time-out. The
        // DCO is raised four bands, so that the first trial band must be kept.
        dco_top = 1.6173e9 / 0.6561;
        bus_write(4'hB, 16'd1);
        restart(16'h0001);
        wait (dut.div_window === 1'b1);
        repeat (16) @(posedge ref_clk);
        bus_write(4'h0, 16'h0000);
        clear_visits();
        bus_write(4'h0, 16'h0001);
        wait_state(GAIN, 400, "GAIN after a cut window");
        expect_value(windows.size(), 4, "four full windows after a cut one");
        expect_value(band, 8, "band found after a cut window");
        wait_state(START, 1000, "START after a cut window");
        bus_read(4'h7, data);
        expect_true(near(data, 135.0, 1.0), $sformatf("ring count %0d after a cut window", data));
        bus_read(4'h8, data);
        expect_true(near(data, count_of(8, 256, 10), 1.0), $sformatf("low count %0d after a cut window", data));
        bus_write(4'hB, 16'd32);
        dco_top = 1.6173e9;

        // DEAD RING

        ring_alive = 1'b0;
        restart(16'h0001);
        wait_state(HALT, 2000, "HALT on a dead ring");
        expect_true(err_cal && !err_search, "err_cal on a dead ring");
        expect_register(4'h7, 0, "dead ring counts 0");
        expect_value(visits[START] + visits[TRACK], 0, "no TRACK with err_cal");
        expect_true(!bias_en && !dco_en && !cal_en && !out_en && div_rst, "everything off in HALT");
        ring_alive = 1'b1;

        // RING TOO FAST

        ring_hz = 300.0 / 256.0 * 32.0 * 100e6;
        restart(16'h0001);
        wait_state(HALT, 2000, "HALT on a fast ring");
        expect_true(err_cal, "err_cal above the window");
        ring_hz = 135.0 / 256.0 * 32.0 * 100e6;

        // REFERENCE ABOVE THE TOP

        dco_top = 0.6e9;
        restart(16'h0001);
        wait_state(HALT, 2000, "HALT above the top band");
        expect_true(err_search && !err_cal, "err_search above the top band");
        expect_value(band, 0, "search ends in band 0");
        expect_value(visits[START] + visits[TRACK], 0, "no TRACK with err_search");

        // REFERENCE BELOW THE BOTTOM

        dco_top = 6e9;
        restart(16'h0001);
        wait_state(HALT, 2000, "HALT below the bottom band");
        expect_true(err_search, "err_search below the bottom band");
        expect_value(band, 15, "search ends in band 15");
        dco_top = 1.6173e9;

        // ERRORS CLEARED BY A NEW START

        restart(16'h0001);
        repeat (5) @(posedge ref_clk);
        #2;
        expect_true(!err_search && !err_cal, "errors cleared on a new start");
        wait_state(TRACK, 2000, "TRACK again after the errors");

        // DISABLE

        bus_write(4'h0, 16'h0000);
        repeat (3) @(posedge ref_clk);
        #2;
        expect_value(dut.state, IDLE, "IDLE when disabled");
        expect_true(!bias_en && !dco_en && !tdc_en && !out_en && div_rst, "everything off in IDLE");

        $display("tb_ctrl: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
