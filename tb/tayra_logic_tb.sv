// ---------------------------------------------------------------------------
// tayra_logic_tb.sv    self-checking bench of tayra_ctrl with the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// ---------------------------------------------------------------------------
// Check counts
// ---------------------------------------------------------------------------

package tayra_check_pkg;

    int checked  = 0;
    int failures = 0;

    function automatic void check(input bit ok, input string lane, input string what);
        checked++;
        if (!ok) begin
            failures++;
            $display("logic bench: FAIL %s: %s", lane, what);
        end
    endfunction

endpackage

// ---------------------------------------------------------------------------
// One lane: the logic, the model and the scoreboard of its conversions
// ---------------------------------------------------------------------------

module tayra_lane #(
    parameter               NAME           = "lane",
    parameter real          TEMP_C         = 27.0,
    parameter real          OFFSET_V       = 0.0,
    parameter logic [143:0] UNIT_OFFSET_UV = '0,
    parameter real          WORD_LIMIT     = 2.5,    // counts; the limit of the conversion rows
    parameter real          DEM_LIMIT      = 2.5     // counts of one pair
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  real         vdda,
    input  real         vddl,
    input  logic [1:0]  comparator_fault,

    output int          words,
    output int          dem_words,
    output int          rejections,
    output int          complete,
    output logic [15:0] last_word,
    output logic [15:0] last_dem_word,
    output logic [15:0] word_min,
    output logic [15:0] word_max,
    output logic        fault,
    output logic        bias_running,
    output logic        c1_shorted,
    output logic        c2_shorted,
    output logic        steer_vbe2,
    output real         supply_current,
    output real         bias_current,
    output logic        controls_known
);

    import tayra_check_pkg::*;

    localparam real PERIOD_NS = 125.0;
    localparam int  RECORDS   = 512;
    localparam int  UNITS     = 9;

    // -----------------------------------------------------------------------
    // Logic and model
    // -----------------------------------------------------------------------

    logic        bias_en, s1, s2, ka, mux, chop, cmp;
    logic [2:0]  st;
    logic [8:0]  sel;
    logic [15:0] duty, duty_dem;
    logic        valid, valid_dem;
    logic        controls_unknown;
    real         vbe1, vbe2, vc1, vc2;

    tayra_ctrl control (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .cmp       (cmp),
        .bias_en   (bias_en),
        .s1        (s1),
        .s2        (s2),
        .st        (st),
        .ka        (ka),
        .mux       (mux),
        .chop      (chop),
        .sel       (sel),
        .duty      (duty),
        .duty_dem  (duty_dem),
        .valid     (valid),
        .valid_dem (valid_dem),
        .fault     (fault)
    );

    tayra_model #(
        .TEMP_C         (TEMP_C),
        .OFFSET_V       (OFFSET_V),
        .UNIT_OFFSET_UV (UNIT_OFFSET_UV)
    ) model (
        .vdda             (vdda),
        .vddl             (vddl),
        .bias_en          (bias_en),
        .s1               (s1),
        .s2               (s2),
        .st               (st),
        .ka               (ka),
        .mux              (mux),
        .chop             (chop),
        .sel              (sel),
        .comparator_fault (comparator_fault),
        .cmp              (cmp),
        .bias_current     (bias_current),
        .vbe1             (vbe1),
        .vbe2             (vbe2),
        .vc1              (vc1),
        .vc2              (vc2),
        .supply_current   (supply_current),
        .bias_running     (bias_running),
        .c1_shorted       (c1_shorted),
        .c2_shorted       (c2_shorted),
        .steer_vbe2       (steer_vbe2),
        .controls_unknown (controls_unknown)
    );

    // -----------------------------------------------------------------------
    // Conversion records
    // -----------------------------------------------------------------------

    // Each conversion is recorded from the controls and the comparator edge,
    // as the transistor benches read it: the time from the opening of S1 or
    // S2 to the comparator's rising edge, and the clocks that the switch
    // stayed open. S1 closes four clocks and S2 three clocks after the
    // counted clocks, two of them in the synchroniser.
    real         t_vbe   [RECORDS];
    real         t_dvbe  [RECORDS];
    int          c1      [RECORDS];
    int          c2      [RECORDS];
    logic [8:0]  unit    [RECORDS];
    logic        chopped [RECORDS];
    logic        whole   [RECORDS];
    real         bias_at [RECORDS];

    int   record     = 0;
    real  opened_at  = 0.0;
    int   open_clocks = 0;
    bit   tripped    = 1'b0;
    bit   in_c1      = 1'b0;
    bit   in_c2      = 1'b0;

    always @(posedge s1) begin
        if (record < RECORDS) begin
            in_c1            = 1'b1;
            in_c2            = 1'b0;
            tripped          = 1'b0;
            opened_at        = $realtime;
            open_clocks      = 0;
            whole[record]    = 1'b0;
            unit[record]     = sel;
            chopped[record]  = chop;
            bias_at[record]  = bias_current;
            t_vbe[record]    = 0.0;
            t_dvbe[record]   = 0.0;
            c1[record]       = 0;
            c2[record]       = 0;
        end
    end

    always @(negedge s1) begin
        if (in_c1) begin
            c1[record] = open_clocks - 4;
            if (!tripped) begin
                in_c1  = 1'b0;
                record = record + 1;
            end
        end
    end

    always @(posedge s2) begin
        if (in_c1) begin
            in_c1       = 1'b0;
            in_c2       = 1'b1;
            tripped     = 1'b0;
            opened_at   = $realtime;
            open_clocks = 0;
        end
    end

    always @(negedge s2) begin
        if (in_c2) begin
            c2[record]    = open_clocks - 3;
            whole[record] = tripped && c1[record] >= 64 && c2[record] >= 64;
            if (whole[record]) complete = complete + 1;
            in_c2  = 1'b0;
            record = record + 1;
        end
    end

    always @(posedge cmp) begin
        if ((in_c1 && s1 === 1'b1 || in_c2 && s2 === 1'b1) && !tripped) begin
            tripped = 1'b1;
            if (in_c1) t_vbe[record]  = $realtime - opened_at;
            else       t_dvbe[record] = $realtime - opened_at;
        end
    end

    always @(negedge clk) begin
        if (s1 === 1'b1 || s2 === 1'b1) open_clocks = open_clocks + 1;
    end

    // -----------------------------------------------------------------------
    // Expected words
    // -----------------------------------------------------------------------

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic logic [15:0] divided(input longint c1_sum, input longint c2_sum);
        return 16'((c2_sum << 16) / (c1_sum + c2_sum));
    endfunction

    // error of a word against the edge-time duty, in clock counts of its run
    function automatic real count_error(input logic [15:0] word, input real t1, input real t2);
        return ($itor(word) / 65536.0 - t2 / (t1 + t2)) * (t1 + t2) / PERIOD_NS;
    endfunction

    // The model's equations without the offset: the times that the offset
    // must cancel to.
    function automatic real ideal_vbe_ns();
        return model.C1_EFF_F * vbe1 / bias_current * 1.0e9 + model.DELAY_C1_NS;
    endfunction

    function automatic real ideal_dvbe_ns();
        return model.ALPHA * model.C1_EFF_F * (vbe1 - vbe2) / bias_current * 1.0e9 + model.DELAY_C2_NS;
    endfunction

    // -----------------------------------------------------------------------
    // Scoreboard
    // -----------------------------------------------------------------------

    // pairs of the running DEM cycle, by the record of their first conversion
    int   cycle [16];
    int   cycle_pairs     = 0;
    int   since_restart   = 0;   // whole conversions since en rose or a rejection
    bit   awaiting_first  = 1'b1;
    bit   en_seen         = 1'b0;
    bit   fault_seen      = 1'b0;
    int   en_rise_clocks  = -1;

    initial begin
        words          = 0;
        dem_words      = 0;
        rejections     = 0;
        complete       = 0;
        last_word      = '0;
        last_dem_word  = '0;
        word_min       = '1;
        word_max       = '0;
        controls_known = 1'b1;
    end

    always @(posedge clk) begin
        if (whole_finished()) since_restart = since_restart + 1;
    end

    int finished_records = 0;

    function automatic bit whole_finished();
        bit found = 1'b0;
        while (finished_records < record) begin
            if (whole[finished_records]) found = 1'b1;
            finished_records++;
        end
        return found;
    endfunction

    always @(negedge clk) begin
        if (vddl >= 0.9 && rst_n === 1'b1 && controls_unknown) controls_known = 1'b0;

        // en and rejections restart the DEM cycle and discard a pair
        if (en !== 1'b1 || rst_n !== 1'b1) begin
            cycle_pairs    = 0;
            awaiting_first = 1'b1;
            since_restart  = 0;
        end
        if (en === 1'b1 && !en_seen) begin
            en_rise_clocks = 0;
            since_restart  = 0;
        end
        en_seen = (en === 1'b1);

        if (en_rise_clocks >= 0) begin
            en_rise_clocks++;
            if (en_rise_clocks == 3) begin
                check(duty_dem == '0, NAME, "duty_dem clears when en rises");
                check(fault == 1'b0, NAME, "fault clears when en rises");
                en_rise_clocks = -1;
            end
        end

        if (fault === 1'b1 && !fault_seen) rejections++;
        if (fault === 1'b1) begin
            cycle_pairs    = 0;
            awaiting_first = 1'b1;
            if (!fault_seen) since_restart = 0;
        end
        fault_seen = (fault === 1'b1);

        if (valid === 1'b1)     pair_word();
        if (valid_dem === 1'b1) dem_word();
    end

    task automatic pair_word();
        int          first;
        logic [15:0] expected;
        real         t1, t2, error;

        words++;
        last_word = duty;
        if (duty < word_min) word_min = duty;
        if (duty > word_max) word_max = duty;
        first = record - 2;

        check(first >= 0 && whole[first] && whole[first + 1], NAME,
              $sformatf("word %0d follows two whole conversions", words));
        if (first < 0) return;

        check(chopped[first] == 1'b0 && chopped[first + 1] == 1'b1 && unit[first] == unit[first + 1]
              && $countones(unit[first]) == 1, NAME,
              $sformatf("word %0d: one unit, chopper 0 then 1 (sel %b %b, chop %b %b)", words,
                        unit[first], unit[first + 1], chopped[first], chopped[first + 1]));

        expected = divided(c1[first] + c1[first + 1], c2[first] + c2[first + 1]);
        check(duty == expected, NAME,
              $sformatf("word %0d is %0d, the counts %0d+%0d and %0d+%0d give %0d", words, duty,
                        c1[first], c1[first + 1], c2[first], c2[first + 1], expected));

        t1    = t_vbe[first] + t_vbe[first + 1];
        t2    = t_dvbe[first] + t_dvbe[first + 1];
        error = count_error(duty, t1, t2);
        check(error <= WORD_LIMIT && error >= -WORD_LIMIT, NAME,
              $sformatf("word %0d against the edge-time duty %.6f: %.3f counts", words, t2 / (t1 + t2), error));

        check(bias_at[first] > 0.0 && (bias_current - bias_at[first]) / bias_current < 1.0e-3, NAME,
              $sformatf("word %0d: pair started on a settled bias (%.2f of %.2f nA)", words,
                        bias_at[first] * 1.0e9, bias_current * 1.0e9));

        if (awaiting_first) begin
            check(since_restart >= 4, NAME,
                  $sformatf("first word after a restart follows a discarded pair (%0d whole conversions)", since_restart));
            awaiting_first = 1'b0;
        end

        if (OFFSET_V != 0.0) offset_cancels(first);

        if (cycle_pairs < 16) cycle[cycle_pairs] = first;
        cycle_pairs++;
    endtask

    // Offset: the summed counts cancel it, the mean of the two duties does not.
    task automatic offset_cancels(input int first);
        real ideal_t1, ideal_t2, ideal, summed, averaged, shift1, shift2;

        ideal_t1 = ideal_vbe_ns();
        ideal_t2 = ideal_dvbe_ns();
        ideal    = ideal_t2 / (ideal_t1 + ideal_t2);
        shift1   = 2.0 * model.C1_EFF_F * OFFSET_V / bias_current * 1.0e9;
        shift2   = 2.0 * model.ALPHA * model.C1_EFF_F * OFFSET_V / bias_current * 1.0e9;

        check(magnitude(t_vbe[first] - t_vbe[first + 1] + shift1) < 1.0, NAME,
              $sformatf("offset moves t_VBE by %.1f ns between the chop states, %.1f ns expected",
                        t_vbe[first] - t_vbe[first + 1], -shift1));
        check(magnitude(t_dvbe[first] - t_dvbe[first + 1] + shift2) < 1.0, NAME,
              $sformatf("offset moves t_dVBE by %.1f ns between the chop states, %.1f ns expected",
                        t_dvbe[first] - t_dvbe[first + 1], -shift2));

        summed   = (t_dvbe[first] + t_dvbe[first + 1])
                 / (t_vbe[first] + t_vbe[first + 1] + t_dvbe[first] + t_dvbe[first + 1]);
        averaged = 0.5 * (t_dvbe[first] / (t_vbe[first] + t_dvbe[first])
                        + t_dvbe[first + 1] / (t_vbe[first + 1] + t_dvbe[first + 1]));
        check(magnitude(summed - ideal) < 1.0e-5, NAME,
              $sformatf("summed duty %.7f against the offset-free %.7f", summed, ideal));
        check(averaged - ideal < -5.0e-4, NAME,
              $sformatf("averaged duty %.7f keeps the offset against %.7f", averaged, ideal));

        check(magnitude(count_error(duty, 2.0 * ideal_t1, 2.0 * ideal_t2)) <= WORD_LIMIT, NAME,
              $sformatf("word %0d against the offset-free duty %.6f: %.3f counts", words, ideal,
                        count_error(duty, 2.0 * ideal_t1, 2.0 * ideal_t2)));
    endtask

    // DEM word: nine pairs that cover every unit, and the word of their sums
    task automatic dem_word();
        logic [8:0]  covered;
        logic [15:0] expected;
        longint      c1_sum, c2_sum;
        real         t1, t2, error;
        bit          distinct;
        int          first;

        dem_words++;
        last_dem_word = duty_dem;

        check(cycle_pairs == UNITS, NAME,
              $sformatf("DEM word %0d follows %0d pairs of its cycle", dem_words, cycle_pairs));

        if (cycle_pairs >= UNITS) begin
            covered  = '0;
            distinct = 1'b1;
            c1_sum   = 0;
            c2_sum   = 0;
            t1       = 0.0;
            t2       = 0.0;
            for (int pair = cycle_pairs - UNITS; pair < cycle_pairs; pair++) begin
                first = cycle[pair];
                if ((covered & unit[first]) != '0 || $countones(unit[first]) != 1) distinct = 1'b0;
                covered |= unit[first];
                c1_sum  += c1[first] + c1[first + 1];
                c2_sum  += c2[first] + c2[first + 1];
                t1      += t_vbe[first] + t_vbe[first + 1];
                t2      += t_dvbe[first] + t_dvbe[first + 1];
            end
            check(distinct && covered == 9'h1ff, NAME,
                  $sformatf("DEM word %0d: nine distinct SEL codes (covered %b)", dem_words, covered));

            expected = divided(c1_sum, c2_sum);
            check(duty_dem == expected, NAME,
                  $sformatf("DEM word %0d is %0d, its counts give %0d", dem_words, duty_dem, expected));

            error = count_error(duty_dem, t1, t2) / UNITS;
            check(error <= DEM_LIMIT && error >= -DEM_LIMIT, NAME,
                  $sformatf("DEM word %0d against the edge-time duty %.6f: %.3f counts a pair",
                            dem_words, t2 / (t1 + t2), error));
        end
        cycle_pairs = 0;
    endtask

endmodule

// ---------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------

module tayra_logic_tb;

    import tayra_check_pkg::*;

    // -----------------------------------------------------------------------
    // Settings
    // -----------------------------------------------------------------------

    localparam real PERIOD_NS     = 125.0;
    localparam int  CLOCK_LIMIT   = 48000;     // 6 ms
    localparam int  LANES         = 14;
    localparam real VDDA_V        = 3.0;
    localparam real VDDL_V        = 1.2;
    localparam real RAMP_NS       = 10000.0;
    localparam int  RAMP_STEPS    = 100;
    localparam real OFFSET_V      = 5.0e-3;
    localparam real OFF_LIMIT_A   = 0.1e-6;
    localparam real ON_LIMIT_A    = 1.0e-6;
    localparam int  FAULT_CLOCKS  = 8000;      // 1 ms with the comparator faulty

    // Per-unit V_BE errors of about the 2.7 mV sigma of one unit against
    // eight, with a zero sum so that the DEM word keeps the nominal V_BE1.
    localparam logic [143:0] MISMATCH = {
        16'sd2000, -16'sd1500, 16'sd1000, -16'sd2500, 16'sd500,
        -16'sd2000, 16'sd1500, 16'sd2500, -16'sd1500
    };

    localparam logic [1:0] HEALTHY    = 2'd0;
    localparam logic [1:0] STUCK_HIGH = 2'd1;
    localparam logic [1:0] STUCK_LOW  = 2'd2;
    localparam logic [1:0] GLITCHING  = 2'd3;

    // -----------------------------------------------------------------------
    // Clock and lanes
    // -----------------------------------------------------------------------

    logic clk = 1'b0;
    always #(PERIOD_NS / 2.0) clk = ~clk;

    logic        rst_n [LANES];
    logic        en    [LANES];
    real         vdda  [LANES];
    real         vddl  [LANES];
    logic [1:0]  comparator_fault [LANES];

    int          words      [LANES];
    int          dem_words  [LANES];
    int          rejections [LANES];
    int          complete   [LANES];
    logic [15:0] last_word  [LANES];
    logic [15:0] last_dem   [LANES];
    logic [15:0] word_min   [LANES];
    logic [15:0] word_max   [LANES];
    logic        fault      [LANES];
    logic        running    [LANES];
    logic        c1_shorted [LANES];
    logic        c2_shorted [LANES];
    logic        steer_vbe2 [LANES];
    real         supply     [LANES];
    real         bias       [LANES];
    logic        known      [LANES];
    bit          done       [LANES];

    localparam int NOMINAL      = 0;
    localparam int OFFSET_PLUS  = 1;
    localparam int OFFSET_MINUS = 2;
    localparam int COLD         = 3;
    localparam int HOT          = 4;
    localparam int MISMATCHED   = 5;
    localparam int EN_TOGGLE    = 6;
    localparam int TIMEOUT      = 7;
    localparam int STUCK_HI     = 8;
    localparam int STUCK_LO     = 9;
    localparam int GLITCHY      = 10;
    localparam int LATE_HOLD    = 11;
    localparam int LATE_PAIR    = 12;
    localparam int POWER_UP     = 13;

    `define LANE(INDEX, LABEL, TEMPERATURE, OFFSET, UNITS_UV) \
        tayra_lane #( \
            .NAME           (LABEL), \
            .TEMP_C         (TEMPERATURE), \
            .OFFSET_V       (OFFSET), \
            .UNIT_OFFSET_UV (UNITS_UV) \
        ) lane_``INDEX ( \
            .clk              (clk), \
            .rst_n            (rst_n[INDEX]), \
            .en               (en[INDEX]), \
            .vdda             (vdda[INDEX]), \
            .vddl             (vddl[INDEX]), \
            .comparator_fault (comparator_fault[INDEX]), \
            .words            (words[INDEX]), \
            .dem_words        (dem_words[INDEX]), \
            .rejections       (rejections[INDEX]), \
            .complete         (complete[INDEX]), \
            .last_word        (last_word[INDEX]), \
            .last_dem_word    (last_dem[INDEX]), \
            .word_min         (word_min[INDEX]), \
            .word_max         (word_max[INDEX]), \
            .fault            (fault[INDEX]), \
            .bias_running     (running[INDEX]), \
            .c1_shorted       (c1_shorted[INDEX]), \
            .c2_shorted       (c2_shorted[INDEX]), \
            .steer_vbe2       (steer_vbe2[INDEX]), \
            .supply_current   (supply[INDEX]), \
            .bias_current     (bias[INDEX]), \
            .controls_known   (known[INDEX]) \
        );

    `LANE(0,  "nominal",       27.0,  0.0,       '0)
    `LANE(1,  "offset +5 mV",  27.0,  OFFSET_V,  '0)
    `LANE(2,  "offset -5 mV",  27.0,  -OFFSET_V, '0)
    `LANE(3,  "-20 degC",      -20.0, 0.0,       '0)
    `LANE(4,  "85 degC",       85.0,  0.0,       '0)
    `LANE(5,  "mismatch",      27.0,  0.0,       MISMATCH)
    `LANE(6,  "en toggled",    27.0,  0.0,       MISMATCH)
    `LANE(7,  "timeout",       27.0,  0.0,       MISMATCH)
    `LANE(8,  "stuck high",    27.0,  0.0,       '0)
    `LANE(9,  "stuck low",     27.0,  0.0,       '0)
    `LANE(10, "glitching",     27.0,  0.0,       '0)
    `LANE(11, "late VDDA, hold", 27.0, 0.0,      '0)
    `LANE(12, "late VDDA, pair", 27.0, 0.0,      '0)
    `LANE(13, "power-up",      27.0,  0.0,       '0)

    `undef LANE

    // -----------------------------------------------------------------------
    // Stimulus helpers
    // -----------------------------------------------------------------------

    // Inputs change on falling edges, away from the logic's clock edge.
    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic ramp(input int lane, input bit analog, input real level);
        for (int step = 1; step <= RAMP_STEPS; step++) begin
            #(RAMP_NS / RAMP_STEPS);
            if (analog) vdda[lane] = level * step / RAMP_STEPS;
            else        vddl[lane] = level * step / RAMP_STEPS;
        end
    endtask

    // rails up, reset, then en after 32 clocks
    task automatic start(input int lane);
        vdda[lane]             = VDDA_V;
        vddl[lane]             = VDDL_V;
        rst_n[lane]            = 1'b0;
        en[lane]               = 1'b0;
        comparator_fault[lane] = HEALTHY;
        clocks(4);
        rst_n[lane] = 1'b1;
        clocks(32);
        en[lane] = 1'b1;
    endtask

    task automatic until_words(input int lane, input int count);
        while (words[lane] < count) clocks(1);
    endtask

    task automatic until_dem(input int lane, input int count);
        while (dem_words[lane] < count) clocks(1);
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    // offsets, temperatures and mismatch: one DEM cycle each
    for (genvar lane = NOMINAL; lane <= MISMATCHED; lane++) begin : steady
        initial begin
            start(lane);
            until_dem(lane, 1);
            done[lane] = 1'b1;
        end
    end

    // en dropped after the second pair word of a DEM cycle
    initial begin
        start(EN_TOGGLE);
        until_words(EN_TOGGLE, 3);
        clocks(200);
        en[EN_TOGGLE] = 1'b0;
        clocks(32);
        check(dem_words[EN_TOGGLE] == 0, "en toggled", "no DEM word from a cycle cut by en");
        en[EN_TOGGLE] = 1'b1;
        until_dem(EN_TOGGLE, 1);
        done[EN_TOGGLE] = 1'b1;
    end

    // a timeout forced in the middle of a DEM cycle
    initial begin
        start(TIMEOUT);
        until_words(TIMEOUT, 4);
        comparator_fault[TIMEOUT] = STUCK_LOW;
        wait (fault[TIMEOUT] === 1'b1);
        comparator_fault[TIMEOUT] = HEALTHY;
        check(words[TIMEOUT] == 4 && dem_words[TIMEOUT] == 0, "timeout",
              "no word from the pair that timed out");
        until_dem(TIMEOUT, 1);
        done[TIMEOUT] = 1'b1;
    end

    // comparator faults from the start, then a healthy comparator again
    for (genvar lane = STUCK_HI; lane <= GLITCHY; lane++) begin : faulty
        initial begin
            start(lane);
            comparator_fault[lane] = (lane == STUCK_HI) ? STUCK_HIGH
                                   : (lane == STUCK_LO) ? STUCK_LOW : GLITCHING;
            clocks(FAULT_CLOCKS);
            check(fault[lane] === 1'b1, lane_name(lane), "fault is set");
            check(words[lane] == 0 && dem_words[lane] == 0, lane_name(lane),
                  $sformatf("no valid word (%0d pair, %0d DEM)", words[lane], dem_words[lane]));
            check(rejections[lane] >= 1, lane_name(lane), "a conversion was rejected");
            comparator_fault[lane] = HEALTHY;
            until_words(lane, 1);
            check(fault[lane] === 1'b0, lane_name(lane), "fault clears with the next pair word");
            done[lane] = 1'b1;
        end
    end

    // VDDA ramps late with en already high, during the hold or after it
    for (genvar lane = LATE_HOLD; lane <= LATE_PAIR; lane++) begin : late
        initial begin
            vdda[lane]             = 0.0;
            vddl[lane]             = VDDL_V;
            rst_n[lane]            = 1'b0;
            en[lane]               = 1'b0;
            comparator_fault[lane] = HEALTHY;
            clocks(4);
            rst_n[lane] = 1'b1;
            clocks(32);
            en[lane] = 1'b1;
            clocks(lane == LATE_HOLD ? 240 : 4800);
            check(words[lane] == 0, lane_name(lane), "no word before VDDA");
            ramp(lane, 1'b1, VDDA_V);
            until_words(lane, 3);
            check(lane == LATE_HOLD || rejections[lane] >= 1, lane_name(lane),
                  "conversions without VDDA time out");
            done[lane] = 1'b1;
        end
    end

    // power-up order: VDDA with VDDL at 0, VDDL under reset, then en
    initial begin
        vdda[POWER_UP]             = 0.0;
        vddl[POWER_UP]             = 0.0;
        rst_n[POWER_UP]            = 1'bx;
        en[POWER_UP]               = 1'bx;
        comparator_fault[POWER_UP] = HEALTHY;
        ramp(POWER_UP, 1'b1, VDDA_V);
        clocks(80);
        parked("VDDA up, VDDL at 0");

        rst_n[POWER_UP] = 1'b0;
        en[POWER_UP]    = 1'b0;
        ramp(POWER_UP, 1'b0, VDDL_V);
        clocks(8);
        parked("VDDL up under reset");

        rst_n[POWER_UP] = 1'b1;
        clocks(32);
        parked("reset released, en low");

        en[POWER_UP] = 1'b1;
        clocks(64);
        check(running[POWER_UP] === 1'b1 && supply[POWER_UP] > ON_LIMIT_A, "power-up",
              $sformatf("bias runs after en (%.3f uA)", supply[POWER_UP] * 1.0e6));
        until_words(POWER_UP, 3);
        done[POWER_UP] = 1'b1;
    end

    task automatic parked(input string stage);
        check(running[POWER_UP] === 1'b0 && c1_shorted[POWER_UP] === 1'b1 && c2_shorted[POWER_UP] === 1'b1
              && steer_vbe2[POWER_UP] === 1'b1, "power-up",
              $sformatf("%s: bias off, C1 and C2 shorted, S3 on V_BE2", stage));
        check(supply[POWER_UP] < OFF_LIMIT_A, "power-up",
              $sformatf("%s: VDDA current %.3f uA", stage, supply[POWER_UP] * 1.0e6));
    endtask

    function automatic string lane_name(input int lane);
        case (lane)
            STUCK_HI:  return "stuck high";
            STUCK_LO:  return "stuck low";
            GLITCHY:   return "glitching";
            LATE_HOLD: return "late VDDA, hold";
            LATE_PAIR: return "late VDDA, pair";
            default:   return "lane";
        endcase
    endfunction

    // -----------------------------------------------------------------------
    // End of the run
    // -----------------------------------------------------------------------

    function automatic int magnitude(input int value);
        return value < 0 ? -value : value;
    endfunction

    function automatic bit all_done();
        for (int lane = 0; lane < LANES; lane++) if (!done[lane]) return 1'b0;
        return 1'b1;
    endfunction

    initial begin
        for (int lane = 0; lane < LANES; lane++) done[lane] = 1'b0;
        for (int clock = 0; clock < CLOCK_LIMIT && !all_done(); clock++) clocks(1);

        for (int lane = 0; lane < LANES; lane++) begin
            check(done[lane], $sformatf("lane %0d", lane),
                  $sformatf("case finished within %0d clocks", CLOCK_LIMIT));
            check(known[lane] === 1'b1, $sformatf("lane %0d", lane), "controls known while VDDL is up");
        end

        // DEM: pair words spread with the unit errors, the DEM word does not
        check(word_max[MISMATCHED] - word_min[MISMATCHED] > 16'd650, "mismatch",
              $sformatf("pair words spread over %0d LSB", word_max[MISMATCHED] - word_min[MISMATCHED]));
        check(magnitude(int'(last_dem[MISMATCHED]) - int'(last_dem[NOMINAL])) <= 40, "mismatch",
              $sformatf("DEM word %0d against %0d without mismatch", last_dem[MISMATCHED], last_dem[NOMINAL]));

        // R1: both offset signs land on the offset-free DEM word
        for (int lane = OFFSET_PLUS; lane <= OFFSET_MINUS; lane++)
            check(magnitude(int'(last_dem[lane]) - int'(last_dem[NOMINAL])) <= 13, "offset",
                  $sformatf("DEM word %0d against %0d without offset", last_dem[lane], last_dem[NOMINAL]));

        $display("logic bench: nominal DEM word %0d, -20 degC %0d, 85 degC %0d",
                 last_dem[NOMINAL], last_dem[COLD], last_dem[HOT]);
        $display("logic bench: checked %0d, failures %0d", checked, failures);
        $finish;
    end

endmodule
