// ---------------------------------------------------------------------------
// tayra_ctrl.sv    conversion control of the duty-cycle sensor
// ---------------------------------------------------------------------------

module tayra_ctrl #(
    parameter int HOLD_CLOCKS    = 512,
    parameter int RESET_CLOCKS   = 64,
    parameter int SAMPLE_CLOCKS  = 128,
    parameter int MIN_CLOCKS     = 64,
    parameter int TIMEOUT_CLOCKS = 2048
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        cmp,

    output logic        bias_en,
    output logic        s1,
    output logic        s2,
    output logic [2:0]  st,
    output logic        ka,
    output logic        mux,
    output logic        chop,
    output logic [8:0]  sel,

    output logic [15:0] duty,
    output logic [15:0] duty_dem,
    output logic        valid,
    output logic        valid_dem,
    output logic        fault
);

    // -----------------------------------------------------------------------
    // Types and constants
    // -----------------------------------------------------------------------

    typedef enum logic [3:0] {
        IDLE,
        HOLD,
        RESET,
        ENTER_C1_BREAK,
        ENTER_C1_STEER,
        CHARGE_C1,
        LEAVE_C1_BREAK,
        SAMPLE,
        ENTER_C2_BOTH,
        ENTER_C2_STEER,
        CHARGE_C2,
        LEAVE_C2_SHORT
    } phase_t;

    // S3 targets
    localparam logic [2:0] TO_NONE = 3'b000;
    localparam logic [2:0] TO_VBE2 = 3'b001;
    localparam logic [2:0] TO_VC1  = 3'b010;
    localparam logic [2:0] TO_VC2  = 3'b100;

    // Two synchroniser stages on cmp, seen one clock later by the phase logic.
    localparam int LATENCY = 2;

    localparam int UNITS = 9;

    // -----------------------------------------------------------------------
    // Comparator synchroniser
    // -----------------------------------------------------------------------

    logic cmp_meta, cmp_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    // -----------------------------------------------------------------------
    // Phase sequencer
    // -----------------------------------------------------------------------

    phase_t      phase;
    logic [11:0] count;
    logic [10:0] count_c1;
    logic        second;          // second conversion of the chopped pair
    logic        primed;          // a pair has completed since en rose or since a rejection
    logic [3:0]  pointer;         // DEM unit serving as Q1
    logic        en_seen;

    logic [11:0] pair_c1, pair_c2;
    logic        pair_done;       // strobe: a pair was accepted
    logic        pair_keep;       // that pair counts towards the outputs
    logic        reject;          // strobe: a conversion was rejected

    // closed switches and steering, before output polarity
    logic        s1_closed, s2_closed;
    logic [2:0]  steer;

    wire charge_short = (count < 12'(MIN_CLOCKS));
    wire charge_long  = (count >= 12'(TIMEOUT_CLOCKS - 1));
    wire [10:0] net_count = 11'(count - 12'(LATENCY));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            count     <= '0;
            count_c1  <= '0;
            second    <= 1'b0;
            primed    <= 1'b0;
            pointer   <= '0;
            en_seen   <= 1'b0;
            bias_en   <= 1'b0;
            s1_closed <= 1'b1;
            s2_closed <= 1'b1;
            steer     <= TO_VBE2;
            ka        <= 1'b0;
            mux       <= 1'b0;
            chop      <= 1'b0;
            pair_c1   <= '0;
            pair_c2   <= '0;
            pair_done <= 1'b0;
            pair_keep <= 1'b0;
            reject    <= 1'b0;
        end else begin
            pair_done <= 1'b0;
            reject    <= 1'b0;
            en_seen   <= en;

            if (!en) begin
                // powered down, core parked in the reset phase
                phase     <= IDLE;
                bias_en   <= 1'b0;
                s1_closed <= 1'b1;
                s2_closed <= 1'b1;
                steer     <= TO_VBE2;
                ka        <= 1'b0;
                mux       <= 1'b0;
                chop      <= 1'b0;
                second    <= 1'b0;
                primed    <= 1'b0;
                pointer   <= '0;
                count     <= '0;
                pair_c1   <= '0;
                pair_c2   <= '0;
            end else begin
                count <= count + 12'd1;

                unique case (phase)
                    IDLE: begin
                        bias_en <= 1'b1;
                        count   <= '0;
                        phase   <= HOLD;
                    end

                    HOLD: begin
                        if (count == 12'(HOLD_CLOCKS - 1)) begin
                            count <= '0;
                            phase <= RESET;
                        end
                    end

                    // Phi1: S3 on V_BE2, both capacitors shorted
                    RESET: begin
                        if (count == 12'(RESET_CLOCKS - 1)) begin
                            if (cmp_sync) begin
                                reject <= 1'b1;
                                count  <= '0;
                            end else begin
                                ka    <= 1'b1;
                                steer <= TO_NONE;
                                phase <= ENTER_C1_BREAK;
                            end
                        end
                    end

                    // V_BE2 and the shorted C1 differ, so S3 breaks first
                    ENTER_C1_BREAK: begin
                        steer <= TO_VC1;
                        phase <= ENTER_C1_STEER;
                    end

                    ENTER_C1_STEER: begin
                        s1_closed <= 1'b0;
                        count     <= '0;
                        phase     <= CHARGE_C1;
                    end

                    // Phi2: C1 charges to V_BE1
                    CHARGE_C1: begin
                        if (cmp_sync || charge_long) begin
                            steer <= TO_NONE;
                            phase <= LEAVE_C1_BREAK;
                            if (!cmp_sync || charge_short) begin
                                reject <= 1'b1;
                            end
                            count_c1 <= net_count;
                        end
                    end

                    // S1 closes only once S3 has left V_C1
                    LEAVE_C1_BREAK: begin
                        steer     <= TO_VBE2;
                        s1_closed <= 1'b1;
                        ka        <= 1'b0;
                        mux       <= 1'b1;
                        count     <= '0;
                        phase     <= SAMPLE;
                    end

                    // Phi3: V_BE2 settles under the full current
                    SAMPLE: begin
                        if (count == 12'(SAMPLE_CLOCKS - 1)) begin
                            if (cmp_sync) begin
                                reject <= 1'b1;
                            end else begin
                                steer <= TO_VBE2 | TO_VC2;
                                phase <= ENTER_C2_BOTH;
                            end
                        end
                    end

                    // S2 holds V_C2 at V_BE2, so S3 makes before it breaks
                    ENTER_C2_BOTH: begin
                        steer <= TO_VC2;
                        phase <= ENTER_C2_STEER;
                    end

                    ENTER_C2_STEER: begin
                        s2_closed <= 1'b0;
                        count     <= '0;
                        phase     <= CHARGE_C2;
                    end

                    // Phi4: C2 charges through dV_BE
                    CHARGE_C2: begin
                        if (cmp_sync || charge_long) begin
                            s2_closed <= 1'b1;
                            phase     <= LEAVE_C2_SHORT;
                            if (!cmp_sync || charge_short) begin
                                reject <= 1'b1;
                            end else if (!second) begin
                                pair_c1 <= 12'(count_c1);
                                pair_c2 <= 12'(net_count);
                            end else begin
                                pair_c1   <= pair_c1 + 12'(count_c1);
                                pair_c2   <= pair_c2 + 12'(net_count);
                                pair_done <= 1'b1;
                                pair_keep <= primed;
                            end
                        end
                    end

                    LEAVE_C2_SHORT: begin
                        steer  <= TO_VBE2;
                        mux    <= 1'b0;
                        chop   <= ~chop;
                        second <= ~second;
                        count  <= '0;
                        phase  <= RESET;
                    end

                    default: phase <= IDLE;
                endcase

                // A rejected conversion restarts the pair from Phi1.
                if (reject) begin
                    phase     <= RESET;
                    count     <= '0;
                    s1_closed <= 1'b1;
                    s2_closed <= 1'b1;
                    steer     <= TO_VBE2;
                    ka        <= 1'b0;
                    mux       <= 1'b0;
                    chop      <= 1'b0;
                    second    <= 1'b0;
                    primed    <= 1'b0;
                end

                // The first pair after en or a rejection is discarded, and the
                // DEM pointer moves only on a pair that counts.
                if (pair_done) begin
                    primed <= 1'b1;
                    if (pair_keep) begin
                        pointer <= (pointer == 4'(UNITS - 1)) ? '0 : pointer + 4'd1;
                    end
                end
            end
        end
    end

    // -----------------------------------------------------------------------
    // Outputs to the level shifters
    // -----------------------------------------------------------------------

    // S1, S2 and the V_BE2 branch of S3 take their level shifter's inverted
    // output, so they are closed while the logic rail is down.
    assign s1 = ~s1_closed;
    assign s2 = ~s2_closed;
    assign st = {steer[2:1], ~steer[0]};

    always_comb begin
        sel = '0;
        sel[pointer] = bias_en;
    end

    // -----------------------------------------------------------------------
    // DEM sums
    // -----------------------------------------------------------------------

    logic [16:0] dem_c1, dem_c2;
    logic [16:0] dem_c1_final, dem_c2_final;
    logic [8:0]  covered;
    logic [3:0]  dem_pairs;
    logic        dem_done;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dem_c1       <= '0;
            dem_c2       <= '0;
            dem_c1_final <= '0;
            dem_c2_final <= '0;
            covered      <= '0;
            dem_pairs    <= '0;
            dem_done     <= 1'b0;
        end else begin
            dem_done <= 1'b0;
            if (!en || reject) begin
                dem_c1    <= '0;
                dem_c2    <= '0;
                covered   <= '0;
                dem_pairs <= '0;
            end else if (pair_done && pair_keep) begin
                if (dem_pairs == 4'(UNITS - 1)) begin
                    dem_c1_final <= dem_c1 + 17'(pair_c1);
                    dem_c2_final <= dem_c2 + 17'(pair_c2);
                    dem_done     <= (covered | (9'd1 << pointer)) == 9'h1ff;
                    dem_c1       <= '0;
                    dem_c2       <= '0;
                    covered      <= '0;
                    dem_pairs    <= '0;
                end else begin
                    dem_c1    <= dem_c1 + 17'(pair_c1);
                    dem_c2    <= dem_c2 + 17'(pair_c2);
                    covered   <= covered | (9'd1 << pointer);
                    dem_pairs <= dem_pairs + 4'd1;
                end
            end
        end
    end

    // -----------------------------------------------------------------------
    // Divider
    // -----------------------------------------------------------------------

    // One restoring divider serves the pair and then the DEM cycle; it
    // returns floor(2^16 * c2 / (c1 + c2)) and never starts on a zero
    // denominator.
    typedef enum logic [1:0] {FREE, PAIR, DEM} job_t;

    job_t        job;
    logic [4:0]  step;
    logic [17:0] denominator;
    logic [17:0] remainder;
    logic [18:0] doubled;
    logic [15:0] quotient;
    logic        dem_waiting;
    logic [12:0] pair_total;

    assign pair_total = 13'(pair_c1) + 13'(pair_c2);
    assign doubled    = {remainder, 1'b0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            job          <= FREE;
            step         <= '0;
            denominator  <= '0;
            remainder    <= '0;
            quotient     <= '0;
            dem_waiting  <= 1'b0;
            duty         <= '0;
            duty_dem     <= '0;
            valid        <= 1'b0;
            valid_dem    <= 1'b0;
            fault        <= 1'b0;
        end else begin
            valid     <= 1'b0;
            valid_dem <= 1'b0;

            if (en && !en_seen) begin
                duty_dem <= '0;
                fault    <= 1'b0;
            end
            if (reject) begin
                fault <= 1'b1;
            end

            if (dem_done) begin
                dem_waiting <= 1'b1;
            end

            unique case (job)
                FREE: begin
                    if (pair_done && pair_keep && pair_total != 0) begin
                        job         <= PAIR;
                        step        <= '0;
                        denominator <= 18'(pair_total);
                        remainder   <= 18'(pair_c2);
                        quotient    <= '0;
                    end else if (dem_waiting && (dem_c1_final + dem_c2_final) != 0) begin
                        dem_waiting <= 1'b0;
                        job         <= DEM;
                        step        <= '0;
                        denominator <= 18'(dem_c1_final) + 18'(dem_c2_final);
                        remainder   <= 18'(dem_c2_final);
                        quotient    <= '0;
                    end
                end

                default: begin
                    if (step == 5'd16) begin
                        job <= FREE;
                        if (job == PAIR) begin
                            duty  <= quotient;
                            valid <= 1'b1;
                            fault <= 1'b0;
                        end else begin
                            duty_dem  <= quotient;
                            valid_dem <= 1'b1;
                        end
                    end else begin
                        step <= step + 5'd1;
                        if (doubled >= 19'(denominator)) begin
                            remainder <= 18'(doubled - 19'(denominator));
                            quotient  <= {quotient[14:0], 1'b1};
                        end else begin
                            remainder <= 18'(doubled);
                            quotient  <= {quotient[14:0], 1'b0};
                        end
                    end
                end
            endcase

            if (!en) begin
                job         <= FREE;
                dem_waiting <= 1'b0;
            end
        end
    end

endmodule
