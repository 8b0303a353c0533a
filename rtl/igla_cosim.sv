// Bench-side wrapper that packs igla_ctrl into the bit vectors of d_cosim.
`timescale 1ps/1ps

// Hidden from synthesis, which reads every file in rtl/.
`ifndef SYNTHESIS

// The outputs leave in four vectors of at most 32 bits, the DAC lines first. Icarus
// hands the ports to ngspice in the order declared here.
module igla_cosim (
    input  logic [0:11] din,
    output logic [0:11] dout_fine,      // fine0 to fine5, then fine0_b to fine5_b
    output logic [0:30] dout_seg,       // seg1 to seg31
    output logic [0:30] dout_seg_b,     // seg1_b to seg31_b
    output logic [0:18] dout
);

    // SETTINGS

    // d_cosim ports carry at most 32 bits, and ngspice mangles parameters and file
    // names inside sim_args. The configuration is therefore a file of settings that
    // the deck puts in its run folder (igla_settings.txt, or the file given by
    // +settings=FILE), one a line, with decimal or 0x hex numbers:
    //   write ADDR VALUE   performed on the bus in order, after the reset
    //   load ADDR VALUE    placed in the register as the reset releases
    localparam int MAX_WRITES = 64;

    logic [3:0]  write_address [MAX_WRITES];
    logic [15:0] write_value [MAX_WRITES];
    int          write_count;
    logic [3:0]  load_address [MAX_WRITES];
    logic [15:0] load_value [MAX_WRITES];
    int          load_count;

    // Icarus aborts under ngspice on string variables, so words are read into packed
    // vectors and the numbers are parsed by hand.
    function automatic longint parse_number(input logic [8*16-1:0] text, input string what);
        longint value;
        int     first;
        int     base;
        logic [7:0] character;

        first = 15;
        while (first > 0 && text[8*first +: 8] == 8'h00)
            first--;
        base = 10;
        if (first >= 2 && text[8*first +: 8] == "0"
            && (text[8*(first-1) +: 8] == "x" || text[8*(first-1) +: 8] == "X")) begin
            base = 16;
            first -= 2;
        end
        if (text[8*first +: 8] == 8'h00)
            $fatal(1, "igla_cosim: empty %s", what);

        value = 0;
        for (int index = first; index >= 0; index--) begin
            character = text[8*index +: 8];
            if (character >= "0" && character <= "9")
                value = value * base + (character - "0");
            else if (base == 16 && character >= "a" && character <= "f")
                value = value * base + (character - "a" + 10);
            else if (base == 16 && character >= "A" && character <= "F")
                value = value * base + (character - "A" + 10);
            else
                $fatal(1, "igla_cosim: %s is not a number: %0s", what, text);
        end
        return value;
    endfunction

    string           path;
    logic [8*16-1:0] word;
    logic [8*16-1:0] address_text;
    logic [8*16-1:0] value_text;
    longint          address;
    longint          value;
    integer          file;

    initial begin
        write_count = 0;
        load_count  = 0;
        if (!$value$plusargs("settings=%s", path))
            path = "igla_settings.txt";
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "igla_cosim: cannot open %s", path);

        while ($fscanf(file, "%s", word) == 1) begin
            if (word != "write" && word != "load")
                $fatal(1, "igla_cosim: unknown line starting %0s in %s", word, path);
            if ($fscanf(file, "%s %s", address_text, value_text) != 2)
                $fatal(1, "igla_cosim: %0s without an address and a value in %s", word, path);
            address = parse_number(address_text, "address");
            value   = parse_number(value_text, "value");
            if (address > 15 || value > 16'hFFFF)
                $fatal(1, "igla_cosim: %0s %0d %0d out of range", word, address, value);
            if (word == "load") begin
                if (load_count == MAX_WRITES)
                    $fatal(1, "igla_cosim: more than %0d loads in %s", MAX_WRITES, path);
                check_load(4'(address), 16'(value));
                load_address[load_count] = 4'(address);
                load_value[load_count]   = 16'(value);
                $display("igla_cosim: load 0x%h 0x%h", load_address[load_count], load_value[load_count]);
                load_count++;
            end else begin
                if (write_count == MAX_WRITES)
                    $fatal(1, "igla_cosim: more than %0d writes in %s", MAX_WRITES, path);
                write_address[write_count] = 4'(address);
                write_value[write_count]   = 16'(value);
                $display("igla_cosim: write 0x%h 0x%h", write_address[write_count], write_value[write_count]);
                write_count++;
            end
        end
        $fclose(file);
    end

    // A load goes only to a settings register, with a value that a write would keep
    // whole, so that it gives the state that the same write would give.
    task automatic check_load(input logic [3:0] address, input logic [15:0] value);
        case (address)
            4'h0: if (value > 16'h1F) $fatal(1, "igla_cosim: CTRL load 0x%h has unused bits set", value);
            4'h1: if (value < 6 || value > 10) $fatal(1, "igla_cosim: DIV_N load %0d outside 6 to 10", value);
            4'h2: if (value > 15) $fatal(1, "igla_cosim: BAND_OVR load %0d too wide", value);
            4'h3: if (value > 2047) $fatal(1, "igla_cosim: FINE_OVR load %0d too wide", value);
            4'h7, 4'h8, 4'h9: if (value > 4095) $fatal(1, "igla_cosim: count load %0d too wide", value);
            4'hB: if (value > 63) $fatal(1, "igla_cosim: BIAS_WAIT load %0d too wide", value);
            default: $fatal(1, "igla_cosim: register 0x%h cannot be loaded", address);
        endcase
    endtask

    // INPUT VECTOR

    logic       ref_clk;
    logic       rst_n;
    logic [7:0] tdc_q;
    logic       div_clk;
    logic       presc_clk;

    assign ref_clk   = din[0];
    assign rst_n     = din[1];
    assign tdc_q     = din[2:9];    // din[2] is tdc_q[7]
    assign div_clk   = din[10];
    assign presc_clk = din[11];

    // BUS MASTER

    // The first setup cycle starts on the third rising edge after rst_n rises. Each
    // write takes a setup and an access cycle.
    logic        psel;
    logic        penable;
    logic        pwrite;
    logic [3:0]  paddr;
    logic [15:0] pwdata;
    logic [15:0] prdata;
    int          edges;
    int          next_write;

    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            edges      <= 0;
            next_write <= 0;
            psel       <= 1'b0;
            penable    <= 1'b0;
            pwrite     <= 1'b0;
            paddr      <= '0;
            pwdata     <= '0;
        end else begin
            if (edges < 3)
                edges <= edges + 1;

            if (psel && !penable) begin
                penable <= 1'b1;
            end else if ((edges >= 2 || psel) && next_write < write_count) begin
                psel       <= 1'b1;
                penable    <= 1'b0;
                pwrite     <= 1'b1;
                paddr      <= write_address[next_write];
                pwdata     <= write_value[next_write];
                next_write <= next_write + 1;
            end else begin
                psel    <= 1'b0;
                penable <= 1'b0;
                pwrite  <= 1'b0;
            end
        end
    end

    // REGISTER LOADS

    // The loads are placed on the first falling ref_clk edge after the reset
    // synchroniser releases, half a cycle ahead of the sequencer's first step out of
    // IDLE. They skip the bus cycles of the writes, which are plain reference cycles
    // of the transistor runs.
    always @(posedge dut.reset_n) begin
        @(negedge ref_clk);
        for (int index = 0; index < load_count; index++) begin
            case (load_address[index])
                4'h0: {dut.regs.cal_override, dut.regs.fine_override, dut.regs.band_override,
                       dut.regs.standby, dut.regs.enable} = load_value[index][4:0];
                4'h1: dut.regs.div_n          = load_value[index][3:0];
                4'h2: dut.regs.band_set       = load_value[index][3:0];
                4'h3: dut.regs.fine_set       = load_value[index][10:0];
                4'h7: dut.regs.ring_count_set = load_value[index][11:0];
                4'h8: dut.regs.low_count_set  = load_value[index][11:0];
                4'h9: dut.regs.high_count_set = load_value[index][11:0];
                4'hB: dut.regs.bias_wait      = load_value[index][5:0];
                default: ;
            endcase
        end
        if (load_count > 0)
            $display("igla_cosim: %0d registers loaded at %0t ps", load_count, $time);
    end

    // DUT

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

    igla_ctrl dut (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .tdc_q         (tdc_q),
        .div_clk       (div_clk),
        .presc_clk     (presc_clk),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .band          (band),
        .fine          (fine),
        .fine_line     (fine_line),
        .fine_line_b   (fine_line_b),
        .seg           (seg),
        .seg_b         (seg_b),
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

    // The loop bench reads the gain that the RTL computed from this line.
    always @(posedge dut.run)
        $display("igla_cosim: TRACK at %0t ps with band %0d fine %0d kp %0d",
                 $time, band, fine, dut.kp);

    // OUTPUT VECTORS

    always_comb begin
        for (int index = 0; index < 6; index++) begin
            dout_fine[index]     = fine_line[index];
            dout_fine[index + 6] = fine_line_b[index];
        end
        for (int k = 1; k < 32; k++) begin
            dout_seg[k - 1]   = seg[k];
            dout_seg_b[k - 1] = seg_b[k];
        end
    end

    assign dout[0:3]   = band;      // dout[0] is band[3]
    assign dout[4:7]   = div_n;     // dout[4] is div_n[3]
    assign dout[8]     = div_rst;
    assign dout[9]     = dco_start_req;
    assign dout[10]    = dco_en;
    assign dout[11]    = tdc_en;
    assign dout[12]    = bias_en;
    assign dout[13]    = cal_en;
    assign dout[14]    = out_en;
    assign dout[15]    = lock;
    assign dout[16]    = lock_lost;
    assign dout[17]    = err_search;
    assign dout[18]    = err_cal;

endmodule

`endif
