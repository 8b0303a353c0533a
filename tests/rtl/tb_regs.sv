// Directed test of the igla_ctrl register map through the bus.
`timescale 1ns/1ps

module tb_regs;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic [7:0]  tdc_q = 8'b0000_1111;
    logic        div_clk = 1'b0;
    logic        presc_clk = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [3:0]  paddr = '0;
    logic [15:0] pwdata = '0;
    logic [15:0] prdata;

    logic [3:0]  band;
    logic [10:0] fine;
    logic [5:0]  fine_line;
    logic [5:0]  fine_line_b;
    logic [31:1] seg;
    logic [31:1] seg_b;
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

    igla_ctrl dut (.*);

    `include "igla_bus.svh"
    `include "igla_lines_check.svh"

    always #5 ref_clk = ~ref_clk;

    logic [15:0] data;

    initial begin
        rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #2;
        rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);

        // RESET VALUES

        expect_register(4'h0, 16'h0001, "CTRL after reset");
        expect_register(4'h1, 10, "DIV_N after reset");
        expect_register(4'h2, 0, "BAND_OVR after reset");
        expect_register(4'h3, 0, "FINE_OVR after reset");
        expect_register(4'h4, 16'h0001, "STATUS in BIAS");
        expect_register(4'h5, 0, "BAND after reset");
        expect_register(4'h6, 1024, "FINE after reset");
        expect_register(4'h7, 0, "CAL_COUNT after reset");
        expect_register(4'h8, 0, "GAIN_LOW after reset");
        expect_register(4'h9, 0, "GAIN_HIGH after reset");
        expect_register(4'hA, 0, "KP after reset");
        expect_register(4'hB, 32, "BIAS_WAIT after reset");
        for (int address = 12; address < 16; address++)
            expect_register(4'(address), 0, $sformatf("unmapped address %0d", address));

        // WRITABLE BITS

        bus_write(4'h0, 16'hFFFC);
        expect_register(4'h0, 16'h001C, "CTRL bits 2 to 4 only");
        expect_register(4'h4, 16'h0000, "STATUS in IDLE");
        bus_write(4'h2, 16'hFFFF);
        expect_register(4'h2, 16'h000F, "BAND_OVR width");
        bus_write(4'h3, 16'hFFFF);
        expect_register(4'h3, 16'h07FF, "FINE_OVR width");
        bus_write(4'h7, 16'hFFFF);
        expect_register(4'h7, 16'h0FFF, "CAL_COUNT written, read under cal_override");
        bus_write(4'h8, 16'h0123);
        expect_register(4'h8, 16'h0123, "GAIN_LOW written");
        bus_write(4'h9, 16'h0456);
        expect_register(4'h9, 16'h0456, "GAIN_HIGH written");
        bus_write(4'hB, 16'hFFFF);
        expect_register(4'hB, 16'h003F, "BIAS_WAIT width");
        bus_write(4'h0, 16'h0000);
        expect_register(4'h7, 0, "CAL_COUNT reads the measured count without cal_override");
        expect_register(4'h8, 0, "GAIN_LOW reads the measured count without cal_override");

        // READ-ONLY REGISTERS

        bus_write(4'h5, 16'hFFFF);
        bus_write(4'h6, 16'hFFFF);
        bus_write(4'hA, 16'hFFFF);
        expect_register(4'h5, band, "BAND ignores writes");
        expect_register(4'h6, fine, "FINE ignores writes");
        expect_register(4'hA, 0, "KP ignores writes");
        bus_write(4'h4, 16'hFFFF);
        expect_register(4'h4, 0, "STATUS ignores writes to its other bits");

        // DIVIDER RATIO

        for (int ratio = 0; ratio < 16; ratio++) begin
            bus_write(4'h1, 16'd8);
            bus_write(4'h4, 16'h0100);
            bus_write(4'h1, 16'(ratio));
            if (ratio >= 6 && ratio <= 10) begin
                expect_register(4'h1, ratio, $sformatf("ratio %0d taken", ratio));
                expect_register(4'h4, 0, $sformatf("ratio %0d not flagged", ratio));
            end else begin
                expect_register(4'h1, 8, $sformatf("ratio %0d refused", ratio));
                expect_register(4'h4, 16'h0100, $sformatf("ratio %0d flagged", ratio));
            end
        end
        bus_write(4'h1, 16'h0017);
        expect_register(4'h1, 8, "ratio with upper bits set refused");
        expect_register(4'h4, 16'h0100, "upper bits flagged");
        bus_write(4'h4, 16'h0020);
        expect_register(4'h4, 16'h0100, "err_ratio kept by writing bit 5");
        bus_write(4'h4, 16'h0100);
        expect_register(4'h4, 0, "err_ratio cleared by writing 1");
        expect_value(div_n, 10, "div_n output waits for SEARCH");

        // BUS TIMING

        // The setup cycle alone must not write, and prdata returns to 0 after a read.
        @(posedge ref_clk);
        #1;
        psel   = 1'b1;
        pwrite = 1'b1;
        paddr  = 4'h2;
        pwdata = 16'h0005;
        @(posedge ref_clk);
        #1;
        psel   = 1'b0;
        pwrite = 1'b0;
        expect_register(4'h2, 16'h000F, "no write without penable");
        bus_read(4'hB, data);
        #1;
        expect_value(prdata, 0, "prdata idle after a read");
        expect_value(data, 16'h003F, "read data in the access cycle");

        $display("tb_regs: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
