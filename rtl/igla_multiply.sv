// Sequential shift-and-add multiplier.
module igla_multiply #(
    parameter int WIDTH_A = 12,
    parameter int WIDTH_B = 12
) (
    input  logic                       clk,
    input  logic                       rst_n,
    input  logic                       start,
    input  logic [WIDTH_A-1:0]         a,
    input  logic [WIDTH_B-1:0]         b,
    output logic                       done,    // one cycle, product valid
    output logic [WIDTH_A+WIDTH_B-1:0] product
);

    logic                       busy;
    logic [WIDTH_A+WIDTH_B-1:0] addend;
    logic [WIDTH_B-1:0]         rest;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy    <= 1'b0;
            addend  <= '0;
            rest    <= '0;
            product <= '0;
            done    <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy    <= 1'b1;
                addend  <= (WIDTH_A+WIDTH_B)'(a);
                rest    <= b;
                product <= '0;
            end else if (busy) begin
                if (rest == '0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    if (rest[0])
                        product <= product + addend;
                    addend <= addend << 1;
                    rest   <= rest >> 1;
                end
            end
        end
    end

endmodule
