// Directed test of the PI filter: both gears, both signs, saturated weights, load and hold.
`timescale 1ns/1ps

module tb_filter;

    localparam int WEIGHTS = 3;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              load = 1'b0;
    logic              run = 1'b0;
    logic              acquire = 1'b0;
    logic [8:0]        code_hot = 9'b0_0001_0000;
    logic              zero_positive = 1'b0;
    logic              eight_positive = 1'b1;
    logic [9:0]        kp = 10'd166;           // 2.59 LSB per TDC step
    logic [10:0]       preset = 11'd1000;
    logic [10:0]       fine [WEIGHTS];

    int checks = 0;
    int failures = 0;

    // A middle weight, no integral action on saturated codes, and the widest step, all
    // with the widest acquisition gear (4 and 16).
    igla_pi_filter #(.SAT_WEIGHT (4), .ACQUIRE_P_SHIFT (2), .ACQUIRE_SATURATED_P_SHIFT (2), .ACQUIRE_I_SHIFT (4)) dut (
        .clk, .rst_n, .load, .run, .acquire, .code_hot, .zero_positive, .eight_positive,
        .kp, .preset, .fine (fine[0])
    );

    igla_pi_filter #(.SAT_WEIGHT (0), .ACQUIRE_P_SHIFT (2), .ACQUIRE_SATURATED_P_SHIFT (2), .ACQUIRE_I_SHIFT (4)) dut_zero (
        .clk, .rst_n, .load, .run, .acquire, .code_hot, .zero_positive, .eight_positive,
        .kp, .preset, .fine (fine[1])
    );

    igla_pi_filter #(.SAT_WEIGHT (8), .ACQUIRE_P_SHIFT (2), .ACQUIRE_SATURATED_P_SHIFT (2), .ACQUIRE_I_SHIFT (4)) dut_full (
        .clk, .rst_n, .load, .run, .acquire, .code_hot, .zero_positive, .eight_positive,
        .kp, .preset, .fine (fine[2])
    );

    always #5 clk = ~clk;

    function automatic int weight(input int unit);
        case (unit)
            0:       return 4;
            1:       return 0;
            default: return 8;
        endcase
    endfunction

    // The integrators are checked in their own LSB of 2^-11, without the half LSB of
    // fine that the register carries.
    function automatic longint integrator(input int unit);
        case (unit)
            0:       return longint'(dut.integrator) - 1024;
            1:       return longint'(dut_zero.integrator) - 1024;
            default: return longint'(dut_full.integrator) - 1024;
        endcase
    endfunction

    // ERROR INPUT

    // A saturated error of +8 or -8 goes in on the code named by saturated_code, and
    // the sign given to that code follows the error.
    int saturated_code = 8;

    task automatic set_error(input int e);
        if (e == 8 || e == -8) begin
            code_hot       = (saturated_code == 8) ? 9'b1_0000_0000 : 9'b0_0000_0001;
            zero_positive  = (e > 0);
            eight_positive = (e > 0);
        end else begin
            code_hot       = 9'b1 << (e + 4);
            zero_positive  = 1'b0;
            eight_positive = 1'b1;
        end
    endtask

    int     want_fine [WEIGHTS];
    longint want_integrator [WEIGHTS];

    task automatic expect_state(input int fine_4, fine_0, fine_8,
                                input longint integrator_4, integrator_0, integrator_8,
                                input string what);
        want_fine       = '{fine_4, fine_0, fine_8};
        want_integrator = '{integrator_4, integrator_0, integrator_8};
        for (int unit = 0; unit < WEIGHTS; unit++) begin
            checks++;
            if (fine[unit] !== 11'(want_fine[unit]) || integrator(unit) != want_integrator[unit]) begin
                failures++;
                $display("FAIL %s, weight %0d: fine %0d integrator %0d, expected %0d %0d",
                         what, weight(unit), fine[unit], integrator(unit), want_fine[unit],
                         want_integrator[unit]);
            end
        end
    endtask

    // The integrator takes the step of each sample one edge after fine. Expected values
    // are given for weights 4, 0 and 8 in that order.
    task automatic update(input int e, input logic gear, input int fine_4, fine_0, fine_8,
                          input longint integrator_4, integrator_0, integrator_8,
                          input string what);
        set_error(e);
        acquire = gear;
        run     = 1'b1;
        @(posedge clk);
        #1;
        expect_state(fine_4, fine_0, fine_8, integrator_4, integrator_0, integrator_8, what);
    endtask

    task automatic load_preset(input int value);
        run    = 1'b0;
        load   = 1'b1;
        preset = 11'(value);
        @(posedge clk);
        #1;
        load = 1'b0;
    endtask

    // MODEL FOR THE RANDOM SEQUENCE

    longint model_integrator [WEIGHTS];
    longint model_step [WEIGHTS];
    longint model_kp;               // kp as registered by the filter
    int     seed = 7;

    int model_fine [WEIGHTS];

    function automatic void model_update(input int e, input logic gear);
        longint level;

        for (int unit = 0; unit < WEIGHTS; unit++) begin
            level = (model_integrator[unit] >>> 5) + 32 - model_kp * e * (gear ? 4 : 1);
            model_fine[unit] = (level < 0) ? 0 : int'(level >>> 6);
            if (model_fine[unit] > 2047)
                model_fine[unit] = 2047;

            model_integrator[unit] += model_step[unit];
            if (model_integrator[unit] < 0)
                model_integrator[unit] = 0;
            if (model_integrator[unit] > 4193279)
                model_integrator[unit] = 4193279;

            if (e == 8 || e == -8)
                model_step[unit] = -model_kp * weight(unit) * (e / 8) * (gear ? 16 : 1);
            else
                model_step[unit] = -model_kp * e * (gear ? 16 : 1);
        end
    endfunction

    initial begin
        repeat (2) @(posedge clk);
        #1;
        rst_n = 1'b1;

        // preset load
        load_preset(1000);
        expect_state( 1000,  1000,  1000,  2048000,  2048000,  2048000, "preset load");

        // tracking gear: kp and kp/32
        update( 2, 1'b0,   995,   995,   995,  2048000,  2048000,  2048000, "tracking, e = +2");
        update( 0, 1'b0,  1000,  1000,  1000,  2047668,  2047668,  2047668, "tracking, e = 0 after +2");
        update(-3, 1'b0,  1008,  1008,  1008,  2047668,  2047668,  2047668, "tracking, e = -3");

        // acquisition gear: 4 kp and 16 kp/32
        update( 2, 1'b1,   979,   979,   979,  2048166,  2048166,  2048166, "acquisition, e = +2 after -3");
        update(-2, 1'b1,  1021,  1021,  1021,  2042854,  2042854,  2042854, "acquisition, e = -2 after +2");

        // saturated codes weigh 8 in the proportional path and SAT_WEIGHT in the
        // integrator, each end taken with both signs
        saturated_code = 8;
        update( 8, 1'b1,   914,   914,   914,  2048166,  2048166,  2048166, "acquisition, +8 on code 8");
        saturated_code = 0;
        update(-8, 1'b0,  1021,  1021,  1021,  2037542,  2048166,  2026918, "tracking, -8 on code 0");
        saturated_code = 8;
        update( 8, 1'b0,   974,   979,   969,  2038206,  2048166,  2028246, "tracking, +8 on code 8");
        saturated_code = 0;
        update(-8, 1'b1,  1078,  1083,  1073,  2037542,  2048166,  2026918, "acquisition, -8 on code 0");
        update( 0, 1'b0,   995,  1000,   990,  2048166,  2048166,  2048166, "tracking, e = 0 after -8");
        update( 0, 1'b0,  1000,  1000,  1000,  2048166,  2048166,  2048166, "tracking, e = 0 again");
        update( 8, 1'b0,   979,   979,   979,  2048166,  2048166,  2048166, "tracking, +8 on code 0");
        saturated_code = 8;
        update(-8, 1'b0,  1021,  1021,  1021,  2047502,  2048166,  2046838, "tracking, -8 on code 8");
        update( 0, 1'b0,  1000,  1000,   999,  2048166,  2048166,  2048166, "tracking, e = 0 after -8 on code 8");

        // hold: neither load nor run keeps fine, the integrator and the pending step
        update(-2, 1'b1,  1021,  1021,  1021,  2048166,  2048166,  2048166, "acquisition, e = -2 before the hold");
        run = 1'b0;
        set_error(3);
        repeat (5) @(posedge clk);
        #1;
        expect_state( 1021,  1021,  1021,  2048166,  2048166,  2048166, "hold over 5 cycles");
        update( 0, 1'b0,  1000,  1000,  1000,  2053478,  2053478,  2053478, "first update after the hold");

        // load wins over run
        load   = 1'b1;
        preset = 11'd700;
        update( 3, 1'b1,   700,   700,   700,  1433600,  1433600,  1433600, "load with run");
        load = 1'b0;

        // widest saturated step: 8 x 1023 x 16 in the integrator
        kp = 10'd1023;
        @(posedge clk);
        load_preset(1500);
        update(-8, 1'b1,  2012,  2012,  2012,  3072000,  3072000,  3072000, "kp 1023, -8 in acquisition");
        update( 0, 1'b0,  1500,  1500,  1500,  3137472,  3072000,  3202944, "kp 1023, e = 0 after -8");
        update( 0, 1'b0,  1532,  1500,  1564,  3137472,  3072000,  3202944, "kp 1023, step applied");
        kp = 10'd166;
        @(posedge clk);

        // clamps at both ends
        load_preset(3);
        update( 3, 1'b1,     0,     0,     0,     6144,     6144,     6144, "clamp at 0");
        update( 0, 1'b0,     3,     3,     3,        0,        0,        0, "integrator clamped at 0");
        update( 0, 1'b0,     0,     0,     0,        0,        0,        0, "held at 0");
        load_preset(2045);
        update(-3, 1'b1,  2047,  2047,  2047,  4188160,  4188160,  4188160, "clamp at 2047");
        update( 0, 1'b0,  2045,  2045,  2045,  4193279,  4193279,  4193279,
                "integrator clamped half an LSB below the top");
        update( 0, 1'b0,  2047,  2047,  2047,  4193279,  4193279,  4193279, "held at 2047");

        // random errors against the model
        load_preset(1024);
        for (int unit = 0; unit < WEIGHTS; unit++) begin
            model_integrator[unit] = 1024 * 2048;
            model_step[unit] = 0;
        end
        model_kp = kp;
        void'($urandom(seed));
        for (int cycle = 0; cycle < 400; cycle++) begin
            int   e;
            logic gear;

            case ($urandom_range(0, 8))
                0:       e = 8;
                1:       e = -8;
                default: e = $urandom_range(0, 6) - 3;
            endcase
            gear = (cycle % 50) < 12;
            model_update(e, gear);
            saturated_code = (cycle % 2) ? 0 : 8;
            update(e, gear, model_fine[0], model_fine[1], model_fine[2], model_integrator[0],
                   model_integrator[1], model_integrator[2], $sformatf("random sequence, cycle %0d", cycle));
            model_kp = kp;
            if (cycle % 37 == 36)
                kp = 10'($urandom_range(90, 260));
        end

        $display("tb_filter: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
