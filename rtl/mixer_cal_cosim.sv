// mixer_control for ngspice's d_cosim
// The flags and the select lines leave on two output vectors, because the d_cosim shim reads each
// vector as one 32-bit word and folds any bit above 31 onto the low bits. Verilator lists the narrower
// port first, and d_cosim takes the bits of a vector most significant first, so the instance line
// takes clk rst_n cal_en cmp, then rf_en swap cmp_en busy done, then LO1_CN7..0 LO1_FN7..0 LO2_CN7..0
// LO2_FN7..0.

module mixer_cal_cosim (
    input  logic [3:0]  inputs,
    output logic [4:0]  flags,
    output logic [31:0] selects
);

    mixer_control control (
        .clk    (inputs[3]),
        .rst_n  (inputs[2]),
        .cal_en (inputs[1]),
        .cmp    (inputs[0]),
        .rf_en  (flags[4]),
        .swap   (flags[3]),
        .cmp_en (flags[2]),
        .busy   (flags[1]),
        .done   (flags[0]),
        .LO1_CN (selects[31:24]),
        .LO1_FN (selects[23:16]),
        .LO2_CN (selects[15:8]),
        .LO2_FN (selects[7:0])
    );

endmodule
