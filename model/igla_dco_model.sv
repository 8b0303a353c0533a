// Ring DCO: frequency from the band and fine code by the corner's measured table.
`timescale 1fs/1fs

module igla_dco_model (
    input  logic        bias_ok,
    input  logic        dco_en,
    input  logic        dco_start,
    input  logic [3:0]  band,
    input  logic [5:0]  fine_line,      // DAC lines from the logic
    input  logic [5:0]  fine_line_b,
    input  logic [31:1] seg,
    input  logic [31:1] seg_b,
    output logic        dco_clk
);

    localparam int BANDS       = 16;
    localparam int MAX_POINTS  = 64;
    localparam int MAX_PERIODS = 32;
    localparam int MAX_DRIFT   = 64;
    localparam int MAX_CHANGES = 8;
    localparam int MAX_GLITCHES = 32;
    localparam int MAX_WAKE    = 64;
    localparam int GLITCH_PERIODS = 4;  // periods that share a change's glitch

    // MEASURED TABLE
    int  points [BANDS];
    real point_code [BANDS][MAX_POINTS];
    real point_hz [BANDS][MAX_POINTS];

    // CARRIES, TEMPERATURE, START
    real carry_tracking_low  = 1.0;
    real carry_tracking_high = 1.0;
    real carry_other_low     = 1.0;
    real carry_other_high    = 1.0;
    real temp_coeff_ppm      = 0.0;     // per degree C
    real temp_nominal        = 27.0;
    real temperature         = 27.0;    // a case ramps it
    real drift               = 0.0;     // relative, set by a case
    real start_delay_s       = 0.0;
    real extra_start_delay_s = 0.0;     // a case moves the start offset
    int  start_count         = 0;
    real start_period_s [MAX_PERIODS];

    // TRANSIENTS
    real drift_cycle_s       = 10e-9;
    int  drift_count         = 0;
    real start_drift [MAX_DRIFT];       // relative, one a reference cycle after the start
    int  response_count      = 0;
    real step_response [MAX_PERIODS];   // share of a code step reached, one a DCO period
    int  glitch_count        = 0;
    int  glitch_from [MAX_GLITCHES];
    int  glitch_to [MAX_GLITCHES];
    real glitch_s [MAX_GLITCHES];       // phase gained beyond the step response
    int  wake_count          = 0;
    real wake_drift [MAX_WAKE];         // relative, one a reference cycle after a wake's start

    initial begin
        dco_clk = 1'b0;
        for (int b = 0; b < BANDS; b++)
            points[b] = 0;
    end

    task automatic add_point(input int b, input real code, input real hz);
        int at;
        assert (b >= 0 && b < BANDS && points[b] < MAX_POINTS && hz > 0.0)
        else $fatal(1, "dco model: bad table point band %0d code %0g hz %0g", b, code, hz);

        // keep each band sorted by code
        at = points[b];
        while (at > 0 && point_code[b][at-1] > code) begin
            point_code[b][at] = point_code[b][at-1];
            point_hz[b][at]   = point_hz[b][at-1];
            at--;
        end
        assert (at == 0 || point_code[b][at-1] != code)
        else $fatal(1, "dco model: band %0d code %0g given twice", b, code);
        point_code[b][at] = code;
        point_hz[b][at]   = hz;
        points[b]++;
    endtask

    task automatic add_start_period(input real period);
        assert (start_count < MAX_PERIODS && period > 0.0)
        else $fatal(1, "dco model: bad start period %0g", period);
        start_period_s[start_count] = period;
        start_count++;
    endtask

    task automatic add_start_drift(input real value);
        assert (drift_count < MAX_DRIFT)
        else $fatal(1, "dco model: more than %0d start drift values", MAX_DRIFT);
        start_drift[drift_count] = value;
        drift_count++;
    endtask

    task automatic add_wake_drift(input real value);
        assert (wake_count < MAX_WAKE)
        else $fatal(1, "dco model: more than %0d wake drift values", MAX_WAKE);
        wake_drift[wake_count] = value;
        wake_count++;
    endtask

    task automatic add_step_response(input real value);
        assert (response_count < MAX_PERIODS)
        else $fatal(1, "dco model: more than %0d step response values", MAX_PERIODS);
        step_response[response_count] = value;
        response_count++;
    endtask

    task automatic add_change_glitch(input int from_code, input int to_code, input real value);
        assert (glitch_count < MAX_GLITCHES && from_code != to_code)
        else $fatal(1, "dco model: bad code change glitch %0d to %0d", from_code, to_code);
        glitch_from[glitch_count] = from_code;
        glitch_to[glitch_count]   = to_code;
        glitch_s[glitch_count]    = value;
        glitch_count++;
    endtask

    // CODE FROM THE DAC LINES

    logic [10:0] fine;

    function automatic logic [10:0] code_of_lines();
        logic [10:0] code;
        if ($isunknown(fine_line) || $isunknown(seg))
            return 'x;
        code = 11'(fine_line);
        for (int k = 1; k < 32; k++)
            code += seg[k] ? 11'd64 : 11'd0;
        return code;
    endfunction

    function automatic bit lines_valid();
        if (fine_line_b !== ~fine_line || seg_b !== ~seg)
            return 0;
        for (int k = 2; k < 32; k++)
            if (seg[k] && !seg[k - 1])
                return 0;
        return 1;
    endfunction

    // CARRY ERRORS
    // Each carry at a multiple of 8 steps by its measured worst value, and the seven
    // codes above it share the rest of the eight LSBs, so the mean gain stays the
    // table's. Low and high worst values alternate from carry to carry, so that a
    // loop near any code meets both.
    function automatic real carry_step(input int code);
        int k;
        if (code <= 0 || code % 8 != 0)
            return 1.0;
        k = code / 16;
        if (code % 16 == 8)
            return (k % 2 == 0) ? carry_tracking_low : carry_tracking_high;
        return (k % 2 == 0) ? carry_other_low : carry_other_high;
    endfunction

    function automatic real effective_code(input int code);
        int  base;
        real step;
        base = code - code % 8;
        step = carry_step(base);
        return code + (step - 1.0) * (1.0 - (code - base) / 7.0);
    endfunction

    // FREQUENCY
    function automatic real table_hz(input int b, input real code);
        int n;
        n = points[b];
        assert (n >= 2) else $fatal(1, "dco model: band %0d has %0d table points", b, n);
        for (int i = 1; i < n; i++)
            if (code <= point_code[b][i] || i == n - 1)
                return point_hz[b][i-1] + (point_hz[b][i] - point_hz[b][i-1])
                     * (code - point_code[b][i-1]) / (point_code[b][i] - point_code[b][i-1]);
        return 0.0;
    endfunction

    function automatic real frequency_at(input int b, input int code);
        return table_hz(b, effective_code(code))
             * (1.0 + temp_coeff_ppm * 1e-6 * (temperature - temp_nominal)) * (1.0 + drift);
    endfunction

    function automatic real frequency();
        return frequency_at(int'(band), int'(fine));
    endfunction

    // START DRIFT AND CODE STEPS
    // f = (f_code + sum_j (h[k_j] - 1) df_j) (1 + d(t)), where a code change j of df_j
    // is k_j periods old, h is the measured step response and d the measured drift
    // at time t after the start.
    real change_hz [MAX_CHANGES];
    int  change_age [MAX_CHANGES];
    real change_glitch_s [MAX_CHANGES];

    // CODE CHANGE GLITCH
    // A change takes the glitch measured for its kind and direction. A carry (the
    // segment lines move) is interpolated in code between the measured carries and held
    // beyond them. Any other change takes the measured change of its kind (tracking when
    // only fine[2:0] move, acquisition otherwise) whose highest changed line is nearest.
    function automatic int top_line(input int from_code, input int to_code);
        int rest, line;
        rest = from_code ^ to_code;
        line = 0;
        while (rest > 1) begin
            rest = rest >> 1;
            line++;
        end
        return line;
    endfunction

    function automatic int change_kind(input int from_code, input int to_code);
        if (from_code / 64 != to_code / 64)
            return 2;
        return (top_line(from_code, to_code) < 3) ? 0 : 1;
    endfunction

    function automatic real change_glitch(input int from_code, input int to_code);
        int  kind, below, above, nearest, gap, nearest_gap;
        real place, at, low_at, high_at;
        kind    = change_kind(from_code, to_code);
        place   = (from_code > to_code) ? from_code : to_code;
        below   = -1;
        above   = -1;
        nearest = -1;
        for (int g = 0; g < glitch_count; g++)
            if (change_kind(glitch_from[g], glitch_to[g]) == kind
                && (glitch_to[g] > glitch_from[g]) == (to_code > from_code)) begin
                at  = (glitch_from[g] > glitch_to[g]) ? glitch_from[g] : glitch_to[g];
                gap = top_line(glitch_from[g], glitch_to[g]) - top_line(from_code, to_code);
                gap = (gap < 0) ? -gap : gap;
                if (nearest < 0 || gap < nearest_gap) begin
                    nearest     = g;
                    nearest_gap = gap;
                end
                if (at <= place && (below < 0 || at > low_at)) begin
                    below  = g;
                    low_at = at;
                end
                if (at >= place && (above < 0 || at < high_at)) begin
                    above   = g;
                    high_at = at;
                end
            end
        if (nearest < 0)
            $fatal(1, "dco model: no glitch measured for a change like %0d to %0d", from_code, to_code);
        if (kind != 2)
            return glitch_s[nearest];
        if (below < 0)
            return glitch_s[above];
        if (above < 0 || high_at == low_at)
            return glitch_s[below];
        return glitch_s[below] + (glitch_s[above] - glitch_s[below]) * (place - low_at) / (high_at - low_at);
    endfunction

    // WAKE FROM HELD GATES
    // The DAC's gates keep their charge while dco_en is low, so the first start after a
    // standby that followed a run takes the measured wake error in place of the start
    // drift. The wake was measured after the longest standby, and its last value is held
    // beyond the measured cycles.
    bit ran    = 1'b0;      // the ring ran since dco_en last rose
    bit held   = 1'b0;      // the gates were left charged by a run
    bit waking = 1'b0;      // the ring runs on held gates

    always @(negedge dco_en) begin
        held = held || ran;
        ran  = 1'b0;
    end

    function automatic real drift_at(input real since_start_s);
        int index;
        index = $rtoi(since_start_s / drift_cycle_s);
        if (waking)
            return wake_drift[index < wake_count ? index : wake_count - 1];
        if (drift_count == 0)
            return 0.0;
        return start_drift[index < drift_count ? index : drift_count - 1];
    endfunction

    function automatic real step_lag_hz();
        real lag;
        lag = 0.0;
        for (int j = 0; j < MAX_CHANGES; j++)
            if (change_age[j] < response_count)
                lag = lag + (step_response[change_age[j]] - 1.0) * change_hz[j];
        return lag;
    endfunction

    function automatic real glitch_share_s();
        real share;
        share = 0.0;
        for (int j = 0; j < MAX_CHANGES; j++)
            if (change_age[j] >= 0 && change_age[j] < GLITCH_PERIODS)
                share = share + change_glitch_s[j] / GLITCH_PERIODS;
        return share;
    endfunction

    function automatic real period_at(input int count, input real since_start_s, input real lag_hz);
        real period;
        period = 1.0 / ((frequency() + lag_hz) * (1.0 + drift_at(since_start_s)));
        if (count < start_count)
            period = period * start_period_s[count] / start_period_s[start_count-1];
        return period;
    endfunction

    // Time from dco_start to rising edge number count at the present code, with no code step in flight
    function automatic real edge_time(input int count);
        real span;
        span = start_delay_s + extra_start_delay_s;
        for (int i = 0; i < count - 1; i++)
            span = span + period_at(i, span, 0.0);
        return span;
    endfunction

    // EDGES
    // The ring is held with dco_clk low until dco_en, dco_start and the bias are all
    // up. It then rises after the start delay, runs the measured slow-start periods
    // scaled to the present code, and follows the drift and code steps above.
    logic running;
    real  next_edge;
    real  start_time;
    int   cycle;
    real  period;

    assign running = bias_ok && dco_en && dco_start;

    // The lines of one clock edge arrive as separate events, so the code is formed 1 fs
    // after they move, and no mixture of old and new lines reaches the frequency or the
    // line check. Unknown lines are flagged only while the ring runs. Icarus finds a
    // concatenation unknown even when every bit is known, so each vector is tested alone.
    always @(fine_line or fine_line_b or seg or seg_b) begin
        #1;
        if ($isunknown(fine_line) || $isunknown(fine_line_b) || $isunknown(seg) || $isunknown(seg_b)
            ? running === 1'b1 : !lines_valid())
            $display("FAIL dco: DAC lines %b %b with complements %b %b at %0t fs",
                     seg, fine_line, seg_b, fine_line_b, $realtime);
        fine = code_of_lines();
    end

    // A code change starts its response on the next rising edge
    int last_band = 0;
    int last_fine = 0;

    always @(band or fine)
        if (running === 1'b1 && !$isunknown(band) && !$isunknown(fine)) begin
            int oldest;
            oldest = 0;
            for (int j = 1; j < MAX_CHANGES; j++)
                if (change_age[j] > change_age[oldest])
                    oldest = j;
            change_hz[oldest]  = frequency() - frequency_at(last_band, last_fine);
            change_age[oldest] = -1;
            change_glitch_s[oldest] = (int'(band) == last_band && int'(fine) != last_fine)
                                    ? change_glitch(last_fine, int'(fine)) : 0.0;
            last_band = int'(band);
            last_fine = int'(fine);
        end

    always begin
        dco_clk = 1'b0;
        wait (running === 1'b1);
        assert (!$isunknown(band) && !$isunknown(fine))
        else $display("FAIL dco: band %b fine %b at the start, %0t fs", band, fine, $realtime);
        assert (start_delay_s + extra_start_delay_s >= 0.0)
        else $display("FAIL dco: negative start delay %0g s", start_delay_s + extra_start_delay_s);
        for (int j = 0; j < MAX_CHANGES; j++)
            change_age[j] = MAX_PERIODS;
        waking = held && wake_count > 0;
        held   = 1'b0;
        ran    = 1'b1;
        last_band = int'(band);
        last_fine = int'(fine);
        start_time = $realtime;
        next_edge = $realtime + (start_delay_s + extra_start_delay_s) * 1e15;
        cycle = 0;
        while (running === 1'b1) begin
            #(next_edge - $realtime);
            if (running !== 1'b1)
                break;
            dco_clk = 1'b1;

            for (int j = 0; j < MAX_CHANGES; j++)
                if (change_age[j] < MAX_PERIODS)
                    change_age[j]++;
            // a glitch that gains phase shortens the periods that share it
            period = period_at(cycle, ($realtime - start_time) * 1e-15, step_lag_hz()) - glitch_share_s();
            assert (period > 0.0)
            else $fatal(1, "dco model: a code change glitch leaves a period of %0g s", period);
            cycle++;

            next_edge = next_edge + 0.5 * period * 1e15;
            #(next_edge - $realtime);
            dco_clk = 1'b0;
            if (running !== 1'b1)
                break;
            next_edge = next_edge + 0.5 * period * 1e15;
        end
    end

    always @(band or fine)
        if (running === 1'b1)
            assert (!$isunknown(band) && !$isunknown(fine))
            else $display("FAIL dco: band %b fine %b at %0t fs", band, fine, $realtime);

endmodule
