// Directed test of DIV_N writes while enabled, in every state and under the calibration override.
`timescale 1ns/1ps

module tb_ratio;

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

    localparam logic [7:0] CODE_ZERO = 8'b0000_1111;

    `include "igla_ctrl_harness.svh"

    // BEHAVIOURAL DCO, DIVIDER AND RING

    // As in tb_ctrl: band 0 is the fastest, and N = 10 and N = 8 both lock.
    `include "igla_ctrl_blocks.svh"

    function automatic int count_of(input int band_code, input int fine_code, input int ratio);
        return int'(256.0 * dco_hz(band_code, fine_code) / (ratio * 100e6));
    endfunction

    // MONITORS

    int  visits[16];
    logic [3:0] last_state = '0;
    int  written_state = -1;       // state on the edge that took the last ratio
    bit  lock_in_window = 1'b0;    // lock seen since the last clear

    always @(posedge ref_clk) begin
        if (dut.ratio_write)
            written_state = dut.state;
        #2;
        if (dut.state != last_state) begin
            visits[dut.state]++;
            last_state = dut.state;
        end
        if (lock)
            lock_in_window = 1'b1;
    end

    task automatic clear_visits();
        for (int index = 0; index < 16; index++)
            visits[index] = 0;
        lock_in_window = 1'b0;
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

    task automatic wait_lock(input int limit, input string what);
        int cycles;

        cycles = 0;
        while (!(lock && out_en) && cycles < limit) begin
            @(posedge ref_clk);
            #2;
            cycles++;
        end
        expect_true(lock && out_en, what);
    endtask

    task automatic restart(input logic [15:0] control);
        bus_write(4'h0, 16'h0000);
        repeat (3) @(posedge ref_clk);
        clear_visits();
        bus_write(4'h0, control);
    endtask

    // DIV_N takes the value on the rising edge that ends the access cycle, and the
    // sequencer acts on the next edge.
    task automatic write_ratio(input int ratio, input int state_wanted, input string what);
        written_state = -1;
        bus_write(4'h1, 16'(ratio));
        @(posedge ref_clk);
        #1;
        expect_value(written_state, state_wanted, {what, ": state that took the write"});
    endtask

    // The lock search from a cold start ends in TRACK with lock at the given ratio.
    task automatic expect_relock(input int ratio, input string what);
        wait_lock(3000, {what, ": lock again"});
        expect_value(dut.state, TRACK, {what, ": TRACK"});
        expect_value(div_n, ratio, {what, ": div_n"});
        expect_register(4'h1, ratio, {what, ": DIV_N"});
    endtask

    logic [15:0] data;
    int   out_fall;
    int   stop_edge;
    int   lock_fall;
    int   band_kept;
    int   low_written;
    int   high_written;

    initial begin
        rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #2;
        rst_n = 1'b1;
        bus_write(4'h0, 16'h0000);

        // IDLE

        // Disabled, the write only changes the register, and the next start uses it.
        wait_state(IDLE, 10, "IDLE");
        write_ratio(8, -1, "IDLE");
        repeat (3) @(posedge ref_clk);
        #2;
        expect_value(dut.state, IDLE, "IDLE: state kept");
        expect_value(div_n, 10, "IDLE: div_n output unchanged");
        expect_register(4'h1, 8, "IDLE: DIV_N");
        clear_visits();
        bus_write(4'h0, 16'h0001);
        wait_state(SEARCH, 300, "IDLE: SEARCH after enable");
        @(posedge ref_clk);
        #2;
        expect_value(div_n, 8, "IDLE: new ratio at SEARCH");
        expect_relock(8, "IDLE");

        // TRACK IN LOCK

        // lock and out_en drop on the edge after the write, the DCO stops one cycle
        // later, and SEARCH starts at once with the new ratio. No loss of lock is
        // recorded.
        repeat (10) @(posedge ref_clk);
        clear_visits();
        write_ratio(10, TRACK, "TRACK");
        expect_true(!lock && !out_en, "TRACK: lock and out_en dropped after the write");
        expect_true(dco_start_req && !div_rst, "TRACK: DCO still running as out_en falls");
        @(posedge ref_clk);
        #1;
        expect_true(!dco_start_req && div_rst, "TRACK: DCO stopped one cycle later");
        expect_value(dut.state, SEARCH, "TRACK: SEARCH one cycle later");
        expect_value(div_n, 10, "TRACK: new ratio at SEARCH");
        expect_true(!lock_lost, "TRACK: no loss of lock recorded");
        expect_relock(10, "TRACK");
        expect_value(visits[SEARCH], 1, "TRACK: one search");
        expect_true(!lock_lost, "TRACK: no loss of lock after the relock");

        // TRACK BEFORE LOCK

        restart(16'h0001);
        tdc_q = 8'b1111_1111;
        wait_state(TRACK, 3000, "TRACK before lock");
        repeat (5) @(posedge ref_clk);
        clear_visits();
        write_ratio(8, TRACK, "TRACK before lock");
        #1;
        expect_value(dut.state, SEARCH, "TRACK before lock: SEARCH at once");
        tdc_q = CODE_ZERO;
        expect_relock(8, "TRACK before lock");

        // REFUSED VALUE

        // A ratio outside 6 to 10 sets err_ratio and nothing else.
        repeat (5) @(posedge ref_clk);
        clear_visits();
        write_ratio(11, -1, "refused ratio");
        repeat (5) @(posedge ref_clk);
        #2;
        expect_true(lock && out_en, "refused ratio: lock kept");
        expect_value(dut.state, TRACK, "refused ratio: TRACK kept");
        expect_value(div_n, 8, "refused ratio: div_n kept");
        expect_register(4'h1, 8, "refused ratio: DIV_N kept");
        expect_register(4'h4, 16'h0116, "refused ratio: STATUS with err_ratio and lock");
        bus_write(4'h4, 16'h0100);

        // BIAS

        // The bias wait runs to its end, then SEARCH with the new ratio.
        restart(16'h0001);
        wait_state(BIAS, 10, "BIAS");
        write_ratio(10, BIAS, "BIAS");
        wait_state(SEARCH, 300, "BIAS: SEARCH after the wait");
        @(posedge ref_clk);
        #2;
        expect_value(div_n, 10, "BIAS: new ratio at SEARCH");
        expect_relock(10, "BIAS");

        // SEARCH, GAIN AND KP

        // Each restarts the search at once with the new ratio.
        restart(16'h0001);
        wait_state(SEARCH, 300, "SEARCH");
        repeat (60) @(posedge ref_clk);
        write_ratio(8, SEARCH, "SEARCH");
        #1;
        expect_value(div_n, 8, "SEARCH: new ratio at once");
        expect_value(band, 8, "SEARCH: search started again");
        expect_relock(8, "SEARCH");
        expect_value(visits[SEARCH], 1, "SEARCH: no other state before the restart");

        restart(16'h0001);
        wait_state(GAIN, 500, "GAIN");
        repeat (100) @(posedge ref_clk);
        clear_visits();
        write_ratio(10, GAIN, "GAIN");
        #1;
        expect_value(dut.state, SEARCH, "GAIN: SEARCH at once");
        expect_value(div_n, 10, "GAIN: new ratio at once");
        expect_relock(10, "GAIN");

        restart(16'h0001);
        wait_state(KP, 2000, "KP");
        clear_visits();
        write_ratio(8, KP, "KP");
        #1;
        expect_value(dut.state, SEARCH, "KP: SEARCH at once");
        expect_value(div_n, 8, "KP: new ratio at once");
        expect_relock(8, "KP");
        expect_value(visits[START], 1, "KP: one START, after the new search");

        // START

        // The write is started in KP so that it lands inside the four cycles of START.
        restart(16'h0001);
        wait_state(KP, 2000, "KP before START");
        while (dut.sequencer.phase != 5'd16 || !dut.sequencer.multiply_done) begin
            @(posedge ref_clk);
            #2;
        end
        clear_visits();
        write_ratio(10, START, "START");
        #1;
        expect_value(dut.state, SEARCH, "START: SEARCH at once");
        expect_value(visits[TRACK], 0, "START: no TRACK with the old ratio");
        expect_relock(10, "START");

        // STANDBY

        // The held codes belong to the old ratio, so the wake runs WAKE and SEARCH.
        repeat (10) @(posedge ref_clk);
        bus_write(4'h0, 16'h0003);
        wait_state(STANDBY, 10, "STANDBY");
        clear_visits();
        write_ratio(8, STANDBY, "STANDBY");
        repeat (20) @(posedge ref_clk);
        #2;
        expect_value(dut.state, STANDBY, "STANDBY: state kept");
        expect_true(!bias_en && !dco_en && !lock && !out_en, "STANDBY: everything off");
        bus_write(4'h0, 16'h0001);
        wait_state(WAKE, 10, "STANDBY: WAKE");
        wait_state(SEARCH, 300, "STANDBY: SEARCH after WAKE");
        expect_value(visits[START], 0, "STANDBY: no resume");
        @(posedge ref_clk);
        #2;
        expect_value(div_n, 8, "STANDBY: new ratio at SEARCH");
        expect_relock(8, "STANDBY");

        // WAKE

        repeat (10) @(posedge ref_clk);
        bus_write(4'h0, 16'h0003);
        wait_state(STANDBY, 10, "STANDBY before WAKE");
        bus_write(4'h0, 16'h0001);
        wait_state(WAKE, 10, "WAKE");
        clear_visits();
        write_ratio(10, WAKE, "WAKE");
        wait_state(SEARCH, 300, "WAKE: SEARCH after the wait");
        expect_value(visits[START], 0, "WAKE: no resume");
        @(posedge ref_clk);
        #2;
        expect_value(div_n, 10, "WAKE: new ratio at SEARCH");
        expect_relock(10, "WAKE");

        // HALT

        // HALT is left only by clearing enable, and the next start uses the new ratio.
        ring_alive = 1'b0;
        restart(16'h0001);
        wait_state(HALT, 2000, "HALT");
        expect_true(err_cal, "HALT: err_cal on a dead ring");
        ring_alive = 1'b1;
        write_ratio(8, HALT, "HALT");
        repeat (20) @(posedge ref_clk);
        #2;
        expect_value(dut.state, HALT, "HALT: state kept");
        expect_true(err_cal && !err_search, "HALT: error bits kept");
        restart(16'h0001);
        wait_state(SEARCH, 300, "HALT: SEARCH after a new start");
        expect_true(!err_cal, "HALT: err_cal cleared by the new start");
        @(posedge ref_clk);
        #2;
        expect_value(div_n, 8, "HALT: new ratio at SEARCH");
        expect_relock(8, "HALT");

        // CALIBRATION OVERRIDE

        // Counts and band are written for N = 8, then the ratio changes to 10. err_cal
        // rises and the sequencer waits in KP, out of TRACK, until both counts have been
        // written again, and then goes on by itself.
        band_kept = band;
        bus_write(4'h0, 16'h0000);
        bus_write(4'h2, 16'(band_kept));
        bus_write(4'h7, 16'd135);
        bus_write(4'h8, 16'(count_of(band_kept, 256, 8)));
        bus_write(4'h9, 16'(count_of(band_kept, 1792, 8)));
        clear_visits();
        bus_write(4'h0, 16'h0015);
        expect_relock(8, "override at N = 8");
        expect_true(!err_cal, "override: no err_cal with counts of the ratio in use");

        clear_visits();
        write_ratio(10, TRACK, "override");
        expect_true(!lock && !out_en, "override: lock and out_en dropped after the write");
        expect_true(err_cal, "override: err_cal after the write");
        wait_state(KP, 10, "override: KP");
        repeat (300) @(posedge ref_clk);
        #2;
        expect_value(dut.state, KP, "override: waiting in KP");
        expect_value(visits[TRACK] + visits[START] + visits[HALT], 0, "override: no TRACK and no HALT while waiting");
        expect_true(err_cal && !err_search, "override: err_cal while waiting");
        expect_register(4'h4, 16'h0084, "override: STATUS while waiting");

        // a count written before the ratio does not count, nor does one count alone
        bus_write(4'h2, 16'd4);
        low_written = count_of(4, 256, 10);
        high_written = count_of(4, 1792, 10);
        bus_write(4'h8, 16'(low_written));
        repeat (50) @(posedge ref_clk);
        #2;
        expect_true(err_cal && dut.state == KP, "override: still waiting with GAIN_LOW written");

        // disabling and enabling again keeps the error
        bus_write(4'h0, 16'h0010);
        repeat (3) @(posedge ref_clk);
        #2;
        expect_true(err_cal && dut.state == IDLE, "override: err_cal kept in IDLE");
        clear_visits();
        bus_write(4'h0, 16'h0015);
        wait_state(KP, 300, "override: KP after a new start");
        repeat (100) @(posedge ref_clk);
        #2;
        expect_value(dut.state, KP, "override: still waiting after a new start");
        expect_value(visits[TRACK], 0, "override: no TRACK after a new start");

        bus_write(4'h9, 16'(high_written));
        #1;
        expect_true(!err_cal, "override: err_cal cleared once both counts are written");
        expect_relock(10, "override");
        expect_value(band, 4, "override: band from BAND_OVR");
        expect_register(4'h8, low_written, "override: GAIN_LOW in use");

        // a write of the same counts order again: GAIN_HIGH first, then GAIN_LOW
        write_ratio(8, TRACK, "override, second write");
        expect_true(err_cal, "override, second write: err_cal");
        bus_write(4'h2, 16'(band_kept));
        bus_write(4'h9, 16'(count_of(band_kept, 1792, 8)));
        #1;
        expect_true(err_cal, "override, second write: err_cal with GAIN_HIGH written");
        bus_write(4'h8, 16'(count_of(band_kept, 256, 8)));
        #1;
        expect_true(!err_cal, "override, second write: err_cal cleared");
        expect_relock(8, "override, second write");

        // clearing the override drops the error, and the counts stay stale
        write_ratio(10, TRACK, "override cleared");
        expect_true(err_cal, "override cleared: err_cal before");
        bus_write(4'h0, 16'h0001);
        #1;
        expect_true(!err_cal, "override cleared: no err_cal without the override");
        expect_relock(10, "override cleared");
        bus_write(4'h0, 16'h0015);
        #1;
        expect_true(err_cal, "override set again: stale counts flagged");

        $display("tb_ratio: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
