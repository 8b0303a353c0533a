// Fine code from the wrapper's DAC line vectors, or -1 when the segments are not a
// thermometer code or a complement is not the inverse of its line.
function automatic int line_code();
    int code;
    code = 0;
    for (int index = 0; index < 6; index++) begin
        if (dout_fine[index + 6] !== ~dout_fine[index])
            return -1;
        code += dout_fine[index] ? 1 << index : 0;
    end
    for (int k = 1; k < 32; k++) begin
        if (dout_seg_b[k - 1] !== ~dout_seg[k - 1] || (k > 1 && dout_seg[k - 1] && !dout_seg[k - 2]))
            return -1;
        code += dout_seg[k - 1] ? 64 : 0;
    end
    return code;
endfunction
