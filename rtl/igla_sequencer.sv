// Start-up, band search, calibration, standby and relock sequence.
module igla_sequencer #(
    parameter int RING_STEPS     = 1379,  // ring period in TDC steps, 6 fractional bits (21.55)
    // The ring count is about 244 at a 15 ps step and 104 at 35 ps. The window reaches
    // 20 % past both ends, so every corner passes and a dead or misrouted ring does not.
    parameter int RING_COUNT_MIN = 87,
    parameter int RING_COUNT_MAX = 293,
    parameter int COLD_EXTRA     = 96,    // BIAS cycles beyond bias_wait for the DAC's gates to charge from zero
    // The DAC's held gates leak away in a long standby, so STANDBY with codes kept turns the
    // bias and the DAC on, the DCO stopped, for the last REFRESH_CYCLES of every REFRESH_PERIOD,
    // and the gates are recharged from their diodes. The period is the counter's wrap.
    parameter int REFRESH_PERIOD = 65536,
    parameter int REFRESH_CYCLES = 160
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        enable,
    input  logic        standby,
    input  logic        band_override,
    input  logic        fine_override,
    input  logic        cal_override,
    input  logic [3:0]  div_n_set,
    input  logic [3:0]  band_set,
    input  logic [10:0] fine_set,
    input  logic [11:0] ring_count_set,
    input  logic [11:0] low_count_set,
    input  logic [11:0] high_count_set,
    input  logic [5:0]  bias_wait,
    input  logic        ratio_write,    // new DIV_N while enabled
    input  logic        counts_stale,   // written gain counts of an earlier DIV_N
    input  logic        lock,

    output logic        div_window,
    input  logic        div_busy,
    input  logic        div_done,
    input  logic [11:0] div_count,
    output logic        ring_window,
    input  logic        ring_busy,
    input  logic        ring_done,
    input  logic [11:0] ring_measured,

    output logic [3:0]  state,
    output logic [3:0]  band,
    output logic [3:0]  div_n,
    output logic        div_rst,
    output logic        dco_en,
    output logic        dco_start_req,
    output logic        tdc_en,
    output logic        cal_en,
    output logic        bias_en,
    output logic        out_en,
    output logic        err_search,
    output logic        err_cal,

    output logic        load,       // filter takes preset
    output logic        run,        // filter and lock detector run
    output logic        gear_start,
    output logic [10:0] preset,
    output logic [9:0]  kp,
    output logic [11:0] ring_count, // counts in use
    output logic [11:0] low_count,
    output logic [11:0] high_count
);

    // CONSTANTS

    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] BIAS    = 4'd1;
    localparam logic [3:0] SEARCH  = 4'd2;
    localparam logic [3:0] GAIN    = 4'd3;
    localparam logic [3:0] KP      = 4'd4;
    localparam logic [3:0] START   = 4'd5;
    localparam logic [3:0] TRACK   = 4'd6;
    localparam logic [3:0] STANDBY = 4'd7;
    localparam logic [3:0] WAKE    = 4'd8;
    localparam logic [3:0] HALT    = 4'd9;

    // steps inside SEARCH, GAIN and KP
    localparam logic [4:0] STOP     = 5'd0;
    localparam logic [4:0] RELEASE  = 5'd1;
    localparam logic [4:0] REQUEST  = 5'd2;
    localparam logic [4:0] COUNT    = 5'd3;
    localparam logic [4:0] READ     = 5'd4;
    localparam logic [4:0] SPAN     = 5'd5;
    localparam logic [4:0] SCALE    = 5'd6;
    localparam logic [4:0] DIVIDE   = 5'd7;
    localparam logic [4:0] PLACE    = 5'd8;
    localparam logic [4:0] CENTRE   = 5'd9;
    localparam logic [4:0] DECIDE   = 5'd10;
    localparam logic [4:0] CHECK    = 5'd11;
    localparam logic [4:0] MULTIPLY = 5'd12;
    localparam logic [4:0] QUOTIENT = 5'd13;
    localparam logic [4:0] BEND     = 5'd14;
    localparam logic [4:0] CURVE    = 5'd15;
    localparam logic [4:0] ROUND    = 5'd16;
    localparam logic [4:0] FACTOR   = 5'd17;

    localparam int SEARCH_WINDOW = 32;
    localparam int ROUGH_WINDOW  = 64;   // band choice in GAIN
    localparam int GAIN_WINDOW   = 256;
    localparam int RING_WINDOW   = 256;
    localparam int CAL_SETTLE    = 4;    // prescaler start before the ring window
    localparam int ARM_CYCLES    = 2;
    localparam int TRACK_TIMEOUT = 500;

    localparam logic [10:0] FINE_MID  = 11'd1024;
    localparam logic [10:0] FINE_LOW  = 11'd256;
    localparam logic [10:0] FINE_HIGH = 11'd1792;
    localparam logic [11:0] TARGET       = 12'd256;  // div_clk edges in 256 cycles at N f_ref
    localparam logic [11:0] ROUGH_TARGET = 12'd64;

    // Interpolated codes inside 10 % of the span from either end
    localparam int MARGIN_LOW  = 410;
    localparam int MARGIN_HIGH = 1638;

    // kp = 20635976 / (R C_ring (C_hi - C_lo)) with R in 1/64 steps. The constant is
    // round(0.82 * 25165824), which sets the loop gain alpha to 0.1025 rather than
    // 0.125, because the loop carries two cycles of latency from the TDC capture.
    localparam longint KP_SCALED    = 64'd20635976 * 64;
    localparam int     KP_NUMERATOR = int'((2 * KP_SCALED / RING_STEPS + 1) / 2);

    // The DCO's frequency is concave in the fine code, so the lock code lies below the
    // linear place by about C u (1 - u), with u = q / 1536, q = place - 256 and C = 360,
    // and the local gain there is the average one over 1 - (C / 1536) (1 - 2u). Both are
    // exact in these constants. The preset falls by q (7680 - 5q) / 2^15, and Kp is
    // scaled by (12544 + 5q) / 2^14. The band choice keeps the linear place.
    localparam int BEND_SCALE   = 7680;    // 5 x 1536
    localparam int BEND_SHIFT   = 15;
    localparam int SLOPE_OFFSET = 12544;
    localparam int SLOPE_SHIFT  = 14;

    // STATE

    logic [4:0]  phase;
    logic [8:0]  timer;
    logic [3:0]  trial;             // band bit under test in SEARCH
    logic        rough;             // GAIN is choosing the band on short counts
    logic        attempt;           // second GAIN band
    logic        high_side;         // GAIN is counting at fine 1792
    logic        resume;            // STANDBY left the codes of a running loop
    logic        renew;             // a DIV_N write waits for out_en to fall
    logic        override_q;        // cal_override one cycle earlier
    logic [15:0] hold_timer;        // cycles of STANDBY, wrapping at REFRESH_PERIOD
    logic [15:0] hold_next;

    logic [11:0] low_measured;
    logic [11:0] high_measured;
    logic [3:0]  band_first;
    logic [12:0] centre_first;

    logic [11:0] ring_latched;
    logic        ring_valid;
    logic        ring_error;
    logic [1:0]  cal_step;
    logic [8:0]  cal_timer;

    // ARITHMETIC

    logic               span_empty;
    logic               below;          // C_lo above the target
    logic               above;          // C_hi below the target
    logic [11:0]        distance;       // |256 - C_lo|
    logic [11:0]        span;
    logic signed [13:0] place;          // interpolated code
    logic [12:0]        centre;         // |place - 1024|
    logic               fits;           // place inside the 10 % margins
    logic               slower;         // place below them and a slower band left
    logic               faster;         // place above them and a faster band left

    logic        divide_start;
    logic        divide_done;
    logic [23:0] divide_numerator;
    logic [20:0] divide_denominator;
    logic [11:0] quotient;
    logic        multiply_start;
    logic        multiply_done;
    logic [11:0] multiply_a;
    logic [14:0] multiply_b;
    logic [26:0] product;

    logic        computing_kp;

    // Kp and preset corrections for the curvature
    localparam logic [1:0] USE_RING  = 2'd0;   // C_ring (C_hi - C_lo)
    localparam logic [1:0] USE_BEND  = 2'd1;   // q (7680 - 5q)
    localparam logic [1:0] USE_SLOPE = 2'd2;   // kp (12544 + 5q)

    logic [1:0]  multiply_use;
    logic [10:0] position;          // q, 0 to 1536
    logic [14:0] weight;            // 5q, 7680 - 5q, then 12544 + 5q
    logic [10:0] fine_position;     // FINE_OVR - 256, clamped
    logic [12:0] kp_rounded;

    assign fine_position = fine_set < FINE_LOW  ? 11'd0
                         : fine_set > FINE_HIGH ? 11'd1536
                         : fine_set - FINE_LOW;

    assign kp_rounded = product[26:SLOPE_SHIFT] + 13'(product[SLOPE_SHIFT-1]);

    // (T - C_lo) 1536 for the interpolation
    assign divide_numerator   = computing_kp ? 24'(KP_NUMERATOR) : 24'(14'(distance) * 14'd3) << 9;
    assign divide_denominator = computing_kp ? product[20:0] : 21'(span);

    igla_divide #(
        .NUMERATOR_WIDTH   (24),
        .DENOMINATOR_WIDTH (21),
        .QUOTIENT_WIDTH    (12)
    ) divider (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (divide_numerator),
        .denominator (divide_denominator),
        .done        (divide_done),
        .quotient    (quotient)
    );

    // A ring count that passed its window fits in 9 bits, so its product fits in 21
    always_comb begin
        case (multiply_use)
            USE_BEND:  multiply_a = 12'(position);
            USE_SLOPE: multiply_a = quotient;
            default:   multiply_a = 12'(ring_count[8:0]);
        endcase
    end

    assign multiply_b = multiply_use == USE_RING ? 15'(span) : weight;

    igla_multiply #(
        .WIDTH_A (12),
        .WIDTH_B (15)
    ) multiplier (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (multiply_start),
        .a       (multiply_a),
        .b       (multiply_b),
        .done    (multiply_done),
        .product (product)
    );

    assign ring_count = cal_override ? ring_count_set : ring_latched;
    assign low_count  = cal_override ? low_count_set  : low_measured;
    assign high_count = cal_override ? high_count_set : high_measured;

    // EXIT REQUESTS

    logic leave;
    logic timeout;

    assign timeout = state == TRACK && timer == 9'(TRACK_TIMEOUT);
    assign leave   = !enable || standby || timeout || ratio_write || renew;

    assign hold_next = hold_timer + 16'd1;

    // SEQUENCE

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            phase         <= STOP;
            timer         <= '0;
            trial         <= '0;
            rough         <= 1'b0;
            attempt       <= 1'b0;
            high_side     <= 1'b0;
            resume        <= 1'b0;
            renew         <= 1'b0;
            override_q    <= 1'b0;
            hold_timer    <= '0;
            band          <= '0;
            div_n         <= 4'd10;
            div_rst       <= 1'b1;
            dco_en        <= 1'b0;
            dco_start_req <= 1'b0;
            tdc_en        <= 1'b0;
            bias_en       <= 1'b0;
            out_en        <= 1'b0;
            err_search    <= 1'b0;
            div_window    <= 1'b0;
            load          <= 1'b1;
            run           <= 1'b0;
            gear_start    <= 1'b0;
            preset        <= FINE_MID;
            kp            <= '0;
            low_measured  <= '0;
            high_measured <= '0;
            band_first    <= '0;
            centre_first  <= '0;
            span_empty    <= 1'b0;
            below         <= 1'b0;
            above         <= 1'b0;
            distance      <= '0;
            span          <= '0;
            place         <= '0;
            centre        <= '0;
            fits          <= 1'b0;
            slower        <= 1'b0;
            faster        <= 1'b0;
            divide_start  <= 1'b0;
            multiply_start <= 1'b0;
            computing_kp   <= 1'b0;
            multiply_use   <= USE_RING;
            position       <= '0;
            weight         <= '0;
        end else begin
            divide_start   <= 1'b0;
            multiply_start <= 1'b0;
            gear_start     <= 1'b0;

            case (state)
                IDLE: begin
                    if (enable && standby)
                        go_standby();
                    else if (enable)
                        go_bias();
                end

                HALT: begin
                    if (!enable) begin
                        state      <= IDLE;
                        err_search <= 1'b0;
                    end
                end

                BIAS, WAKE: begin
                    if (!enable) begin
                        go_idle();
                    end else if (standby) begin
                        go_standby();
                    end else if (timer >= 9'(bias_wait) + (state == BIAS ? 9'(COLD_EXTRA) : 9'd0)) begin
                        if (state == WAKE && resume)
                            go_start();
                        else
                            go_search();
                    end else begin
                        timer <= timer + 9'd1;
                    end
                end

                SEARCH, GAIN, KP: begin
                    if (!enable)
                        go_idle();
                    else if (standby)
                        go_standby();
                    else if (ratio_write || cal_override != override_q)
                        go_search();
                    else if (state == KP)
                        kp_step();
                    else
                        measure_step();
                end

                START: begin
                    if (!enable) begin
                        go_idle();
                    end else if (standby) begin
                        go_standby();
                    end else if (ratio_write || cal_override != override_q) begin
                        go_search();
                    end else begin
                        timer <= timer + 9'd1;
                        case (timer)
                            9'd0: div_rst <= 1'b0;
                            9'd1: dco_start_req <= 1'b1;
                            default: ;
                        endcase
                        if (timer == 9'(ARM_CYCLES + 1)) begin
                            state <= TRACK;
                            timer <= '0;
                            load  <= 1'b0;
                            run   <= 1'b1;
                        end else begin
                            gear_start <= 1'b1;
                        end
                    end
                end

                TRACK: begin
                    if (leave && out_en) begin
                        // CLK_OUT is gated one cycle before the DCO or the divider stops
                        out_en <= 1'b0;
                        renew  <= renew || ratio_write;
                    end else if (leave) begin
                        run <= 1'b0;
                        if (!enable)
                            go_idle();
                        else if (standby)
                            go_standby();
                        else
                            go_search();
                    end else begin
                        if (lock) begin
                            out_en <= 1'b1;
                            timer  <= '0;
                        end else if (timer != 9'(TRACK_TIMEOUT)) begin
                            timer <= timer + 9'd1;
                        end
                    end
                end

                STANDBY: begin
                    if (!enable) begin
                        go_idle();
                    end else if (!standby) begin
                        state   <= WAKE;
                        timer   <= 9'd1;
                        bias_en <= 1'b1;
                        dco_en  <= 1'b1;
                        tdc_en  <= 1'b1;
                    end else begin
                        hold_timer <= hold_next;
                        bias_en    <= resume && hold_next >= 16'(REFRESH_PERIOD - REFRESH_CYCLES);
                        dco_en     <= resume && hold_next >= 16'(REFRESH_PERIOD - REFRESH_CYCLES);
                    end
                end

                default: go_idle();
            endcase

            // A new ratio leaves no codes to resume, whatever the state
            if (ratio_write)
                resume <= 1'b0;

            // The counts of a search under way change with cal_override, so a change of
            // it from SEARCH to START restarts the search.
            override_q <= cal_override;
        end
    end

    // TRANSITIONS

    task automatic go_idle();
        state         <= IDLE;
        timer         <= '0;
        renew         <= 1'b0;
        run           <= 1'b0;
        load          <= 1'b1;
        out_en        <= 1'b0;
        bias_en       <= 1'b0;
        dco_en        <= 1'b0;
        tdc_en        <= 1'b0;
        div_rst       <= 1'b1;
        dco_start_req <= 1'b0;
        div_window    <= 1'b0;
    endtask

    task automatic go_halt();
        go_idle();
        state <= HALT;
    endtask

    task automatic go_bias();
        state         <= BIAS;
        timer         <= 9'd1;
        resume        <= 1'b0;
        err_search    <= 1'b0;
        bias_en       <= 1'b1;
        dco_en        <= 1'b1;
        tdc_en        <= 1'b1;
        div_rst       <= 1'b1;
        dco_start_req <= 1'b0;
    endtask

    task automatic go_standby();
        state         <= STANDBY;
        hold_timer    <= '0;
        renew         <= 1'b0;
        resume        <= state == TRACK || ((state == WAKE || state == START) && resume);
        timer         <= '0;
        run           <= 1'b0;
        load          <= 1'b0;
        out_en        <= 1'b0;
        bias_en       <= 1'b0;
        dco_en        <= 1'b0;
        tdc_en        <= 1'b0;
        div_rst       <= 1'b1;
        dco_start_req <= 1'b0;
        div_window    <= 1'b0;
    endtask

    // SEARCH, or KP straight away when the counts come from the registers
    task automatic go_search();
        timer      <= '0;
        resume     <= 1'b0;
        renew      <= 1'b0;
        div_window <= 1'b0;
        err_search <= 1'b0;
        load       <= 1'b1;
        if (cal_override) begin
            state <= KP;
            phase <= SPAN;
        end else begin
            state         <= band_override ? GAIN : SEARCH;
            phase         <= STOP;
            trial         <= 4'b1000;
            band          <= band_override ? band_set : 4'b1000;
            preset        <= band_override ? FINE_LOW : FINE_MID;
            rough         <= !band_override;
            attempt       <= 1'b0;
            high_side     <= 1'b0;
            div_n         <= div_n_set;
            div_rst       <= 1'b1;
            dco_start_req <= 1'b0;
        end
    endtask

    // Synchronous restart into TRACK
    task automatic go_start();
        state         <= START;
        timer         <= '0;
        div_rst       <= 1'b1;
        dco_start_req <= 1'b0;
        gear_start    <= 1'b1;
        if (!resume) begin
            load <= 1'b1;
            if (cal_override) begin
                band  <= band_set;
                div_n <= div_n_set;
            end
        end
    endtask

    // MEASUREMENT STEPS

    // Every window starts with the DCO stopped and the divider in reset, so the count
    // begins at a known phase: release the divider, request the start, then count. A
    // window cut short by IDLE or STANDBY keeps the counter busy until its time-out,
    // and the next one must wait for it.
    task automatic measure_step();
        case (phase)
            STOP: begin
                if (!div_busy) begin
                    div_rst <= 1'b0;
                    phase   <= RELEASE;
                end
            end

            RELEASE: begin
                dco_start_req <= 1'b1;
                phase         <= REQUEST;
            end

            REQUEST: begin
                div_window <= 1'b1;
                timer      <= '0;
                phase      <= COUNT;
            end

            COUNT: begin
                timer <= timer + 9'd1;
                if (timer == 9'(window_length() - 1)) begin
                    div_window <= 1'b0;
                    phase      <= READ;
                end
            end

            READ: begin
                if (div_done) begin
                    if (state == SEARCH)
                        search_result();
                    else if (!high_side)
                        low_result();
                    else
                        high_result();
                end
            end

            SPAN, SCALE, DIVIDE, PLACE, CENTRE: preset_step();

            DECIDE: gain_decision();

            default: go_idle();
        endcase
    endtask

    function automatic int window_length();
        if (state == SEARCH)
            return SEARCH_WINDOW;
        else if (rough)
            return ROUGH_WINDOW;
        else
            return GAIN_WINDOW;
    endfunction

    task automatic restart_window();
        div_rst       <= 1'b1;
        dco_start_req <= 1'b0;
        phase         <= STOP;
    endtask

    // Keep the trial bit while the band still runs at or above the target
    task automatic search_result();
        logic [3:0] kept;

        kept = div_count >= 12'(SEARCH_WINDOW) ? band : band & ~trial;
        restart_window();
        if (trial == 4'b0001) begin
            state     <= GAIN;
            band      <= kept;
            preset    <= FINE_LOW;
        end else begin
            trial     <= trial >> 1;
            band      <= kept | (trial >> 1);
        end
    endtask

    task automatic low_result();
        low_measured <= div_count;
        high_side    <= 1'b1;
        preset       <= FINE_HIGH;
        restart_window();
    endtask

    task automatic high_result();
        high_measured <= div_count;
        high_side     <= 1'b0;
        phase         <= SPAN;
    endtask

    // INTERPOLATION

    // place = 256 + (T - C_lo) 1536 / (C_hi - C_lo), one operation a cycle, with the
    // target T = 64 on the short counts and 256 on the long ones
    task automatic preset_step();
        logic [11:0] target;

        target = rough ? ROUGH_TARGET : TARGET;
        case (phase)
            SPAN: begin
                span_empty <= high_count <= low_count;
                below      <= low_count > target;
                above      <= high_count < target;
                distance   <= low_count > target ? low_count - target : target - low_count;
                span       <= high_count - low_count;
                if (state == KP && (fine_override || !cal_override))
                    phase <= CHECK;
                else
                    phase <= SCALE;
            end

            SCALE: begin
                computing_kp <= 1'b0;
                divide_start <= 1'b1;
                phase        <= DIVIDE;
            end

            DIVIDE: begin
                if (divide_done)
                    phase <= PLACE;
            end

            PLACE: begin
                place <= below ? 14'sd256 - $signed({2'b0, quotient})
                               : 14'sd256 + $signed({2'b0, quotient});
                phase <= CENTRE;
            end

            CENTRE: begin
                centre <= place >= 14'sd1024 ? 13'(place - 14'sd1024) : 13'(14'sd1024 - place);
                fits   <= !span_empty && place >= 14'(MARGIN_LOW) && place <= 14'(MARGIN_HIGH);
                slower <= !span_empty && place < 14'(MARGIN_LOW) && band != 4'd15;
                faster <= !span_empty && place > 14'(MARGIN_HIGH) && band != 4'd0;
                phase  <= state == KP ? CHECK : DECIDE;
            end

            default: go_idle();
        endcase
    endtask

    // BAND CHOICE

    // The band is chosen on the short counts, at most one band from the one SEARCH
    // found, and only the band kept gets the long counts that give the preset and Kp.
    // Under band_override the short counts are skipped.
    task automatic gain_decision();
        if (rough && !attempt && !fits && (slower || faster)) begin
            attempt      <= 1'b1;
            band_first   <= band;
            centre_first <= centre;
            band         <= slower ? band + 4'd1 : band - 4'd1;
            preset       <= FINE_LOW;
            restart_window();
        end else if (rough) begin
            if (attempt && (span_empty || centre_first <= centre))
                band <= band_first;
            rough  <= 1'b0;
            preset <= FINE_LOW;
            restart_window();
        end else begin
            state <= KP;
            phase <= SPAN;
        end
    endtask

    // GAIN FACTOR

    task automatic kp_step();
        case (phase)
            SPAN, SCALE, DIVIDE, PLACE, CENTRE: preset_step();

            // The target must lie inside the measured span of the band kept
            CHECK: begin
                // Written counts of an earlier ratio are waited for, and judged again
                // once both have been written. The span is judged ahead of the ring
                // count, because a reference far off also moves the ring count out of
                // its window.
                if (cal_override && counts_stale) begin
                    phase <= SPAN;
                end else if (span_empty || below || above) begin
                    err_search <= 1'b1;
                    go_halt();
                end else if (ring_error) begin
                    go_halt();
                end else if (ring_valid) begin
                    // With the target inside the span, place lies within 256 to 1792
                    // and needs no clamp.
                    position <= fine_override ? fine_position : 11'(place) - FINE_LOW;
                    phase    <= FACTOR;
                end
            end

            FACTOR: begin
                weight <= 15'(position) + 15'({position, 2'b00});
                phase  <= BEND;
            end

            BEND: begin
                weight         <= 15'(BEND_SCALE) - weight;
                multiply_use   <= USE_BEND;
                multiply_start <= 1'b1;
                phase          <= CURVE;
            end

            // The bend never exceeds q, so the preset stays within 256 to 1792
            CURVE: begin
                if (multiply_done) begin
                    preset         <= fine_override ? fine_set
                                                    : 11'(place) - 11'(product[26:BEND_SHIFT]);
                    weight         <= 15'(SLOPE_OFFSET + BEND_SCALE) - weight;
                    multiply_use   <= USE_RING;
                    multiply_start <= 1'b1;
                    phase          <= MULTIPLY;
                end
            end

            MULTIPLY: begin
                if (multiply_done) begin
                    computing_kp <= 1'b1;
                    divide_start <= 1'b1;
                    phase        <= QUOTIENT;
                end
            end

            // The quotient is scaled before the limit, so a Kp above 1023 can still
            // come under it.
            QUOTIENT: begin
                if (divide_done) begin
                    computing_kp   <= 1'b0;
                    multiply_use   <= USE_SLOPE;
                    multiply_start <= 1'b1;
                    phase          <= ROUND;
                end
            end

            ROUND: begin
                if (multiply_done) begin
                    kp <= kp_rounded > 13'd1023 ? 10'd1023 : 10'(kp_rounded);
                    go_start();
                end
            end

            default: go_idle();
        endcase
    endtask

    // CALIBRATION

    // The ring is counted alongside SEARCH and GAIN. Its count is checked as soon as
    // it arrives, and the written count is checked the same way under cal_override.
    localparam logic [1:0] CAL_OFF   = 2'd0;
    localparam logic [1:0] CAL_WAIT  = 2'd1;
    localparam logic [1:0] CAL_COUNT = 2'd2;
    localparam logic [1:0] CAL_READ  = 2'd3;

    logic ring_plausible;

    assign ring_plausible = ring_count >= 12'(RING_COUNT_MIN) && ring_count <= 12'(RING_COUNT_MAX);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_step     <= CAL_OFF;
            cal_timer    <= '0;
            cal_en       <= 1'b0;
            ring_window  <= 1'b0;
            ring_latched <= '0;
            ring_valid   <= 1'b0;
            ring_error   <= 1'b0;
        end else if (state != SEARCH && state != GAIN && state != KP) begin
            if (state == IDLE || state == BIAS)
                ring_error <= 1'b0;
            ring_valid  <= 1'b0;
            cal_step    <= CAL_OFF;
            cal_en      <= 1'b0;
            ring_window <= 1'b0;
        end else if (cal_override) begin
            ring_valid <= 1'b1;
            ring_error <= !ring_plausible;
        end else begin
            case (cal_step)
                CAL_OFF: begin
                    if (!ring_valid && !ring_busy) begin
                        cal_en    <= 1'b1;
                        cal_timer <= '0;
                        cal_step  <= CAL_WAIT;
                    end
                end

                CAL_WAIT: begin
                    cal_timer <= cal_timer + 9'd1;
                    if (cal_timer == 9'(CAL_SETTLE - 1)) begin
                        ring_window <= 1'b1;
                        cal_timer   <= '0;
                        cal_step    <= CAL_COUNT;
                    end
                end

                CAL_COUNT: begin
                    cal_timer <= cal_timer + 9'd1;
                    if (cal_timer == 9'(RING_WINDOW - 1)) begin
                        ring_window <= 1'b0;
                        cal_step    <= CAL_READ;
                    end
                end

                CAL_READ: begin
                    if (ring_done) begin
                        ring_latched <= ring_measured;
                        ring_valid   <= 1'b1;
                        ring_error   <= ring_measured < 12'(RING_COUNT_MIN)
                                     || ring_measured > 12'(RING_COUNT_MAX);
                        cal_en       <= 1'b0;
                        cal_step     <= CAL_OFF;
                    end
                end
            endcase
        end
    end

    assign err_cal = ring_error || (cal_override && counts_stale);

endmodule
