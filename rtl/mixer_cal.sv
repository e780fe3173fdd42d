// Start-up calibration of the mixer's DC offset and IMD2 through the duty-cycle codes lo_dc2 and lo_dc1.
// A rising edge of cal_en turns off the RF-side current and searches lo_dc2 by successive approximation,
// then turns the current back on and searches lo_dc1 the same way, each search once direct and once with
// the comparator inputs swapped. Each trial code gets DECISION_SETTLE_CYCLES clock edges to settle at the
// comparator, and the decision of the last of them is read at the next edge. We store the rounded average
// of the direct and swapped codes, which cancels the comparator's offset, and hold the codes and done
// until the next rising edge of cal_en or a reset.

module mixer_cal #(
    parameter int SETTLE_CYCLES          = 8,
    parameter int SWAP_SETTLE_CYCLES     = 2,
    parameter int RF_SETTLE_CYCLES       = 16,
    parameter int DECISION_SETTLE_CYCLES = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cmp,
    output logic [5:0] lo_dc1,
    output logic [5:0] lo_dc2,
    output logic       rf_en,
    output logic       swap,
    output logic       cmp_en,
    output logic       busy,
    output logic       done
);

    function automatic int larger(input int first, input int second);
        return first > second ? first : second;
    endfunction

    localparam logic [5:0] MID_CODE = 6'd32;
    localparam int LONGEST_COUNT = larger(larger(SETTLE_CYCLES, SWAP_SETTLE_CYCLES),
                                          larger(RF_SETTLE_CYCLES, DECISION_SETTLE_CYCLES));

    typedef logic [$clog2(LONGEST_COUNT + 1) - 1:0] count_t;

    // Parameter check
    if (DECISION_SETTLE_CYCLES < 1) begin : decision_settle_check
        $error("mixer_cal: DECISION_SETTLE_CYCLES must be at least 1");
    end

    typedef enum logic [1:0] {
        IDLE,
        PAUSE,
        SETTLE,
        COMPARE
    } state_t;

    state_t     state;
    count_t     count;
    logic [5:0] mask;
    logic [5:0] direct_code;
    logic       second_search;
    logic [2:0] cal_sync;

    // cal_en synchroniser and edge detector
    // Its flops reset to zero, so a cal_en already high at reset release counts as a rising edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cal_sync <= '0;
        else        cal_sync <= {cal_sync[1:0], cal_en};
    end

    wire start = cal_sync[1] & ~cal_sync[2];

    // Decision on the code under trial
    // The swap exchanges the comparator inputs, so the output is still negative when cmp equals swap.
    wire        keep       = ~(cmp ^ swap);
    wire [5:0]  code       = second_search ? lo_dc1 : lo_dc2;
    wire [5:0]  decided    = keep ? code : (code & ~mask);
    wire [5:0]  average    = 6'((7'(direct_code) + 7'(decided) + 7'd1) >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            count         <= '0;
            mask          <= '0;
            direct_code   <= '0;
            second_search <= 1'b0;
            lo_dc1        <= MID_CODE;
            lo_dc2        <= MID_CODE;
            rf_en         <= 1'b1;
            swap          <= 1'b0;
            cmp_en        <= 1'b0;
            busy          <= 1'b0;
            done          <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        lo_dc1        <= MID_CODE;
                        lo_dc2        <= MID_CODE;
                        rf_en         <= 1'b0;
                        swap          <= 1'b0;
                        cmp_en        <= 1'b1;
                        busy          <= 1'b1;
                        done          <= 1'b0;
                        second_search <= 1'b0;
                        count         <= count_t'(SETTLE_CYCLES - 1);
                        state         <= PAUSE;
                    end
                end

                // Wait, then apply the first trial
                PAUSE: begin
                    if (count == '0) begin
                        mask <= 6'b100000;
                        if (second_search) lo_dc1 <= MID_CODE;
                        else               lo_dc2 <= MID_CODE;
                        count <= count_t'(DECISION_SETTLE_CYCLES - 1);
                        state <= SETTLE;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                // Let the trial settle at the comparator
                SETTLE: begin
                    if (count == '0) state <= COMPARE;
                    else             count <= count - 1'b1;
                end

                // Read the decision, then apply the next trial or close the search
                COMPARE: begin
                    if (!mask[0]) begin
                        if (second_search) lo_dc1 <= decided | (mask >> 1);
                        else               lo_dc2 <= decided | (mask >> 1);
                        mask  <= mask >> 1;
                        count <= count_t'(DECISION_SETTLE_CYCLES - 1);
                        state <= SETTLE;
                    end else if (!swap) begin
                        direct_code <= decided;
                        if (second_search) lo_dc1 <= MID_CODE;
                        else               lo_dc2 <= MID_CODE;
                        swap  <= 1'b1;
                        count <= count_t'(SWAP_SETTLE_CYCLES - 1);
                        state <= PAUSE;
                    end else if (!second_search) begin
                        lo_dc2        <= average;
                        swap          <= 1'b0;
                        rf_en         <= 1'b1;
                        second_search <= 1'b1;
                        count         <= count_t'(RF_SETTLE_CYCLES - 1);
                        state         <= PAUSE;
                    end else begin
                        lo_dc1 <= average;
                        swap   <= 1'b0;
                        cmp_en <= 1'b0;
                        busy   <= 1'b0;
                        done   <= 1'b1;
                        state  <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
