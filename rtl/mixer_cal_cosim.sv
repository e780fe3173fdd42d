// mixer_cal for ngspice's d_cosim, with one input and one output vector
// d_cosim takes the bits of a vector most significant first, so the instance line lists
// clk rst_n cal_en cmp, then lo_dc1[5:0] lo_dc2[5:0] rf_en swap cmp_en busy done.

module mixer_cal_cosim (
    input  logic [3:0]  inputs,
    output logic [16:0] outputs
);

    mixer_cal calibration (
        .clk    (inputs[3]),
        .rst_n  (inputs[2]),
        .cal_en (inputs[1]),
        .cmp    (inputs[0]),
        .lo_dc1 (outputs[16:11]),
        .lo_dc2 (outputs[10:5]),
        .rf_en  (outputs[4]),
        .swap   (outputs[3]),
        .cmp_en (outputs[2]),
        .busy   (outputs[1]),
        .done   (outputs[0])
    );

endmodule
