// Bus cycles and check counters shared by the igla_ctrl testbenches.

int checks = 0;
int failures = 0;

task automatic expect_value(input longint value, input longint want, input string what);
    checks++;
    if (value != want) begin
        failures++;
        $display("FAIL %s: %0d, expected %0d", what, value, want);
    end
endtask

task automatic expect_true(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
        failures++;
        $display("FAIL %s", what);
    end
endtask

// Inputs change 1 ns after the rising edge, as from a flop of the bus master.
task automatic bus_write(input logic [3:0] address, input logic [15:0] data);
    @(posedge ref_clk);
    #1;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    @(posedge ref_clk);
    #1;
    penable = 1'b1;
    @(posedge ref_clk);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
endtask

task automatic bus_read(input logic [3:0] address, output logic [15:0] data);
    @(posedge ref_clk);
    #1;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(posedge ref_clk);
    #1;
    penable = 1'b1;
    #3;
    data = prdata;
    @(posedge ref_clk);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
endtask

task automatic expect_register(input logic [3:0] address, input int want, input string what);
    logic [15:0] data;

    bus_read(address, data);
    expect_value(data, want, what);
endtask
