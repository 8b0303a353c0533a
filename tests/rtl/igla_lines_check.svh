// Check of the DAC lines against fine on every falling edge, in every state and under the overrides.

function automatic logic [31:1] segments_of(input logic [10:0] code);
    logic [31:1] lines;
    for (int k = 1; k < 32; k++)
        lines[k] = int'(code[10:6]) >= k;
    return lines;
endfunction

always @(negedge ref_clk)
    if (!$isunknown(fine)) begin
        checks++;
        if (fine_line !== fine[5:0] || fine_line_b !== ~fine[5:0]
            || seg !== segments_of(fine) || seg_b !== ~segments_of(fine)) begin
            failures++;
            $display("FAIL DAC lines at fine %0d: %b %b, complements %b %b",
                     fine, seg, fine_line, seg_b, fine_line_b);
        end
    end
