// Active-low one-hot coarse and fine selects of one two-step LO DAC (code = 8 * coarse + fine)

module lo_select (
    input  logic [5:0] code,
    output logic [7:0] coarse_n,
    output logic [7:0] fine_n
);

    assign coarse_n = ~(8'd1 << code[5:3]);
    assign fine_n   = ~(8'd1 << code[2:0]);

endmodule
