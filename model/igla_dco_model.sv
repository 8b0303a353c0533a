// Ring DCO: frequency from the band and fine code by the corner's measured table.
`timescale 1fs/1fs

module igla_dco_model (
    input  logic        bias_ok,
    input  logic        dco_en,
    input  logic        dco_start,
    input  logic [3:0]  band,
    input  logic [10:0] fine,
    output logic        dco_clk
);

    localparam int BANDS       = 16;
    localparam int MAX_POINTS  = 64;
    localparam int MAX_PERIODS = 32;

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

    // Time from dco_start to rising edge number count at the present code
    function automatic real edge_time(input int count);
        real span, period;
        span = start_delay_s + extra_start_delay_s;
        for (int i = 0; i < count - 1; i++) begin
            period = 1.0 / frequency();
            if (i < start_count)
                period = period * start_period_s[i] / start_period_s[start_count-1];
            span = span + period;
        end
        return span;
    endfunction

    // EDGES
    // The ring is held with dco_clk low until dco_en, dco_start and the bias are all
    // up. It then rises after the start delay, runs the measured slow-start periods
    // scaled to the present code, and settles to the table.
    logic running;
    real  next_edge;
    int   cycle;
    real  period;

    assign running = bias_ok && dco_en && dco_start;

    always begin
        dco_clk = 1'b0;
        wait (running === 1'b1);
        assert (!$isunknown(band) && !$isunknown(fine))
        else $display("FAIL dco: band %b fine %b at the start, %0t fs", band, fine, $realtime);
        assert (start_delay_s + extra_start_delay_s >= 0.0)
        else $display("FAIL dco: negative start delay %0g s", start_delay_s + extra_start_delay_s);
        next_edge = $realtime + (start_delay_s + extra_start_delay_s) * 1e15;
        cycle = 0;
        while (running === 1'b1) begin
            #(next_edge - $realtime);
            if (running !== 1'b1)
                break;
            dco_clk = 1'b1;

            period = 1.0 / frequency();
            if (cycle < start_count)
                period = period * start_period_s[cycle] / start_period_s[start_count-1];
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
