// Directed test of the PI filter arithmetic in both gears and both signs.
`timescale 1ns/1ps

module tb_filter;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              track = 1'b0;
    logic              acquire = 1'b0;
    logic [8:0]        code_hot = 9'b0_0001_0000;
    logic              zero_positive = 1'b0;
    logic              eight_positive = 1'b1;
    logic [9:0]        kp = 10'd166;           // 2.59 LSB per TDC step
    logic [10:0]       preset = 11'd1000;
    logic [10:0]       fine;

    int checks = 0;
    int failures = 0;

    igla_pi_filter dut (.*);

    always #5 clk = ~clk;

    int updates = 0;

    // A saturated error goes in as code 8 and code 0 in turn, with the sign of the
    // slip memory set to match.
    task automatic set_error(input int e);
        if (e == 8 || e == -8) begin
            code_hot       = (updates % 2) ? 9'b0_0000_0001 : 9'b1_0000_0000;
            zero_positive  = (e > 0);
            eight_positive = (e > 0);
        end else begin
            code_hot       = 9'b1 << (e + 4);
            zero_positive  = 1'b0;
            eight_positive = 1'b1;
        end
    endtask

    // The integrator is checked in its own LSB of 2^-11, without the half LSB of fine
    // that its register carries.
    function automatic longint integrator();
        return longint'(dut.integrator) - 1024;
    endfunction

    // The integrator takes the step of each sample one edge after fine.
    task automatic update(input int e, input logic gear, input int want_fine,
                          input longint want_integrator, input string what);
        set_error(e);
        acquire = gear;
        updates++;
        @(posedge clk);
        #1;
        checks++;
        if (fine !== 11'(want_fine) || integrator() != want_integrator) begin
            failures++;
            $display("FAIL %s: fine %0d integrator %0d, expected %0d %0d",
                     what, fine, integrator(), want_fine, want_integrator);
        end
    endtask

    task automatic load(input int value);
        track  = 1'b0;
        preset = 11'(value);
        @(posedge clk);
        #1;
        track = 1'b1;
    endtask

    // MODEL FOR THE RANDOM SEQUENCE

    longint model_integrator;
    longint model_step;
    longint model_kp;               // kp as registered by the filter
    int     seed = 7;

    function automatic int model_update(input int e, input logic gear);
        longint level;
        longint result;

        level  = (model_integrator >>> 5) + 32 - model_kp * e * (gear ? 4 : 1);
        result = (level < 0) ? 0 : level >>> 6;
        if (result > 2047)
            result = 2047;
        model_integrator -= model_step;
        if (model_integrator < 0)
            model_integrator = 0;
        if (model_integrator > 4193279)
            model_integrator = 4193279;
        model_step = (e == 8 || e == -8) ? 0 : model_kp * e * (gear ? 16 : 1);
        return int'(result);
    endfunction

    initial begin
        repeat (2) @(posedge clk);
        #1;
        rst_n = 1'b1;

        // preset load
        load(1000);
        checks++;
        if (fine !== 11'd1000 || integrator() != 1000 * 2048) begin
            failures++;
            $display("FAIL preset load: fine %0d integrator %0d", fine, integrator());
        end

        // tracking gear: kp and kp/32
        update( 2, 1'b0,  995, 2048000, "tracking, e = +2");
        update( 0, 1'b0, 1000, 2047668, "tracking, e = 0 after +2");
        update(-3, 1'b0, 1008, 2047668, "tracking, e = -3");

        // acquisition gear: 4 kp and 16 kp/32
        update( 2, 1'b1,  979, 2048166, "acquisition, e = +2 after -3");
        update(-2, 1'b1, 1021, 2042854, "acquisition, e = -2 after +2");

        // saturated codes weigh 8 in the proportional path and hold the integrator
        update( 8, 1'b1,  914, 2048166, "acquisition, e = +8 after -2");
        update(-8, 1'b0, 1021, 2048166, "tracking, e = -8 after +8");
        update( 0, 1'b0, 1000, 2048166, "tracking, e = 0 after -8");

        // clamps at both ends
        load(3);
        update( 3, 1'b1,    0,    6144, "clamp at 0");
        update( 0, 1'b0,    3,       0, "integrator clamped at 0");
        update( 0, 1'b0,    0,       0, "held at 0");
        load(2045);
        update(-3, 1'b1, 2047, 4188160, "clamp at 2047");
        update( 0, 1'b0, 2045, 4193279, "integrator clamped half an LSB below the top");
        update( 0, 1'b0, 2047, 4193279, "held at 2047");

        // random errors against the model
        load(1024);
        model_integrator = 1024 * 2048;
        model_step = 0;
        model_kp = kp;
        void'($urandom(seed));
        for (int cycle = 0; cycle < 400; cycle++) begin
            int   e;
            logic gear;
            int   want;

            case ($urandom_range(0, 8))
                0:       e = 8;
                1:       e = -8;
                default: e = $urandom_range(0, 6) - 3;
            endcase
            gear = (cycle % 50) < 12;
            want = model_update(e, gear);
            update(e, gear, want, model_integrator, "random sequence");
            model_kp = kp;
            if (cycle % 37 == 36)
                kp = 10'($urandom_range(90, 260));
        end

        $display("tb_filter: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
