// Bias start-up: ibias is usable a fixed time after bias_en rises.
`timescale 1fs/1fs

module igla_bias_model (
    input  logic bias_en,
    output logic bias_ok
);

    real start_s = 0.0;

    int generation = 0;

    initial bias_ok = 1'b0;

    task automatic settle(input int mine);
        #(start_s * 1e15);
        if (generation == mine)
            bias_ok = 1'b1;
    endtask

    always @(bias_en) begin
        assert (!$isunknown(bias_en)) else $display("FAIL bias: bias_en unknown at %0t fs", $realtime);
        generation = generation + 1;
        bias_ok    = 1'b0;
        if (bias_en === 1'b1)
            fork
                settle(generation);
            join_none
    end

endmodule
