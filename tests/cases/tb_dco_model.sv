// DCO model alone: a start at a held code, then a carry and a tracking step, or with +wake a standby and two restarts, with every rising edge printed.
`timescale 1fs/1fs

module tb_dco_model;

    logic        bias_ok = 1'b1, dco_en = 1'b1, dco_start = 1'b0;
    logic [3:0]  band = 4'd0;
    logic [5:0]  fine_line, fine_line_b;
    logic [31:1] seg, seg_b;
    logic        dco_clk;

    igla_dco_model dco (.*);

    // DAC lines of a code, as the logic drives them
    task automatic set_code(input int code);
        fine_line   = 6'(code % 64);
        fine_line_b = ~fine_line;
        for (int k = 1; k < 32; k++)
            seg[k] = (code / 64) >= k;
        seg_b = ~seg;
    endtask

    // +fault=segment lowers a segment line under a higher one, +fault=complement raises
    // a complement together with its line, each after the code step.
    string fault;

    initial set_code(1000);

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
        dco.add_change_glitch(1026, 1027, 2e-12);
        dco.add_change_glitch(1028, 1027, 0.5e-12);
        dco.add_change_glitch(1027, 1035, -3e-12);

        if ($test$plusargs("wake")) begin
            dco.add_wake_drift(-2e-3);
            dco.add_wake_drift(-1e-3);
            #1e6 dco_start = 1'b1;
            // standby, then a wake that runs on the held gates
            #30e6 dco_start = 1'b0;
            dco_en = 1'b0;
            #20e6 dco_en = 1'b1;
            #10e6 dco_start = 1'b1;
            // a stop and start with dco_en held high, as between counting windows
            #40e6 dco_start = 1'b0;
            #10e6 dco_start = 1'b1;
            #40e6 $finish;
        end
        #1e6 dco_start = 1'b1;
        #45e6 set_code(1100);
        if ($value$plusargs("fault=%s", fault)) begin
            #10e6;
            if (fault == "segment")
                seg[3] = 1'b0;
            else if (fault == "complement")
                fine_line_b[2] = fine_line[2];
            else
                $fatal(1, "tb_dco_model: unknown fault %s", fault);
            #10e6 $finish;
        end
        #20e6 set_code(1101);
        #20e6 $finish;
    end

endmodule
