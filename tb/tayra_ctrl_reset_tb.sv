// ---------------------------------------------------------------------------
// tayra_ctrl_reset_tb.sv    unknown outputs of tayra_ctrl after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tayra_ctrl_reset_tb;

    // -----------------------------------------------------------------------
    // Stimulus settings
    // -----------------------------------------------------------------------

    localparam real PERIOD_NS      = 125.0;
    localparam real UNKNOWN_NS     = 20.0;
    localparam int  RESET_CLOCKS   = 4;
    localparam int  EN_LOW_CLOCKS  = 32;
    localparam int  DEM_LIMIT      = 16000;
    localparam int  SECOND_CLOCKS  = 1024;
    localparam int  C1_TRIP_CLOCKS = 150;
    localparam int  C2_TRIP_CLOCKS = 130;
    localparam int  REPORTED_EDGES = 10;

    // -----------------------------------------------------------------------
    // Design under test
    // -----------------------------------------------------------------------

    logic        clk   = 1'b0;
    logic        rst_n = 1'bx;
    logic        en    = 1'bx;
    logic        cmp   = 1'bz;

    logic        bias_en, s1, s2, ka, mux, chop;
    logic [2:0]  st;
    logic [8:0]  sel;
    logic [15:0] duty, duty_dem;
    logic        valid, valid_dem, fault;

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

    wire [52:0] outputs = {bias_en, s1, s2, st, ka, mux, chop, sel,
                           duty, duty_dem, valid, valid_dem, fault};

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // -----------------------------------------------------------------------
    // Comparator stand-in
    // -----------------------------------------------------------------------

    // The comparator has no bias while bias_en is low, so its output is left
    // undriven then. Once biased it trips a fixed number of clocks after S1
    // or S2 opens and falls when the switch closes again. It moves on the
    // falling edge to stay clear of the synchroniser's sampling edge.
    int ramp_clocks = 0;

    always @(negedge clk) begin
        if (bias_en !== 1'b1) begin
            cmp         <= 1'bz;
            ramp_clocks <= 0;
        end else if (s1 === 1'b1) begin
            cmp         <= (ramp_clocks >= C1_TRIP_CLOCKS);
            ramp_clocks <= ramp_clocks + 1;
        end else if (s2 === 1'b1) begin
            cmp         <= (ramp_clocks >= C2_TRIP_CLOCKS);
            ramp_clocks <= ramp_clocks + 1;
        end else begin
            cmp         <= 1'b0;
            ramp_clocks <= 0;
        end
    end

    // -----------------------------------------------------------------------
    // Output check
    // -----------------------------------------------------------------------

    // Every output bit is read 1 ns after each clock edge, once the
    // registers have settled.
    bit checking  = 1'b0;
    int edges     = 0;
    int unknown   = 0;
    int words     = 0;
    int dem_words = 0;
    int reported  = 0;

    always @(clk) begin
        if (checking) begin
            #1;
            check_outputs();
        end
    end

    always @(posedge clk) begin
        if (valid === 1'b1)     words     <= words + 1;
        if (valid_dem === 1'b1) dem_words <= dem_words + 1;
    end

    task automatic check_outputs();
        int found = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) found++;
        end
        edges++;
        if (found > 0) begin
            if (reported < REPORTED_EDGES) begin
                reported++;
                $display("reset test: %0d unknown at %0.1f ns, bias_en %b s1 %b s2 %b st %b ka %b mux %b chop %b sel %b duty %b duty_dem %b valid %b valid_dem %b fault %b",
                         found, $realtime, bias_en, s1, s2, st, ka, mux, chop, sel,
                         duty, duty_dem, valid, valid_dem, fault);
            end
            unknown += found;
        end
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    // Inputs change on falling edges, away from the registers' clock edge.
    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    initial begin
        // Reset is asserted before the first rising edge. A clock edge with
        // rst_n or en unknown takes the else branch in simulation and would
        // load a register that lacks a reset with a known value.
        #(UNKNOWN_NS);
        rst_n    = 1'b0;
        checking = 1'b1;

        // reset with en and cmp still unknown
        clocks(RESET_CLOCKS);
        en = 1'b0;
        clocks(1);
        rst_n = 1'b1;

        // powered down
        clocks(EN_LOW_CLOCKS);

        // conversions up to the first DEM word
        en = 1'b1;
        for (int clock = 0; clock < DEM_LIMIT && dem_words == 0; clock++) clocks(1);
        clocks(8);

        // en dropped and raised again
        en = 1'b0;
        clocks(EN_LOW_CLOCKS);
        en = 1'b1;
        clocks(SECOND_CLOCKS);

        // A run that found no unknown must also have reached the words, or
        // the duty outputs were never exercised.
        if (unknown == 0 && (words == 0 || dem_words == 0))
            $fatal(1, "reset test: %0d pair and %0d DEM words within %0d clocks", words, dem_words, DEM_LIMIT);

        $display("reset test: %0d pair words, %0d DEM words", words, dem_words);
        $display("reset test: checked %0d edges, %0d unknown output bits", edges, unknown);
        $finish;
    end

endmodule
