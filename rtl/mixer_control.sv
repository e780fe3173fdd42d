// Calibration logic of the mixer: mixer_cal and the one-hot select decoders of both LO DACs

module mixer_control #(
    parameter int SETTLE_CYCLES      = 8,
    parameter int SWAP_SETTLE_CYCLES = 2,
    parameter int RF_SETTLE_CYCLES   = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cmp,
    output logic       rf_en,
    output logic       swap,
    output logic       cmp_en,
    output logic       busy,
    output logic       done,
    output logic [7:0] LO1_CN,
    output logic [7:0] LO1_FN,
    output logic [7:0] LO2_CN,
    output logic [7:0] LO2_FN
);

    logic [5:0] lo_dc1;
    logic [5:0] lo_dc2;

    mixer_cal #(
        .SETTLE_CYCLES      (SETTLE_CYCLES),
        .SWAP_SETTLE_CYCLES (SWAP_SETTLE_CYCLES),
        .RF_SETTLE_CYCLES   (RF_SETTLE_CYCLES)
    ) calibration (
        .clk    (clk),
        .rst_n  (rst_n),
        .cal_en (cal_en),
        .cmp    (cmp),
        .lo_dc1 (lo_dc1),
        .lo_dc2 (lo_dc2),
        .rf_en  (rf_en),
        .swap   (swap),
        .cmp_en (cmp_en),
        .busy   (busy),
        .done   (done)
    );

    lo_select select1 (
        .code     (lo_dc1),
        .coarse_n (LO1_CN),
        .fine_n   (LO1_FN)
    );

    lo_select select2 (
        .code     (lo_dc2),
        .coarse_n (LO2_CN),
        .fine_n   (LO2_FN)
    );

endmodule
