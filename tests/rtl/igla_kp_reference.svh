// Kp and preset references shared by the igla_ctrl testbenches.

// Integer references follow the rounding of the RTL, and the real ones the formulas
// with R = 1379 / 64 = 21.547 TDC steps and C = 360.
localparam longint KP_NUMERATOR = 957725;

function automatic longint divide_rounded(input longint numerator, input longint denominator);
    return (2 * numerator / denominator + 1) / 2;
endfunction

function automatic int kp_raw(input int ring, input int low, input int high);
    longint quotient;

    quotient = divide_rounded(KP_NUMERATOR, ring * (high - low));
    return quotient > 4095 ? 4095 : int'(quotient);
endfunction

function automatic int place_of(input int low, input int high);
    return 256 + int'(divide_rounded((256 - low) * 1536, high - low));
endfunction

function automatic int position_of_fine(input int code);
    return code < 256 ? 0 : code > 1792 ? 1536 : code - 256;
endfunction

function automatic int bend_of(input int position);
    return (position * (1536 - position) * 5) >> 15;
endfunction

function automatic int kp_scaled(input int raw, input int position);
    int rounded;

    rounded = (raw * (12544 + 5 * position) + 8192) >> 14;
    return rounded > 1023 ? 1023 : rounded;
endfunction

function automatic int preset_of(input int low, input int high);
    return place_of(low, high) - bend_of(place_of(low, high) - 256);
endfunction

function automatic int kp_of(input int ring, input int low, input int high);
    return kp_scaled(kp_raw(ring, low, high), place_of(low, high) - 256);
endfunction

function automatic real kp_exact(input int ring, input int low, input int high, input real position);
    return 20635976.0 / (1379.0 / 64.0 * ring * (high - low))
         * (1.0 - 360.0 / 1536.0 * (1.0 - 2.0 * position / 1536.0));
endfunction

function automatic real place_exact(input int low, input int high);
    return 256.0 + (256.0 - low) * 1536.0 / (high - low);
endfunction

function automatic real preset_exact(input int low, input int high);
    real u;

    u = (place_exact(low, high) - 256.0) / 1536.0;
    return place_exact(low, high) - 360.0 * u * (1.0 - u);
endfunction
