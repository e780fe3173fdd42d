// Calibration logic of the mixer: mixer_cal and the one-hot select decoders of both LO DACs

module mixer_control #(
    parameter int SETTLE_CYCLES          = 8,
    parameter int SWAP_SETTLE_CYCLES     = 2,
    parameter int RF_SETTLE_CYCLES       = 16,
    parameter int DECISION_SETTLE_CYCLES = 3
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
    logic       search_cmp_en;

    mixer_cal #(
        .SETTLE_CYCLES          (SETTLE_CYCLES),
        .SWAP_SETTLE_CYCLES     (SWAP_SETTLE_CYCLES),
        .RF_SETTLE_CYCLES       (RF_SETTLE_CYCLES),
        .DECISION_SETTLE_CYCLES (DECISION_SETTLE_CYCLES)
    ) calibration (
        .clk    (clk),
        .rst_n  (rst_n),
        .cal_en (cal_en),
        .cmp    (cmp),
        .lo_dc1 (lo_dc1),
        .lo_dc2 (lo_dc2),
        .rf_en  (rf_en),
        .swap   (swap),
        .cmp_en (search_cmp_en),
        .busy   (busy),
        .done   (done)
    );

    // Comparator clock enable
    // CMP_CLK is clk AND cmp_en outside the block, so cmp_en moves on the falling edge, while clk is low,
    // and every CMP_CLK pulse is a whole clock pulse. We use a falling-edge flop rather than a latch-based
    // gate because the flow times it as an ordinary half-cycle path and d_cosim's Verilator model runs it
    // like any other flop, with no latch or gated clock inside the block.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) cmp_en <= 1'b0;
        else        cmp_en <= search_cmp_en;
    end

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
