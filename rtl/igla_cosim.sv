// Bench-side wrapper that packs igla_ctrl into one vector each way for d_cosim.
`timescale 1ps/1ps

// Hidden from synthesis, which reads every file in rtl/.
`ifndef SYNTHESIS

module igla_cosim (
    input  logic [0:9]  din,
    output logic [0:29] dout
);

    // SETTINGS

    // d_cosim ports carry at most 32 bits, and ngspice mangles parameters and file
    // names inside sim_args. The constant inputs are therefore read from a file of
    // "name value" lines that the deck writes into its run folder before the run
    // (igla_settings.txt, or the file given by +settings=FILE).
    logic [3:0]  div_n_cfg;
    logic [3:0]  band_preset;
    logic [10:0] fine_preset;
    logic [9:0]  kp;
    logic [5:0]  start_wait;

    string           path;
    logic [8*16-1:0] name;
    real             value;
    integer          file;
    logic [4:0]      seen;

    initial begin
        seen = '0;
        if (!$value$plusargs("settings=%s", path))
            path = "igla_settings.txt";
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "igla_cosim: cannot open %s", path);

        while ($fscanf(file, "%s %f", name, value) == 2) begin
            case (name)
                "div_n":      begin div_n_cfg   = 4'($rtoi(value + 0.5));  seen[0] = 1'b1; end
                "band":       begin band_preset = 4'($rtoi(value + 0.5));  seen[1] = 1'b1; end
                "fine":       begin fine_preset = 11'($rtoi(value + 0.5)); seen[2] = 1'b1; end
                "kp":         begin kp          = 10'($rtoi(value + 0.5)); seen[3] = 1'b1; end
                "start_wait": begin start_wait  = 6'($rtoi(value + 0.5));  seen[4] = 1'b1; end
                default:      $fatal(1, "igla_cosim: unknown setting %s", name);
            endcase
        end
        $fclose(file);

        if (seen != '1)
            $fatal(1, "igla_cosim: %s lacks one of div_n, band, fine, kp, start_wait", path);
        $display("igla_cosim: div_n %0d band %0d fine %0d kp %0d start_wait %0d",
                 div_n_cfg, band_preset, fine_preset, kp, start_wait);
    end

    // INPUT VECTOR

    logic       ref_clk;
    logic       rst_n;
    logic [7:0] tdc_q;

    assign ref_clk = din[0];
    assign rst_n   = din[1];
    assign tdc_q   = din[2:9];      // din[2] is tdc_q[7]

    // DUT

    logic [3:0]  band;
    logic [10:0] fine;
    logic [3:0]  div_n;
    logic        div_rst;
    logic        dco_en;
    logic        dco_start_req;
    logic        tdc_en;
    logic        cal_en;
    logic        bias_en;
    logic        out_en;
    logic        lock;
    logic        lock_lost;
    logic        err_search;
    logic        err_cal;

    igla_ctrl dut (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .tdc_q         (tdc_q),
        .div_n_cfg     (div_n_cfg),
        .band_preset   (band_preset),
        .fine_preset   (fine_preset),
        .kp            (kp),
        .start_wait    (start_wait),
        .band          (band),
        .fine          (fine),
        .div_n         (div_n),
        .div_rst       (div_rst),
        .dco_en        (dco_en),
        .dco_start_req (dco_start_req),
        .tdc_en        (tdc_en),
        .cal_en        (cal_en),
        .bias_en       (bias_en),
        .out_en        (out_en),
        .lock          (lock),
        .lock_lost     (lock_lost),
        .err_search    (err_search),
        .err_cal       (err_cal)
    );

    // OUTPUT VECTOR

    assign dout[0:10]  = fine;      // dout[0] is fine[10]
    assign dout[11:14] = band;      // dout[11] is band[3]
    assign dout[15:18] = div_n;     // dout[15] is div_n[3]
    assign dout[19]    = div_rst;
    assign dout[20]    = dco_start_req;
    assign dout[21]    = dco_en;
    assign dout[22]    = tdc_en;
    assign dout[23]    = bias_en;
    assign dout[24]    = cal_en;
    assign dout[25]    = out_en;
    assign dout[26]    = lock;
    assign dout[27]    = lock_lost;
    assign dout[28]    = err_search;
    assign dout[29]    = err_cal;

endmodule

`endif
