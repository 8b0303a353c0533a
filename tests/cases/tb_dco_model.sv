// DCO model alone: a start at a held code, then a carry and a tracking step, with every rising edge printed.
`timescale 1fs/1fs

module tb_dco_model;

    logic        bias_ok = 1'b1, dco_en = 1'b1, dco_start = 1'b0;
    logic [3:0]  band = 4'd0;
    logic [10:0] fine = 11'd1000;
    logic        dco_clk;

    igla_dco_model dco (.*);

    always @(posedge dco_clk)
        $display("edge %.3f", $realtime);

    initial begin
        dco.add_point(0, 0, 0.9e9);
        dco.add_point(0, 2047, 1.1e9);
        dco.start_delay_s = 0.5e-9;
        dco.drift_cycle_s = 10e-9;
        dco.add_start_drift(0.0);
        dco.add_start_drift(1e-3);
        dco.add_start_drift(3e-3);
        dco.add_step_response(0.25);
        dco.add_step_response(0.75);
        dco.add_change_glitch(1023, 1024, -4e-12);
        dco.add_change_glitch(1024, 1023, -6e-12);
        dco.add_change_glitch(1855, 1856, -2e-12);
        dco.add_change_glitch(1027, 1028, 1e-12);
        dco.add_change_glitch(1028, 1027, 0.5e-12);
        dco.add_change_glitch(1027, 1035, -3e-12);

        #1e6 dco_start = 1'b1;
        #45e6 fine = 11'd1100;
        #20e6 fine = 11'd1101;
        #20e6 $finish;
    end

endmodule
