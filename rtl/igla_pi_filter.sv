// Proportional-integral loop filter driving the fine DCO code.
module igla_pi_filter #(
    parameter int SAT_WEIGHT      = 5,  // integrator weight of a saturated code, TDC steps
    parameter int ACQUIRE_P_SHIFT = 2,  // proportional gain of the acquisition gear, log2
    parameter int ACQUIRE_SATURATED_P_SHIFT = 1,  // the same for a saturated code
    parameter int ACQUIRE_I_SHIFT = 3   // integral gain of the acquisition gear, log2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,           // integrator and fine from preset
    input  logic        run,            // update from the code
    input  logic        acquire,
    input  logic [8:0]  code_hot,
    input  logic        zero_positive,
    input  logic        eight_positive,
    input  logic [9:0]  kp,             // tracking LSB per TDC step, 4.6 fixed point
    input  logic [10:0] preset,
    output logic [10:0] fine,
    output logic [5:0]  fine_line,      // fine[5:0] for the DAC
    output logic [5:0]  fine_line_b,
    output logic [31:1] seg,            // seg[k] = fine[10:6] >= k
    output logic [31:1] seg_b
);

    // The integrator carries 11 fractional bits, so ki = kp / 32 is exact in its own LSB
    // and the 6 bits of kp apply unchanged. The proportional term is in units of 2^-6.
    // The register holds the integrator plus half a fine LSB, so that truncating it
    // rounds fine to nearest without another adder. Its top clamp sits half an LSB
    // below full scale as a result.
    localparam int FRACTION   = 11;
    localparam int INTEG_BITS = 11 + FRACTION;
    localparam logic [INTEG_BITS-1:0] INTEG_MIN = INTEG_BITS'(1) << (FRACTION - 1);
    localparam logic [INTEG_BITS-1:0] INTEG_MAX = '1;

    logic [INTEG_BITS-1:0] integrator;

    if (SAT_WEIGHT < 0 || SAT_WEIGHT > 8) begin : check_weight
        $error("igla_pi_filter: SAT_WEIGHT must lie between 0 and 8");
    end

    if (ACQUIRE_P_SHIFT < 0 || ACQUIRE_P_SHIFT > 2 || ACQUIRE_SATURATED_P_SHIFT < 0 || ACQUIRE_SATURATED_P_SHIFT > 2
        || ACQUIRE_I_SHIFT < 0 || ACQUIRE_I_SHIFT > 4) begin : check_gear
        $error("igla_pi_filter: the acquisition gear shifts must lie within 0 to 2 and 0 to 4");
    end

    // GAIN MULTIPLES

    logic [9:0]  kp_q;
    logic [11:0] kp3_q;
    logic [12:0] kp_saturated_q;    // kp times SAT_WEIGHT
    logic [12:0] multiple [4];      // kp times 1, 2, 3 and 8

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kp_q           <= '0;
            kp3_q          <= '0;
            kp_saturated_q <= '0;
        end else begin
            kp_q           <= kp;
            kp3_q          <= 12'(kp) + {1'b0, kp, 1'b0};
            kp_saturated_q <= 13'(kp) * 13'(SAT_WEIGHT);
        end
    end

    assign multiple[0] = 13'(kp_q);
    assign multiple[1] = 13'(kp_q) << 1;
    assign multiple[2] = 13'(kp3_q);
    assign multiple[3] = 13'(kp_q) << 3;

    // PROPORTIONAL CANDIDATES

    // The code arrives half a cycle before the update, which leaves time for a select
    // but not for an adder. fine is therefore computed here for every possible error
    // (e = +m lowers it, e = -m raises it) and the code only picks one.
    function automatic logic [10:0] clamp_fine(input logic signed [19:0] sum);
        if (sum < 0)
            return 11'd0;
        else if (sum[19:6] > 14'd2047)
            return 11'd2047;
        else
            return sum[16:6];
    endfunction

    logic [16:0] level;             // integrator in units of 2^-6
    logic [10:0] lower_fine [4];
    logic [10:0] raise_fine [4];
    logic [10:0] candidate [9];

    assign level = integrator[INTEG_BITS-1:FRACTION-6];

    // A saturated code gets the smaller acquisition factor. With two cycles of latency
    // its kick must not carry the phase across the TDC's range before the next one,
    // while an in-range code needs the full factor to follow the DCO's start drift.
    for (genvar m = 0; m < 4; m++) begin : gain
        localparam int SHIFT = m == 3 ? ACQUIRE_SATURATED_P_SHIFT : ACQUIRE_P_SHIFT;

        logic [14:0] proportional;

        assign proportional  = acquire ? 15'(multiple[m]) << SHIFT : 15'(multiple[m]);
        assign lower_fine[m] = clamp_fine($signed({3'b0, level}) - $signed({5'b0, proportional}));
        assign raise_fine[m] = clamp_fine($signed({3'b0, level}) + $signed({5'b0, proportional}));
    end

    assign candidate[0] = zero_positive  ? lower_fine[3] : raise_fine[3];
    assign candidate[1] = raise_fine[2];
    assign candidate[2] = raise_fine[1];
    assign candidate[3] = raise_fine[0];
    assign candidate[4] = integrator[INTEG_BITS-1:FRACTION];
    assign candidate[5] = lower_fine[0];
    assign candidate[6] = lower_fine[1];
    assign candidate[7] = lower_fine[2];
    assign candidate[8] = eight_positive ? lower_fine[3] : raise_fine[3];

    logic [10:0] fine_next;

    always_comb begin
        fine_next = '0;
        for (int code = 0; code < 9; code++)
            fine_next = fine_next | ({11{code_hot[code]}} & candidate[code]);
    end

    // DAC LINES

    // Every line and its complement are loaded from the next code of fine, so the DAC
    // switches on the same edge as fine. Each segment line compares five bits with a
    // constant, which adds a few gates to the select's path.
    function automatic logic [31:1] segments(input logic [10:0] code);
        logic [31:1] lines;
        for (int k = 1; k < 32; k++)
            lines[k] = code[10:6] >= 5'(k);
        return lines;
    endfunction

    localparam logic [10:0] RESET_FINE = 11'd1024;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_line   <= RESET_FINE[5:0];
            fine_line_b <= ~RESET_FINE[5:0];
            seg         <= segments(RESET_FINE);
            seg_b       <= ~segments(RESET_FINE);
        end else if (load) begin
            fine_line   <= preset[5:0];
            fine_line_b <= ~preset[5:0];
            seg         <= segments(preset);
            seg_b       <= ~segments(preset);
        end else if (run) begin
            fine_line   <= fine_next[5:0];
            fine_line_b <= ~fine_next[5:0];
            seg         <= segments(fine_next);
            seg_b       <= ~segments(fine_next);
        end
    end

    // INTEGRATOR STEP

    // The step of each sample is registered and reaches the integrator one edge later,
    // so the integrator adder has a full cycle.
    logic [12:0] chosen;
    logic [16:0] step;
    logic        step_lower;
    logic [16:0] step_q;
    logic        step_lower_q;

    // A saturated code moves the integrator at SAT_WEIGHT steps rather than 8, a weight
    // set from the model's sweep. The proportional path alone cannot pull in a 1 % drift.
    assign chosen = ({13{code_hot[3] | code_hot[5]}} & multiple[0])
                  | ({13{code_hot[2] | code_hot[6]}} & multiple[1])
                  | ({13{code_hot[1] | code_hot[7]}} & multiple[2])
                  | ({13{code_hot[0] | code_hot[8]}} & kp_saturated_q);

    assign step = acquire ? 17'(chosen) << ACQUIRE_I_SHIFT : 17'(chosen);

    assign step_lower = code_hot[5] | code_hot[6] | code_hot[7]
                      | (code_hot[0] & zero_positive) | (code_hot[8] & eight_positive);

    // While the loop does not run, the step into the adder is forced to zero instead of
    // holding the register, which keeps a mux out of the integrator loop. The integrator
    // always lies within its clamps, so it keeps its value.
    logic [16:0]        step_run;
    logic signed [23:0] integ_sum;

    assign step_run  = run ? step_q : '0;
    assign integ_sum = step_lower_q
                     ? $signed({2'b0, integrator}) - $signed({7'b0, step_run})
                     : $signed({2'b0, integrator}) + $signed({7'b0, step_run});

    // REGISTERS

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine         <= RESET_FINE;
            step_q       <= '0;
            step_lower_q <= 1'b0;
        end else if (load) begin
            fine         <= preset;
            step_q       <= '0;
            step_lower_q <= 1'b0;
        end else if (run) begin
            fine         <= fine_next;
            step_q       <= step;
            step_lower_q <= step_lower;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            integrator <= (INTEG_BITS'(RESET_FINE) << FRACTION) + INTEG_MIN;
        else if (load)
            integrator <= (INTEG_BITS'(preset) << FRACTION) + INTEG_MIN;
        else if (integ_sum < $signed({2'b0, INTEG_MIN}))
            integrator <= INTEG_MIN;
        else if (integ_sum > $signed({2'b0, INTEG_MAX}))
            integrator <= INTEG_MAX;
        else
            integrator <= integ_sum[INTEG_BITS-1:0];
    end

endmodule
