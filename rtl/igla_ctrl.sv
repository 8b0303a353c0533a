// IGLA control logic, clocked by the 100 MHz reference.
module igla_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [7:0]  tdc_q,
    input  logic [3:0]  div_n_cfg,
    input  logic [3:0]  band_preset,
    input  logic [10:0] fine_preset,
    input  logic [9:0]  kp,
    input  logic [5:0]  start_wait,

    output logic [3:0]  band,
    output logic [10:0] fine,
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

    // START

    logic track;
    logic acquire;

    igla_start start (
        .clk           (ref_clk),
        .rst_n         (reset_n),
        .start_wait    (start_wait),
        .div_rst       (div_rst),
        .dco_start_req (dco_start_req),
        .track         (track),
        .acquire       (acquire)
    );

    // TDC DECODE

    logic [8:0] code_hot;
    logic       zero_positive;
    logic       eight_positive;
    logic       saturated;
    logic       near_zero;

    igla_tdc_decode decode (
        .clk            (ref_clk),
        .rst_n          (reset_n),
        .track          (track),
        .tdc_q          (tdc_q),
        .code_hot       (code_hot),
        .zero_positive  (zero_positive),
        .eight_positive (eight_positive),
        .saturated      (saturated),
        .near_zero      (near_zero)
    );

    // LOOP FILTER

    igla_pi_filter filter (
        .clk            (ref_clk),
        .rst_n          (reset_n),
        .track          (track),
        .acquire        (acquire),
        .code_hot       (code_hot),
        .zero_positive  (zero_positive),
        .eight_positive (eight_positive),
        .kp             (kp),
        .preset         (fine_preset),
        .fine           (fine)
    );

    // LOCK

    igla_lock_detect lock_detect (
        .clk       (ref_clk),
        .rst_n     (reset_n),
        .track     (track),
        .near_zero (near_zero),
        .saturated (saturated),
        .lock      (lock),
        .lock_lost (lock_lost)
    );

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            out_en <= 1'b0;
        else if (lock)
            out_en <= 1'b1;
    end

    // FIXED UNTIL THE SEQUENCER

    // The sequencer will own the band, the enables and the error bits. Until then the
    // band and divider ratio pass straight through and the rest hold reset values.
    assign band       = band_preset;
    assign div_n      = div_n_cfg;
    assign bias_en    = 1'b1;
    assign dco_en     = 1'b1;
    assign tdc_en     = 1'b1;
    assign cal_en     = 1'b0;
    assign err_search = 1'b0;
    assign err_cal    = 1'b0;

endmodule
