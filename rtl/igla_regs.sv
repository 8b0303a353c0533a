// Register block on the APB-like configuration bus.
module igla_regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,

    // STATUS
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        lock_lost_event,
    input  logic        err_search,
    input  logic        err_cal,
    input  logic [3:0]  band,
    input  logic [10:0] fine,
    input  logic [11:0] ring_count,     // counts in use
    input  logic [11:0] low_count,
    input  logic [11:0] high_count,
    input  logic [9:0]  kp,

    // SETTINGS
    output logic        enable,
    output logic        standby,
    output logic        band_override,
    output logic        fine_override,
    output logic        cal_override,
    output logic [3:0]  div_n,
    output logic [3:0]  band_set,
    output logic [10:0] fine_set,
    output logic [11:0] ring_count_set,
    output logic [11:0] low_count_set,
    output logic [11:0] high_count_set,
    output logic [5:0]  bias_wait,
    output logic        lock_lost,      // sticky, write 1 to clear
    output logic        err_ratio,      // sticky, write 1 to clear
    output logic        ratio_write,    // DIV_N took a valid ratio while enabled
    output logic        counts_stale    // GAIN_LOW or GAIN_HIGH written before the last ratio
);

    // ADDRESSES

    localparam logic [3:0] CTRL      = 4'h0;
    localparam logic [3:0] DIV_N     = 4'h1;
    localparam logic [3:0] BAND_OVR  = 4'h2;
    localparam logic [3:0] FINE_OVR  = 4'h3;
    localparam logic [3:0] STATUS    = 4'h4;
    localparam logic [3:0] BAND      = 4'h5;
    localparam logic [3:0] FINE      = 4'h6;
    localparam logic [3:0] CAL_COUNT = 4'h7;
    localparam logic [3:0] GAIN_LOW  = 4'h8;
    localparam logic [3:0] GAIN_HIGH = 4'h9;
    localparam logic [3:0] KP        = 4'hA;
    localparam logic [3:0] BIAS_WAIT = 4'hB;

    logic write;
    logic read_setup;
    logic ratio_ok;
    logic low_stale;
    logic high_stale;

    assign write      = psel & penable & pwrite;
    assign read_setup = psel & !penable & !pwrite;
    assign ratio_ok   = pwdata[15:4] == '0 && pwdata[3:0] >= 4'd6 && pwdata[3:0] <= 4'd10;


    // WRITES

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable         <= 1'b1;
            standby        <= 1'b0;
            band_override  <= 1'b0;
            fine_override  <= 1'b0;
            cal_override   <= 1'b0;
            div_n          <= 4'd10;
            band_set       <= '0;
            fine_set       <= '0;
            ring_count_set <= '0;
            low_count_set  <= '0;
            high_count_set <= '0;
            bias_wait      <= 6'd32;
            lock_lost      <= 1'b0;
            err_ratio      <= 1'b0;
            ratio_write    <= 1'b0;
            low_stale      <= 1'b0;
            high_stale     <= 1'b0;
        end else begin
            if (write) begin
                case (paddr)
                    CTRL: begin
                        enable        <= pwdata[0];
                        standby       <= pwdata[1];
                        band_override <= pwdata[2];
                        fine_override <= pwdata[3];
                        cal_override  <= pwdata[4];
                    end
                    DIV_N:     if (ratio_ok) div_n <= pwdata[3:0];
                    BAND_OVR:  band_set       <= pwdata[3:0];
                    FINE_OVR:  fine_set       <= pwdata[10:0];
                    CAL_COUNT: ring_count_set <= pwdata[11:0];
                    GAIN_LOW:  low_count_set  <= pwdata[11:0];
                    GAIN_HIGH: high_count_set <= pwdata[11:0];
                    BIAS_WAIT: bias_wait      <= pwdata[5:0];
                    default: ;
                endcase
            end

            // A new event wins over a clear written in the same cycle.
            if (lock_lost_event)
                lock_lost <= 1'b1;
            else if (write && paddr == STATUS && pwdata[5])
                lock_lost <= 1'b0;

            // One cycle after the edge that took the value, so that DIV_N reads it
            ratio_write <= write && paddr == DIV_N && ratio_ok && enable;

            if (write && paddr == DIV_N && !ratio_ok)
                err_ratio <= 1'b1;
            else if (write && paddr == STATUS && pwdata[8])
                err_ratio <= 1'b0;

            // Under cal_override the written gain counts belong to the ratio they were
            // measured at, so a new ratio marks them stale until each is written again.
            if (ratio_write && cal_override) begin
                low_stale  <= 1'b1;
                high_stale <= 1'b1;
            end else begin
                if (write && paddr == GAIN_LOW)
                    low_stale <= 1'b0;
                if (write && paddr == GAIN_HIGH)
                    high_stale <= 1'b0;
            end
        end
    end

    assign counts_stale = low_stale | high_stale;

    // READS

    // prdata is registered in the setup cycle, so it is valid through the access cycle
    // and reads 0 while the bus is idle.
    logic [15:0] read_value;

    always_comb begin
        case (paddr)
            CTRL:      read_value = {11'b0, cal_override, fine_override, band_override, standby, enable};
            DIV_N:     read_value = {12'b0, div_n};
            BAND_OVR:  read_value = {12'b0, band_set};
            FINE_OVR:  read_value = {5'b0, fine_set};
            STATUS:    read_value = {7'b0, err_ratio, err_cal, err_search, lock_lost, lock, state};
            BAND:      read_value = {12'b0, band};
            FINE:      read_value = {5'b0, fine};
            CAL_COUNT: read_value = {4'b0, ring_count};
            GAIN_LOW:  read_value = {4'b0, low_count};
            GAIN_HIGH: read_value = {4'b0, high_count};
            KP:        read_value = {6'b0, kp};
            BIAS_WAIT: read_value = {10'b0, bias_wait};
            default:   read_value = '0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            prdata <= '0;
        else if (read_setup)
            prdata <= read_value;
        else
            prdata <= '0;
    end

endmodule
