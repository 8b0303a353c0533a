// Start retimer: dco_start follows dco_start_req on the next ref_tdc edge.
`timescale 1fs/1fs

module igla_retimer_model (
    input  logic ref_tdc,
    input  logic dco_start_req,
    output logic dco_start
);

    real delay_s       = 0.0;
    real extra_delay_s = 0.0;       // a case moves the start offset

    int clears = 0;

    initial dco_start = 1'b0;

    task automatic rise(input int mine);
        #((delay_s + extra_delay_s) * 1e15);
        if (clears == mine)
            dco_start = 1'b1;
    endtask

    // The cell is a dfrtp whose D and reset are both the request, so a low request
    // clears the start at once, a rise still in flight included.
    always @(negedge dco_start_req) begin
        clears++;
        dco_start = 1'b0;
    end

    always @(posedge ref_tdc)
        if (dco_start_req === 1'b1 && dco_start !== 1'b1)
            fork
                rise(clears);
            join_none

endmodule
