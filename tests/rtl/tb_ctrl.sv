// Directed test of igla_ctrl: reset values, start sequence, gear change, lock and out_en.
`timescale 1ns/1ps

module tb_ctrl;

    localparam int START_WAIT = 5;
    localparam int PRESET     = 1100;
    localparam int KP         = 166;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic [7:0]  tdc_q = 8'b0000_1111;
    logic [3:0]  div_n_cfg = 4'd9;
    logic [3:0]  band_preset = 4'd6;
    logic [10:0] fine_preset = 11'(PRESET);
    logic [9:0]  kp = 10'(KP);
    logic [5:0]  start_wait = 6'(START_WAIT);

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

    int checks = 0;
    int failures = 0;

    igla_ctrl dut (.*);

    always #5 ref_clk = ~ref_clk;

    task automatic expect_bit(input logic value, input logic want, input string what);
        checks++;
        if (value !== want) begin
            failures++;
            $display("FAIL %s: %b, expected %b", what, value, want);
        end
    endtask

    task automatic expect_value(input int value, input int want, input string what);
        checks++;
        if (value != want) begin
            failures++;
            $display("FAIL %s: %0d, expected %0d", what, value, want);
        end
    endtask

    // OUTPUT CHECK AFTER RESET

    task automatic expect_known(input string what);
        logic [39:0] outputs;

        outputs = {band, fine, div_n, div_rst, dco_en, dco_start_req, tdc_en, cal_en,
                   bias_en, out_en, lock, lock_lost, err_search, err_cal};
        checks++;
        if ($isunknown(outputs)) begin
            failures++;
            $display("FAIL %s: unknown output in %b", what, outputs);
        end
    endtask

    int edge_count;
    int div_rst_edge;
    int request_edge;
    int first_move_edge;
    int first_step_edge;
    int steps[$];
    logic [21:0] previous;

    initial begin
        rst_n = 1'b0;
        #1;
        expect_known("asynchronous reset");
        expect_bit(div_rst, 1'b1, "div_rst in reset");
        expect_bit(dco_start_req, 1'b0, "dco_start_req in reset");
        expect_bit(bias_en & dco_en & tdc_en, 1'b1, "enables in reset");
        expect_bit(cal_en | out_en | lock | lock_lost | err_search | err_cal, 1'b0,
                   "other controls in reset");
        expect_value(band, 6, "band passes band_preset");
        expect_value(div_n, 9, "div_n passes div_n_cfg");

        // START SEQUENCE

        // Release between edges. Two edges go to the reset synchroniser, and the first
        // edge after it is edge 0 of the start count.
        repeat (3) @(posedge ref_clk);
        #2;
        rst_n = 1'b1;
        expect_known("after reset");

        edge_count = 0;
        div_rst_edge = -1;
        request_edge = -1;
        first_move_edge = -1;
        first_step_edge = -1;
        tdc_q = 8'b0011_1111;                        // e = +2 from the first sample
        previous = dut.filter.integrator;
        while (edge_count < 60) begin
            @(posedge ref_clk);
            #1;
            edge_count++;
            if (div_rst_edge < 0 && !div_rst)
                div_rst_edge = edge_count;
            if (request_edge < 0 && dco_start_req)
                request_edge = edge_count;
            if (request_edge > 0 && first_move_edge < 0 && fine != 11'(PRESET))
                first_move_edge = edge_count;
            if (first_move_edge > 0 && first_step_edge < 0 && dut.filter.integrator != previous)
                first_step_edge = edge_count;
            if (first_step_edge > 0)
                steps.push_back(int'(previous) - int'(dut.filter.integrator));
            previous = dut.filter.integrator;
        end

        expect_value(div_rst_edge, 2 + START_WAIT + 1, "edge on which div_rst falls");
        expect_value(request_edge, div_rst_edge + 1, "edge on which dco_start_req rises");
        expect_value(first_move_edge, request_edge + 3, "first filter update");
        expect_value(first_step_edge, first_move_edge + 1, "first integrator step");

        // 24 updates at 16 kp/32, then kp/32
        for (int update = 0; update < 30; update++)
            expect_value(steps[update], (update < 24 ? 16 : 1) * KP * 2,
                         $sformatf("integrator step of update %0d", update + 1));

        // LOCK AND OUT_EN

        tdc_q = 8'b0000_1111;
        repeat (31) @(posedge ref_clk);
        #1;
        expect_bit(lock, 1'b0, "lock after 31 zero codes");
        @(posedge ref_clk);
        #1;
        expect_bit(lock, 1'b1, "lock after 32 zero codes");
        expect_bit(out_en, 1'b0, "out_en waits one cycle");
        @(posedge ref_clk);
        #1;
        expect_bit(out_en, 1'b1, "out_en after lock");

        tdc_q = 8'b1111_1111;
        repeat (4) @(posedge ref_clk);
        #1;
        expect_bit(lock, 1'b0, "lock after 4 saturated codes");
        expect_bit(lock_lost, 1'b1, "lock_lost after 4 saturated codes");
        expect_bit(out_en, 1'b1, "out_en stays up");

        // RESET IN OPERATION

        #3;
        rst_n = 1'b0;
        #1;
        expect_known("reset during tracking");
        expect_bit(lock_lost | out_en | dco_start_req, 1'b0, "reset clears the sticky bits");
        expect_bit(div_rst, 1'b1, "reset holds the divider");
        expect_value(fine, 1024, "fine in reset");

        $display("tb_ctrl: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
