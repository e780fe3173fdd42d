// Self-checking testbench of mixer_control around a linear model of the mixer, its DACs and its comparator
`timescale 1ns / 1ps

module mixer_cal_tb;

    localparam real CLOCK_PERIOD   = 50.0;
    localparam real CMP_DELAY      = 3.0;
    localparam real OUTPUT_DELAY   = 1.0;
    localparam int  TIMEOUT_CYCLES = 2000;
    localparam int  HOLD_CYCLES    = 200;
    localparam int  SEARCHES       = 4;

    // Clock edges that a new code needs before the comparator sees it
    localparam int  PLANT_SETTLE_CYCLES = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_en = 1'b0;
    logic       cmp = 1'b0;
    logic       rf_en;
    logic       swap;
    logic       cmp_en;
    logic       busy;
    logic       done;
    logic [7:0] LO1_CN;
    logic [7:0] LO1_FN;
    logic [7:0] LO2_CN;
    logic [7:0] LO2_FN;

    mixer_control dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cal_en (cal_en),
        .cmp    (cmp),
        .rf_en  (rf_en),
        .swap   (swap),
        .cmp_en (cmp_en),
        .busy   (busy),
        .done   (done),
        .LO1_CN (LO1_CN),
        .LO1_FN (LO1_FN),
        .LO2_CN (LO2_CN),
        .LO2_FN (LO2_FN)
    );

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // DAC codes
    // We read each code from the selects as the DAC does, unknown unless each group has exactly one line low.
    function automatic int low_line(input logic [7:0] lines_n);
        int found;
        found = -1;
        for (int i = 0; i < 8; i++) begin
            if (lines_n[i] !== 1'b0 && lines_n[i] !== 1'b1) return -1;
            if (lines_n[i] === 1'b0) begin
                if (found >= 0) return -1;
                found = i;
            end
        end
        return found;
    endfunction

    function automatic logic [5:0] dac_code(input logic [7:0] coarse_n, input logic [7:0] fine_n);
        int coarse;
        int fine;
        coarse = low_line(coarse_n);
        fine   = low_line(fine_n);
        if (coarse < 0 || fine < 0) return 6'bx;
        return 6'(8 * coarse + fine);
    endfunction

    logic [5:0] lo_dc1;
    logic [5:0] lo_dc2;

    always @* lo_dc1 = dac_code(LO1_CN, LO1_FN);
    always @* lo_dc2 = dac_code(LO2_CN, LO2_FN);

    // Plant, in uV
    real off2_uv;
    real slope2_uv;
    real off1_uv;
    real slope1_uv;
    real cmp_offset_uv;

    function automatic real output_uv(input logic [5:0] dc1, input logic [5:0] dc2, input logic rf);
        real value;
        value = off2_uv + slope2_uv * (real'(dc2) - 32.0);
        if (rf) value = value + off1_uv + slope1_uv * (real'(dc1) - 32.0);
        return value;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Comparator clock
    // cmp_en reaches the kit AND gate a clock-to-output delay after the edge that moves it, so a cmp_en
    // that changes while clk is high cuts a CMP_CLK pulse short here as it does on silicon.
    wire cmp_en_pin;
    wire cmp_clk;

    assign #(OUTPUT_DELAY) cmp_en_pin = cmp_en;
    assign cmp_clk = clk & cmp_en_pin;

    // Settling of the DACs and the gate bias
    // We sample the comparator's inputs at every falling edge, and the comparator sees the sample taken
    // PLANT_SETTLE_CYCLES - 0.5 cycles before its edge, so a new code counts only from the
    // PLANT_SETTLE_CYCLES-th edge after it. A decision read one edge earlier is one on the previous trial.
    logic [13:0] sampled [PLANT_SETTLE_CYCLES];
    logic [13:0] seen_inputs;
    logic        seen_settled;

    always @(negedge clk) begin
        for (int i = PLANT_SETTLE_CYCLES - 1; i > 0; i--) sampled[i] = sampled[i - 1];
        sampled[0]   = {lo_dc1, lo_dc2, rf_en, swap};
        seen_inputs  = sampled[PLANT_SETTLE_CYCLES - 1];
        seen_settled = 1'b1;
        for (int i = 0; i < PLANT_SETTLE_CYCLES - 1; i++) if (sampled[i] !== seen_inputs) seen_settled = 1'b0;
    end

    // Comparator
    // It latches at each rising edge of CMP_CLK and holds its decision until the next one. Each decision
    // carries the inputs it was taken on and whether they had settled, for the checks on what the logic reads.
    logic [13:0] decision_inputs = 'x;
    logic        decision_settled = 1'b0;
    logic        scramble = 1'b0;
    int          scramble_state = 1;

    always @(posedge cmp_clk) begin
        real seen;
        if (!scramble) begin
            seen = output_uv(seen_inputs[13:8], seen_inputs[7:2], seen_inputs[1]);
            if (seen_inputs[0]) seen = -seen;
            seen = seen + cmp_offset_uv;
            cmp              <= #(CMP_DELAY) (seen > 0.0);
            decision_inputs  <= #(CMP_DELAY) seen_inputs;
            decision_settled <= #(CMP_DELAY) seen_settled;
        end
    end

    always @(posedge clk) begin
        if (scramble) begin
            scramble_state = (scramble_state * 1103515245 + 12345) & 32'h7fffffff;
            cmp <= #(CMP_DELAY) scramble_state[16];
        end
    end

    // CMP_CLK pulse widths
    // A reset asserted while clk is high clears cmp_en at once and ends that pulse early. The logic reads
    // no decision in reset, so we count such a pulse apart.
    int  clock_runts = 0;
    int  reset_cut_pulses = 0;
    real cmp_clk_rise = 0.0;
    real reset_fall = -1.0;

    always @(negedge rst_n) reset_fall = $realtime;
    always @(posedge cmp_clk) cmp_clk_rise = $realtime;

    always @(negedge cmp_clk) begin
        if ($realtime - cmp_clk_rise < CLOCK_PERIOD / 2.0 - 0.001) begin
            if (rst_n === 1'b0 && reset_fall > cmp_clk_rise) begin
                reset_cut_pulses++;
            end else begin
                clock_runts++;
                if (clock_runts <= 5)
                    $display("MISS  CMP_CLK pulse of %0.3f ns (at %0.1f ns)", $realtime - cmp_clk_rise, $realtime);
            end
        end
    end

    // Bookkeeping
    int  failures = 0;
    int  cases_run = 0;
    real longest_us = 0.0;
    int  busy_rises = 0;
    real start_time;
    real done_time;

    always @(posedge busy) busy_rises++;
    always @(posedge done) done_time = $realtime;

    // Decisions that the logic reads
    // While busy, every edge that moves a code, swap, rf_en or done reads a decision, which must come from
    // settled inputs equal to those that stood before the edge. The first read of each search is counted apart.
    int  decision_misses = 0;
    int  first_misses = 0;
    int  decisions_read = 0;
    int  searches_read = 0;
    bit  search_opened = 1'b0;

    always @(posedge clk) begin
        logic [13:0] trial;
        logic [13:0] inputs;
        logic        settled;
        logic        was_busy;
        logic        was_done;
        logic        moved;
        trial    = {lo_dc1, lo_dc2, rf_en, swap};
        inputs   = decision_inputs;
        settled  = decision_settled;
        was_busy = busy;
        was_done = done;
        #1;
        moved = {lo_dc1, lo_dc2, rf_en, swap} !== trial || done !== was_done;
        if (rst_n === 1'b1 && was_busy === 1'b1 && moved) begin
            decisions_read++;
            if (settled !== 1'b1 || inputs !== trial) begin
                if (search_opened) first_misses++;
                else               decision_misses++;
                if (first_misses + decision_misses <= 5)
                    $display("MISS  %sdecision read on %h, settled %b, with %h under trial (at %0.1f ns)",
                             search_opened ? "first " : "", inputs, settled, trial, $realtime);
            end
            if (search_opened) searches_read++;
            search_opened = swap !== trial[0] || rf_en !== trial[1];
        end
        if (rst_n === 1'b1 && was_busy === 1'b0 && busy === 1'b1) search_opened = 1'b1;
        if (rst_n !== 1'b1) search_opened = 1'b0;
    end

    int searches_at_start = 0;

    always @(posedge busy) searches_at_start = searches_read;

    // Flags agree and the selects are one-hot at every cycle
    // cmp_en follows busy at the next falling edge.
    int flag_misses = 0;
    int select_misses = 0;

    always @(negedge clk) begin
        #1;
        if (rst_n === 1'b1 && cmp_en !== busy) begin
            flag_misses++;
            if (flag_misses <= 5)
                $display("MISS  busy %b cmp_en %b after the falling edge (at %0.1f ns)", busy, cmp_en, $realtime);
        end
    end

    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1 && busy === 1'b1 && done !== 1'b0) begin
            flag_misses++;
            if (flag_misses <= 5) $display("MISS  busy %b done %b (at %0.1f ns)", busy, done, $realtime);
        end
        if ((^{lo_dc1, lo_dc2}) === 1'bx) begin
            select_misses++;
            if (select_misses <= 5)
                $display("MISS  selects %b %b %b %b not one-hot (at %0.1f ns)", LO1_CN, LO1_FN, LO2_CN, LO2_FN, $realtime);
        end
    end

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("MISS  %s (at %0.1f ns)", what, $realtime);
        end
    endtask

    // Reset values
    task automatic check_reset_state(input string when);
        check(lo_dc1 === 6'd32 && lo_dc2 === 6'd32, $sformatf("%s: codes %0d %0d, not 32", when, lo_dc1, lo_dc2));
        check(rf_en === 1'b1 && swap === 1'b0 && cmp_en === 1'b0,
              $sformatf("%s: rf_en %b swap %b cmp_en %b", when, rf_en, swap, cmp_en));
        check(busy === 1'b0 && done === 1'b0, $sformatf("%s: busy %b done %b", when, busy, done));
    endtask

    // Rising edge of cal_en away from the clock edge
    task automatic raise_cal_en();
        @(posedge clk);
        #13;
        cal_en = 1'b1;
        start_time = $realtime;
    endtask

    task automatic wait_done(input string name, output bit finished);
        int cycles;
        bit started;
        started  = 1'b0;
        finished = 1'b0;
        for (cycles = 0; cycles < 8 && !started; cycles++) begin
            @(posedge clk);
            #1 started = busy === 1'b1 && done === 1'b0;
        end
        check(started, $sformatf("%s: calibration did not start", name));
        if (!started) return;
        for (cycles = 0; cycles < TIMEOUT_CYCLES && !finished; cycles++) begin
            @(posedge clk);
            #1 finished = done === 1'b1 && busy === 1'b0;
        end
        check(finished, $sformatf("%s: done not raised within %0d cycles", name, TIMEOUT_CYCLES));
        if (finished) begin
            @(negedge clk);
            #1;
        end
    endtask

    // Final state against the plant
    task automatic check_result(input string name);
        real null2;
        real null1;
        real residual_uv;
        real time_us;
        int  failures_before;
        bit  ok;

        null2       = 32.0 - off2_uv / slope2_uv;
        null1       = 32.0 - (off2_uv + slope2_uv * (real'(lo_dc2) - 32.0) + off1_uv) / slope1_uv;
        residual_uv = output_uv(lo_dc1, lo_dc2, 1'b1);
        time_us     = (done_time - start_time) / 1000.0;
        if (time_us > longest_us) longest_us = time_us;

        failures_before = failures;
        check(done === 1'b1 && busy === 1'b0, $sformatf("%s: done %b busy %b at the end", name, done, busy));
        check(rf_en === 1'b1 && cmp_en === 1'b0 && swap === 1'b0,
              $sformatf("%s: rf_en %b cmp_en %b swap %b at the end", name, rf_en, cmp_en, swap));
        check((^{lo_dc1, lo_dc2}) !== 1'bx, $sformatf("%s: unknown code", name));
        check(searches_read - searches_at_start == SEARCHES,
              $sformatf("%s: %0d searches, not %0d", name, searches_read - searches_at_start, SEARCHES));
        check(magnitude(real'(lo_dc2) - null2) <= 1.0,
              $sformatf("%s: lo_dc2 = %0d, null at %0.2f", name, lo_dc2, null2));
        check(magnitude(real'(lo_dc1) - null1) <= 1.0,
              $sformatf("%s: lo_dc1 = %0d, null at %0.2f", name, lo_dc1, null1));
        check(magnitude(residual_uv) <= 1.5 * slope1_uv,
              $sformatf("%s: residual %0.0f uV", name, residual_uv));
        ok = failures == failures_before;
        $display("%-5s %-22s lo_dc2 %2d (null %5.2f)  lo_dc1 %2d (null %5.2f)  residual %6.0f uV  %0.2f us",
                 ok ? "pass" : "MISS", name, lo_dc2, null2, lo_dc1, null1, residual_uv, time_us);
        cases_run++;
    endtask

    task automatic set_plant(input real off2, input real slope2, input real off1, input real slope1, input real offset);
        off2_uv       = off2;
        slope2_uv     = slope2;
        off1_uv       = off1;
        slope1_uv     = slope1;
        cmp_offset_uv = offset;
    endtask

    // One calibration with a cal_en pulse of four cycles
    task automatic run_case(input string name);
        bit finished;
        raise_cal_en();
        repeat (4) @(posedge clk);
        #7 cal_en = 1'b0;
        wait_done(name, finished);
        if (finished) check_result(name);
        repeat (5) @(posedge clk);
    endtask

    // Outputs must not move for a while
    wire [36:0] outputs = {rf_en, swap, cmp_en, busy, done, LO1_CN, LO1_FN, LO2_CN, LO2_FN};

    task automatic check_hold(input string name, input int cycles);
        logic [36:0] snapshot;
        snapshot = outputs;
        repeat (cycles) begin
            @(posedge clk);
            #1;
            if (outputs !== snapshot) begin
                check(1'b0, $sformatf("%s: outputs moved from %h to %h", name, snapshot, outputs));
                break;
            end
        end
    endtask

    // Selects at every code of both DACs
    // We write the code registers inside the top between two clock edges with reset held, so they reload 32 at
    // the next edge. The other DAC takes the mirrored code, which shows a decoder fed from the wrong code.
    task automatic check_selects();
        int misses;
        misses = 0;
        @(posedge clk);
        for (int code = 0; code < 64; code++) begin
            #0.5;
            dut.calibration.lo_dc1 = 6'(code);
            dut.calibration.lo_dc2 = 6'(63 - code);
            #0.1;
            if (lo_dc1 !== 6'(code) || lo_dc2 !== 6'(63 - code)) begin
                misses++;
                check(1'b0, $sformatf("codes %0d and %0d give selects %b %b, %b %b", code, 63 - code,
                                      LO1_CN, LO1_FN, LO2_CN, LO2_FN));
            end
        end
        $display("%-5s selects at the 64 codes of both DACs", misses == 0 ? "pass" : "MISS");
    endtask

    // Plant cases from the file
    task automatic run_file(input string path);
        int    fd;
        int    count;
        int    line_number;
        string line;
        string name;
        string first;
        real   off2;
        real   slope2;
        real   off1;
        real   slope1;
        real   offset;

        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("ERROR cannot open plant cases %s", path);
            $fatal(1);
        end
        line_number = 0;
        while ($fgets(line, fd) != 0) begin
            line_number++;
            if ($sscanf(line, "%s", first) != 1 || first.substr(0, 0) == "#") continue;
            count = $sscanf(line, "%s %f %f %f %f %f", name, off2, slope2, off1, slope1, offset);
            if (count != 6 || slope2 <= 0.0 || slope1 <= 0.0) begin
                check(1'b0, $sformatf("%s line %0d cannot be read", path, line_number));
                continue;
            end
            set_plant(off2, slope2, off1, slope1, offset);
            run_case(name);
        end
        $fclose(fd);
    endtask

    // Sequence checks
    task automatic run_sequences();
        bit finished;
        int rises;
        logic [5:0] first_dc1;
        logic [5:0] first_dc2;
        real reference_us;
        real disturbed_us;

        // Held-high cal_en starts one calibration only
        set_plant(12000, 1250, -12125, 1250, 1000);
        rises = busy_rises;
        raise_cal_en();
        wait_done("held cal_en", finished);
        if (finished) check_result("held_cal_en");
        reference_us = (done_time - start_time) / 1000.0;
        check_hold("held cal_en after done", HOLD_CYCLES);
        check(busy_rises - rises == 1, $sformatf("held cal_en: busy rose %0d times", busy_rises - rises));
        cal_en = 1'b0;
        repeat (5) @(posedge clk);

        // One-cycle pulse
        set_plant(-17080, 1400, 13420, 1100, -4400);
        rises = busy_rises;
        raise_cal_en();
        #(CLOCK_PERIOD) cal_en = 1'b0;
        wait_done("one-cycle pulse", finished);
        if (finished) check_result("one_cycle_pulse");
        check_hold("one-cycle pulse after done", HOLD_CYCLES);
        check(busy_rises - rises == 1, $sformatf("one-cycle pulse: busy rose %0d times", busy_rises - rises));

        // Codes and done hold while the comparator toggles
        first_dc1 = lo_dc1;
        first_dc2 = lo_dc2;
        scramble = 1'b1;
        check_hold("hold after done with cmp toggling", HOLD_CYCLES);
        scramble = 1'b0;
        check(lo_dc1 === first_dc1 && lo_dc2 === first_dc2, "codes changed after done");

        // Second rising edge after done, on another plant
        set_plant(-27477, 1290, 16588, 1160, -6960);
        rises = busy_rises;
        raise_cal_en();
        repeat (2) @(posedge clk);
        #7 cal_en = 1'b0;
        repeat (3) @(posedge clk);
        #1 check(done === 1'b0 && busy === 1'b1, $sformatf("second edge: done %b busy %b after the start", done, busy));
        wait_done("second edge", finished);
        if (finished) check_result("second_edge");
        check(busy_rises - rises == 1, $sformatf("second edge: busy rose %0d times", busy_rises - rises));

        // Rising edges while busy are ignored
        set_plant(27429, 1230, -8128, 1270, 7380);
        rises = busy_rises;
        raise_cal_en();
        repeat (3) @(posedge clk);
        #7 cal_en = 1'b0;
        repeat (17) @(posedge clk);
        #9 cal_en = 1'b1;
        repeat (4) @(posedge clk);
        #5 cal_en = 1'b0;
        repeat (30) @(posedge clk);
        #21 cal_en = 1'b1;
        wait_done("edges while busy", finished);
        if (finished) check_result("edges_while_busy");
        disturbed_us = (done_time - start_time) / 1000.0;
        check(magnitude(disturbed_us - reference_us) < 0.001,
              $sformatf("edges while busy: %0.3f us against %0.3f us undisturbed", disturbed_us, reference_us));
        check_hold("edges while busy after done", HOLD_CYCLES);
        check(busy_rises - rises == 1, $sformatf("edges while busy: busy rose %0d times", busy_rises - rises));
        cal_en = 1'b0;
        repeat (5) @(posedge clk);

        // Reset in the middle of a calibration
        rises = busy_rises;
        raise_cal_en();
        repeat (2) @(posedge clk);
        #7 cal_en = 1'b0;
        repeat (25) @(posedge clk);
        #1 check(busy === 1'b1 && rf_en === 1'b0, "reset test: calibration not under way");
        #16 rst_n = 1'b0;
        #1 check_reset_state("reset asserted mid-calibration");
        repeat (3) @(posedge clk);
        #1 check_reset_state("reset held");
        #11 rst_n = 1'b1;
        check_hold("after reset release", HOLD_CYCLES);
        check_reset_state("after reset release");
        check(busy_rises - rises == 1, $sformatf("reset test: busy rose %0d times", busy_rises - rises));

        // A calibration after that reset
        set_plant(-5130, 1350, 5376, 1120, -6720);
        run_case("after_reset");
    endtask

    // Main sequence
    string cases_path;

    initial begin
        if (!$value$plusargs("cases=%s", cases_path)) begin
            $display("ERROR no +cases=FILE given");
            $fatal(1);
        end
        set_plant(0, 1250, 0, 1250, 0);
        #(2.3 * CLOCK_PERIOD);
        check_reset_state("in reset");
        check_selects();
        @(posedge clk);
        #1 check_reset_state("in reset after the select sweep");
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        check_reset_state("after reset");

        run_file(cases_path);
        if (cases_run == 0) begin
            $display("ERROR no plant case in %s", cases_path);
            $fatal(1);
        end
        run_sequences();

        $display("%-5s CMP_CLK pulses of at least half a clock period (%0d shorter, %0d ended by reset)",
                 clock_runts == 0 ? "pass" : "MISS", clock_runts, reset_cut_pulses);
        $display("%-5s %0d decisions read on trial codes settled for %0d edges (%0d misses)",
                 decision_misses + first_misses == 0 ? "pass" : "MISS", decisions_read, PLANT_SETTLE_CYCLES,
                 decision_misses + first_misses);
        $display("%-5s first decision of each of %0d searches after the settle count (%0d misses)",
                 first_misses == 0 && searches_read > 0 ? "pass" : "MISS", searches_read, first_misses);
        failures += flag_misses + select_misses + clock_runts + decision_misses + first_misses;
        if (searches_read == 0) failures++;
        $display("cases = %0d", cases_run);
        $display("failures = %0d", failures);
        $display("cal_time_us = %0.3f", longest_us);
        $finish;
    end

    // Guard
    initial begin
        #(10.0e6);
        $display("ERROR bench did not finish");
        $fatal(1);
    end

endmodule
