// Directed test of the TDC decode in TRACK: every tdc_q pattern in both gears, and late bits.
`timescale 1ns/1ps

module tb_patterns;

    localparam int TRACK = 6;

    localparam logic [7:0] CODE_ZERO = 8'b0000_1111;

    `include "igla_ctrl_harness.svh"

    // FEEDBACK CLOCK

    // One div_clk edge a reference period, 1.5 ns after the rising edge, so that no
    // window slips and every saturated code takes its own sign.
    always @(posedge ref_clk) begin
        if (dco_en && dco_start_req && !div_rst) begin
            #1.5;
            div_clk = 1'b1;
            #4;
            div_clk = 1'b0;
        end
    end

    // PATTERN SOURCE

    // The pattern of each reference edge is driven 1 ns after it. A late bit holds its
    // first level until 0.2 ns before the falling edge, is unknown until 0.2 ns after
    // it, and then takes its final level.
    // An entry is the first level, the last level and a late flag.
    typedef logic [16:0] entry_t;

    entry_t queue [$];
    entry_t history [2];            // entries of the last two edges, newest first

    function automatic logic [7:0] first_of(input entry_t entry);
        return entry[16:9];
    endfunction

    function automatic logic [7:0] last_of(input entry_t entry);
        return entry[8:1];
    endfunction

    function automatic logic late_of(input entry_t entry);
        return entry[0];
    endfunction

    function automatic entry_t steady(input logic [7:0] bits);
        return {bits, bits, 1'b0};
    endfunction

    function automatic entry_t late_bit(input logic [7:0] first, input logic [7:0] last);
        return {first, last, 1'b1};
    endfunction

    initial begin
        history[0] = steady(CODE_ZERO);
        history[1] = steady(CODE_ZERO);
    end

    always @(posedge ref_clk) begin
        entry_t now;

        #1;
        now = queue.size() > 0 ? queue.pop_front() : steady(CODE_ZERO);
        history[1] = history[0];
        history[0] = now;
        tdc_q = first_of(now);
        if (late_of(now)) begin
            #3.8;
            tdc_q = first_of(now) ^ ((first_of(now) ^ last_of(now)) & 8'bx);
            #0.4;
            tdc_q = last_of(now);
        end
    end

    function automatic logic [7:0] thermometer(input int code);
        return 8'((9'b1 << code) - 9'b1);
    endfunction

    // Icarus miscounts $countones of an expression, so the ones are counted here.
    function automatic int ones(input logic [7:0] bits);
        int count;

        count = 0;
        for (int tap = 0; tap < 8; tap++)
            count += int'(bits[tap] === 1'b1);
        return count;
    endfunction

    // FILTER MODEL

    // fine for a code from the integrator, kp and gear just before the update edge. A
    // saturated code takes its own sign, since no window slips.
    function automatic int model_fine(input int code, input logic [21:0] integrator,
                                      input int kp, input logic gear);
        int     error;
        int     shift;
        longint level;

        error = code == 0 ? -8 : code == 8 ? 8 : code - 4;
        shift = code == 0 || code == 8 ? dut.filter.ACQUIRE_SATURATED_P_SHIFT : dut.filter.ACQUIRE_P_SHIFT;
        level = longint'(integrator >> 5) - longint'(kp) * error * (gear ? 1 << shift : 1);
        if (level < 0)
            return 0;
        return (level >>> 6) > 2047 ? 2047 : int'(level >>> 6);
    endfunction

    // CHECKER

    bit done [2][256];              // pattern checked, by gear (1 is acquisition)
    int late_first = 0;             // late bits that settled to their first level
    int late_last = 0;
    int updates = 0;

    always begin
        logic [21:0] integrator;
        int          kp;
        logic        gear;
        logic        running;
        logic [8:0]  code_hot;
        entry_t      applied;
        logic [7:0]  first;
        logic [7:0]  last;
        logic        late;
        int          code;
        int          fine_want;
        string       what;

        @(negedge ref_clk);
        #4;
        integrator = dut.filter.integrator;
        kp         = dut.filter.kp_q;
        gear       = dut.acquire;
        running    = dut.update && !dut.load;
        code_hot   = dut.code_hot;
        applied    = history[1];
        @(posedge ref_clk);
        #1;

        if (running) begin
            updates++;
            first = first_of(applied);
            last  = last_of(applied);
            late  = late_of(applied);
            if (late)
                what = $sformatf("late bit from %b to %b", first, last);
            else
                what = $sformatf("pattern %b", first);
            if (gear)
                what = {what, " in acquisition"};
            else
                what = {what, " in tracking"};

            // exactly one code, the count of ones of the pattern of two edges before
            checks++;
            code = -1;
            if (!$isunknown(code_hot) && $countones(code_hot) == 1)
                for (int index = 0; index < 9; index++)
                    if (code_hot[index])
                        code = index;
            if (code < 0) begin
                failures++;
                $display("FAIL %s: code_hot %b is not one code", what, code_hot);
            end else if (!late && code != ones(first)) begin
                failures++;
                $display("FAIL %s: code %0d, expected %0d", what, code, ones(first));
            end else if (late && code != ones(first) && code != ones(last)) begin
                failures++;
                $display("FAIL %s: code %0d, expected %0d or %0d", what, code,
                         ones(first), ones(last));
            end else if (late) begin
                if (code == ones(first))
                    late_first++;
                else
                    late_last++;
            end

            // fine from that code
            checks++;
            if (code >= 0) begin
                fine_want = model_fine(code, integrator, kp, gear);
                if (fine !== 11'(fine_want)) begin
                    failures++;
                    $display("FAIL %s: fine %0d, expected %0d", what, fine, fine_want);
                end
            end else if (!$isunknown(fine)) begin
                checks--;
            end else begin
                failures++;
                $display("FAIL %s: fine %b", what, fine);
            end

            // Against every thermometer code t at a distance of d bits, fine lies among
            // the fine codes of t - d to t + d: one code's step from the nearest codes
            // of a late bit or a bubble.
            for (int therm = 0; therm < 9; therm++) begin
                int distance;
                int lowest;
                int highest;

                // a late bit is a miss wherever either level misses the code
                distance = ones(first ^ thermometer(therm)) + ones((first ^ last) & (first ~^ thermometer(therm)));
                lowest = 2047;
                highest = 0;
                for (int near = therm - distance; near <= therm + distance; near++) begin
                    if (near >= 0 && near <= 8) begin
                        fine_want = model_fine(near, integrator, kp, gear);
                        lowest = fine_want < lowest ? fine_want : lowest;
                        highest = fine_want > highest ? fine_want : highest;
                    end
                end
                checks++;
                if ($isunknown(fine) || fine < lowest || fine > highest) begin
                    failures++;
                    $display("FAIL %s: fine %0d outside %0d to %0d, the fine codes within %0d codes of thermometer code %0d",
                             what, fine, lowest, highest, distance, therm);
                end
            end

            if (!late)
                done[gear][first] = 1'b1;
        end
    end

    // SEQUENCE

    // Counts, band and ratio are written, and the calibration override takes the
    // sequencer from a one-cycle BIAS through KP into TRACK with kp 111 and fine 1024.
    task automatic enter_track();
        bus_write(4'h0, 16'h0010);
        bus_write(4'h0, 16'h0011);
        while (dut.state != TRACK) begin
            @(posedge ref_clk);
            #2;
        end
    endtask

    task automatic drain();
        while (queue.size() > 0)
            @(posedge ref_clk);
        repeat (4) @(posedge ref_clk);
        #2;
    endtask

    function automatic int missing(input int gear);
        int count;

        count = 0;
        for (int pattern = 0; pattern < 256; pattern++)
            if (!done[gear][pattern])
                count++;
        return count;
    endfunction

    int entries;
    int in_range;
    bit saturate_high;

    initial begin
        rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #2;
        rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);
        bus_write(4'h0, 16'h0000);
        bus_write(4'h7, 16'd135);
        bus_write(4'h8, 16'd224);
        bus_write(4'h9, 16'd288);
        bus_write(4'h2, 16'd5);
        bus_write(4'h1, 16'd10);
        bus_write(4'hB, 16'd1);

        // ACQUISITION GEAR

        // A saturated pattern after every 7 in-range ones keeps the gear for its 32
        // samples. Patterns that reached the filter after the gear ended go round again.
        entries = 0;
        saturate_high = 1'b0;
        while (missing(1) > 0 && entries < 40) begin
            enter_track();
            entries++;
            in_range = 0;
            for (int pattern = 0; pattern < 256 && queue.size() < 26; pattern++) begin
                if (!done[1][pattern]) begin
                    if (in_range == 6) begin
                        queue.push_back(steady(saturate_high ? 8'hFF : 8'h00));
                        saturate_high = !saturate_high;
                        in_range = 0;
                    end
                    queue.push_back(steady(8'(pattern)));
                    in_range = (pattern == 0 || pattern == 255) ? 0 : in_range + 1;
                end
            end
            drain();
            expect_value(dut.state, TRACK, $sformatf("TRACK held through acquisition entry %0d", entries));
        end
        expect_value(missing(1), 0, "patterns left untested in the acquisition gear");
        $display("tb_patterns: acquisition gear covered in %0d TRACK entries", entries);

        // TRACKING GEAR

        enter_track();
        repeat (10) queue.push_back(steady(CODE_ZERO));
        drain();
        expect_true(!dut.acquire, "tracking gear before the pattern sweep");
        for (int pattern = 0; pattern < 256; pattern++)
            queue.push_back(steady(8'(pattern)));
        drain();
        expect_value(dut.state, TRACK, "TRACK held through the tracking sweep");
        expect_value(missing(0), 0, "patterns left untested in the tracking gear");

        // LATE BITS

        // Each step of the thermometer code in both directions, six times, with the bit
        // that changes unknown at the capture.
        enter_track();
        repeat (10) queue.push_back(steady(CODE_ZERO));
        drain();
        for (int code = 0; code < 9; code++)
            for (int step = -1; step <= 1; step += 2)
                if (code + step >= 0 && code + step <= 8)
                    repeat (6)
                        queue.push_back(late_bit(thermometer(code), thermometer(code + step)));
        drain();
        expect_value(dut.state, TRACK, "TRACK held through the late bits");
        expect_value(late_first + late_last, 96, "late bits decoded");
        expect_true(late_first > 0 && late_last > 0,
                    $sformatf("late bits settled both ways (%0d first, %0d last)", late_first, late_last));
        $display("tb_patterns: %0d updates checked, late bits settled %0d times to the first level and %0d to the last",
                 updates, late_first, late_last);

        $display("tb_patterns: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
