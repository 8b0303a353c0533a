// IGLA control logic, clocked by the 100 MHz reference.
module igla_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [7:0]  tdc_q,
    input  logic        div_clk,
    input  logic        presc_clk,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,

    output logic [3:0]  band,
    output logic [10:0] fine,
    output logic [5:0]  fine_line,      // DAC lines, fine[5:0] and the segments
    output logic [5:0]  fine_line_b,
    output logic [31:1] seg,
    output logic [31:1] seg_b,
    output logic [3:0]  div_n,
    output logic        div_rst,
    output logic        dco_en,
    output logic        dco_start_req,
    output logic        tdc_en,
    output logic        cal_en,
    output logic        bias_en,
    output logic        out_en,
    output logic        lock,
    output logic        lock_lost,
    output logic        err_search,
    output logic        err_cal
);

    // RESET SYNCHRONISER

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // REGISTERS

    logic        enable;
    logic        standby;
    logic        band_override;
    logic        fine_override;
    logic        cal_override;
    logic [3:0]  div_n_set;
    logic [3:0]  band_set;
    logic [10:0] fine_set;
    logic [11:0] ring_count_set;
    logic [11:0] low_count_set;
    logic [11:0] high_count_set;
    logic [5:0]  bias_wait;
    logic        err_ratio;
    logic        ratio_write;
    logic        counts_stale;

    logic [3:0]  state;
    logic        lock_lost_event;
    logic [11:0] ring_count;
    logic [11:0] low_count;
    logic [11:0] high_count;
    logic [9:0]  kp;

    igla_regs regs (
        .clk             (ref_clk),
        .rst_n           (reset_n),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .state           (state),
        .lock            (lock),
        .lock_lost_event (lock_lost_event),
        .err_search      (err_search),
        .err_cal         (err_cal),
        .band            (band),
        .fine            (fine),
        .ring_count      (ring_count),
        .low_count       (low_count),
        .high_count      (high_count),
        .kp              (kp),
        .enable          (enable),
        .standby         (standby),
        .band_override   (band_override),
        .fine_override   (fine_override),
        .cal_override    (cal_override),
        .div_n           (div_n_set),
        .band_set        (band_set),
        .fine_set        (fine_set),
        .ring_count_set  (ring_count_set),
        .low_count_set   (low_count_set),
        .high_count_set  (high_count_set),
        .bias_wait       (bias_wait),
        .lock_lost       (lock_lost),
        .err_ratio       (err_ratio),
        .ratio_write     (ratio_write),
        .counts_stale    (counts_stale)
    );

    // COUNTERS

    logic        div_window;
    logic        div_busy;
    logic        div_done;
    logic [11:0] div_count;
    logic        ring_window;
    logic        ring_busy;
    logic        ring_done;
    logic [11:0] ring_measured;

    igla_counter div_counter (
        .clk       (ref_clk),
        .rst_n     (reset_n),
        .count_clk (div_clk),
        .window    (div_window),
        .busy      (div_busy),
        .done      (div_done),
        .count     (div_count)
    );

    igla_counter ring_counter (
        .clk       (ref_clk),
        .rst_n     (reset_n),
        .count_clk (presc_clk),
        .window    (ring_window),
        .busy      (ring_busy),
        .done      (ring_done),
        .count     (ring_measured)
    );

    // SEQUENCER

    logic        load;
    logic        run;
    logic        gear_start;
    logic [10:0] preset;

    igla_sequencer sequencer (
        .clk            (ref_clk),
        .rst_n          (reset_n),
        .enable         (enable),
        .standby        (standby),
        .band_override  (band_override),
        .fine_override  (fine_override),
        .cal_override   (cal_override),
        .div_n_set      (div_n_set),
        .band_set       (band_set),
        .fine_set       (fine_set),
        .ring_count_set (ring_count_set),
        .low_count_set  (low_count_set),
        .high_count_set (high_count_set),
        .bias_wait      (bias_wait),
        .ratio_write    (ratio_write),
        .counts_stale   (counts_stale),
        .lock           (lock),
        .div_window     (div_window),
        .div_busy       (div_busy),
        .div_done       (div_done),
        .div_count      (div_count),
        .ring_window    (ring_window),
        .ring_busy      (ring_busy),
        .ring_done      (ring_done),
        .ring_measured  (ring_measured),
        .state          (state),
        .band           (band),
        .div_n          (div_n),
        .div_rst        (div_rst),
        .dco_en         (dco_en),
        .dco_start_req  (dco_start_req),
        .tdc_en         (tdc_en),
        .cal_en         (cal_en),
        .bias_en        (bias_en),
        .out_en         (out_en),
        .err_search     (err_search),
        .err_cal        (err_cal),
        .load           (load),
        .run            (run),
        .gear_start     (gear_start),
        .preset         (preset),
        .kp             (kp),
        .ring_count     (ring_count),
        .low_count      (low_count),
        .high_count     (high_count)
    );

    // LOOP UPDATE

    // The code of reference edge k is decoded from the second capture stage and moves
    // fine on edge k + 2, one cycle later than run reaches the sequencer's outputs, so
    // the decode, gear, filter and lock detector all run on run delayed by one cycle.
    logic update;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            update <= 1'b0;
        else
            update <= run;
    end

    // TDC DECODE

    logic [8:0] code_hot;
    logic       zero_positive;
    logic       eight_positive;
    logic       saturated;
    logic       near_zero;

    igla_tdc_decode decode (
        .clk            (ref_clk),
        .rst_n          (reset_n),
        .track          (update),
        .tdc_q          (tdc_q),
        .div_clk        (div_clk),
        .code_hot       (code_hot),
        .zero_positive  (zero_positive),
        .eight_positive (eight_positive),
        .saturated      (saturated),
        .near_zero      (near_zero)
    );

    // GEAR

    logic acquire;

    igla_gear gear (
        .clk       (ref_clk),
        .rst_n     (reset_n),
        .start     (gear_start),
        .run       (update),
        .saturated (saturated),
        .acquire   (acquire)
    );

    // LOOP FILTER

    igla_pi_filter filter (
        .clk            (ref_clk),
        .rst_n          (reset_n),
        .load           (load),
        .run            (update),
        .acquire        (acquire),
        .code_hot       (code_hot),
        .zero_positive  (zero_positive),
        .eight_positive (eight_positive),
        .kp             (kp),
        .preset         (preset),
        .fine           (fine),
        .fine_line      (fine_line),
        .fine_line_b    (fine_line_b),
        .seg            (seg),
        .seg_b          (seg_b)
    );

    // LOCK

    logic lock_dropped;             // sticky in the detector until reset

    igla_lock_detect lock_detect (
        .clk       (ref_clk),
        .rst_n     (reset_n),
        .track     (update),
        .clear     (ratio_write),
        .near_zero (near_zero),
        .acquire   (acquire),
        .saturated (saturated),
        .lock      (lock),
        .lock_lost (lock_dropped)
    );

    // A loss is a fall of lock while the loop was running. Leaving TRACK also clears
    // lock, one cycle after update falls, and is not counted, and neither is the drop
    // on a DIV_N write.
    logic lock_q;
    logic update_q;
    logic cleared;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            lock_q   <= 1'b0;
            update_q <= 1'b0;
            cleared  <= 1'b0;
        end else begin
            lock_q   <= lock;
            update_q <= update;
            cleared  <= ratio_write;
        end
    end

    assign lock_lost_event = lock_q & !lock & update_q & !cleared;

endmodule
