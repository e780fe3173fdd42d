// Reset test of mixer_control: unknown output bits with reset asserted at time 0 and after its release
`timescale 1ns / 1ps

module mixer_cal_reset_tb;

    localparam real CLOCK_PERIOD = 50.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        cal_en = 1'b0;
    logic        cmp = 1'b0;
    logic [36:0] outputs;
    int          unknowns = 0;

    mixer_control dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cal_en (cal_en),
        .cmp    (cmp),
        .rf_en  (outputs[36]),
        .swap   (outputs[35]),
        .cmp_en (outputs[34]),
        .busy   (outputs[33]),
        .done   (outputs[32]),
        .LO1_CN (outputs[31:24]),
        .LO1_FN (outputs[23:16]),
        .LO2_CN (outputs[15:8]),
        .LO2_FN (outputs[7:0])
    );

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    function automatic int count_unknown(input logic [36:0] value);
        int count = 0;
        for (int i = 0; i < 37; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic sample(input string when);
        int count;
        count = count_unknown(outputs);
        if (count != 0) $display("MISS  %0d unknown output bits %s: %b", count, when, outputs);
        unknowns += count;
    endtask

    // Reset asserted at time 0, sampled before the first clock edge and again after release
    initial begin
        rst_n = 1'b0;
        #10 sample("in reset, before any clock edge");
        #(3.0 * CLOCK_PERIOD) rst_n = 1'b1;
        repeat (10) @(posedge clk);
        #1 sample("after release");
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
