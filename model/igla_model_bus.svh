    task automatic bus_write(input logic [3:0] address, input logic [15:0] data);
        @(posedge model.ref_clk);
        #1e6;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b1;
        paddr   = address;
        pwdata  = data;
        @(posedge model.ref_clk);
        #1e6;
        penable = 1'b1;
        @(posedge model.ref_clk);
        #1e6;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic bus_read(input logic [3:0] address, output logic [15:0] data);
        @(posedge model.ref_clk);
        #1e6;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = address;
        @(posedge model.ref_clk);
        #1e6;
        penable = 1'b1;
        @(negedge model.ref_clk);
        data = prdata;
        @(posedge model.ref_clk);
        #1e6;
        psel    = 1'b0;
        penable = 1'b0;
    endtask
