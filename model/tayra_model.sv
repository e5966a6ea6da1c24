// ---------------------------------------------------------------------------
// tayra_model.sv    real-number model of the sensor core
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tayra_model #(
    // -----------------------------------------------------------------------
    // Nominal parameters, typical corner
    // -----------------------------------------------------------------------

    parameter real  TEMP_C         = 27.0,
    parameter real  STEP_NS        = 250.0,     // longest interval between updates

    // bias
    parameter real  BIAS_A         = 100.0e-9,  // at 27 degC; README section 1, "about 100 nA"
    parameter real  BIAS_EXPONENT  = 0.93,      // I ~ T^m; crossed corners 3.2, IS at tt_wcs from -20 to 85 degC
    parameter real  BIAS_TAU_NS    = 9000.0,    // README section 2, settling 26.8 us to 5% at tt, three time constants
    parameter real  VDDA_MIN_V     = 2.1,       // design review F9, lowest VDDA at which the reading holds
    parameter real  VDDL_MIN_V     = 0.9,       // level shifters take their input above this

    // bipolar units at the bias current
    parameter real  VBE_REF_V      = 0.605,     // one unit at 27 degC, 100 nA; gives the pair duty of README section 2
    parameter real  VG0_V          = 0.980,     // fitted to V_BE1 of crossed corners 3.2, tt_wcs at -20, 27, 85 degC
    parameter real  ETA            = 4.27,      // fitted with VG0_V
    parameter real  AREA_RATIO     = 1.050,     // dV_BE 55.05 mV at 27 degC, crossed corners 3.2
    parameter logic [143:0] UNIT_OFFSET_UV = '0, // V_BE of each unit at equal current, signed 16-bit uV, unit 0 lowest

    // capacitors with their switch, mux and comparator loads
    parameter real  C1_EFF_F       = 10.025e-12, // design review R6, capacitor bank ramp bench, tt
    parameter real  ALPHA          = 9.2393,     // README section 2, C2/C1 of the drawn bank, tt
    parameter real  C1_OFFSET_V    = 0.0,        // ramp start offsets; later set from the block bench
    parameter real  C2_OFFSET_V    = 0.0,

    // comparator
    parameter real  DELAY_C1_NS    = 358.6,     // crossed corners 3.5, C1 ramp (10 mV/us), tt_wcs at 27 degC
    parameter real  DELAY_C2_NS    = 531.5,     // crossed corners 3.5, C2 ramp (1 mV/us), tt_wcs at 27 degC
    parameter real  OFFSET_V       = 0.0,       // input-referred; CHOP reverses its sign
    parameter real  GLITCH_PERIOD_NS = 3000.0,
    parameter real  GLITCH_WIDTH_NS  = 250.0,

    // VDDA current
    parameter real  SUPPLY_ON_A    = 1.93e-6,   // README section 2, VDDA current over a pair, tt
    parameter real  SUPPLY_OFF_A   = 25.0e-9    // eighteen level shifters at about 1.4 nA, crossed corners 3.6
) (
    input  real         vdda,
    input  real         vddl,

    input  logic        bias_en,
    input  logic        s1,
    input  logic        s2,
    input  logic [2:0]  st,
    input  logic        ka,
    input  logic        mux,
    input  logic        chop,
    input  logic [8:0]  sel,

    input  logic [1:0]  comparator_fault,
    output logic        cmp,

    output real         bias_current,
    output real         vbe1,
    output real         vbe2,
    output real         vc1,
    output real         vc2,
    output real         supply_current,
    output logic        bias_running,
    output logic        c1_shorted,
    output logic        c2_shorted,
    output logic        steer_vbe2,
    output logic        controls_unknown
);

    // -----------------------------------------------------------------------
    // Constants
    // -----------------------------------------------------------------------

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE    = 1.602176634e-19;
    localparam real T_REF     = 300.15;
    localparam real KELVIN    = TEMP_C + 273.15;
    localparam real VT        = BOLTZMANN * KELVIN / CHARGE;
    localparam real C2_EFF_F  = ALPHA * C1_EFF_F;
    localparam int  UNITS     = 9;

    localparam logic [1:0] HEALTHY    = 2'd0;
    localparam logic [1:0] STUCK_HIGH = 2'd1;
    localparam logic [1:0] STUCK_LOW  = 2'd2;
    localparam logic [1:0] GLITCHING  = 2'd3;

    // -----------------------------------------------------------------------
    // Equations
    // -----------------------------------------------------------------------

    // bias current against temperature
    function automatic real bias_target();
        return BIAS_A * $pow(KELVIN / T_REF, BIAS_EXPONENT);
    endfunction

    // V_BE of one unit at current i
    function automatic real unit_vbe(input real i);
        real ratio;
        ratio = KELVIN / T_REF;
        return VG0_V * (1.0 - ratio) + VBE_REF_V * ratio
               - ETA * VT * $ln(ratio) + VT * $ln(i / BIAS_A);
    endfunction

    function automatic real unit_offset(input int unit);
        return $itor($signed(UNIT_OFFSET_UV[16 * unit +: 16])) * 1.0e-6;
    endfunction

    // Units in parallel share one V_BE, set by the sum of their saturation
    // currents: a unit whose V_BE is higher by d carries exp(-d/VT) of the
    // current of a nominal one.
    function automatic real group_vbe(input real i, input logic [8:0] members, input real area);
        real weight;
        weight = 0.0;
        for (int unit = 0; unit < UNITS; unit++)
            if (members[unit]) weight += area * $exp(-unit_offset(unit) / VT);
        return unit_vbe(i) - VT * $ln(weight);
    endfunction

    // -----------------------------------------------------------------------
    // Level shifters
    // -----------------------------------------------------------------------

    // While VDDL is absent every channel reads as input low: EN low, S1 and
    // S2 closed, S3 on V_BE2, every select off.
    logic       powered;
    logic       en_ls, s1_open, s2_open, ka_ls, mux_ls, chop_ls;
    logic [2:0] targets;
    logic [8:0] sel_ls;

    assign powered = (vddl >= VDDL_MIN_V) && (vdda >= VDDA_MIN_V);

    always @* begin
        en_ls   = 1'b0;
        s1_open = 1'b0;
        s2_open = 1'b0;
        targets = 3'b001;
        ka_ls   = 1'b0;
        mux_ls  = 1'b0;
        chop_ls = 1'b0;
        sel_ls  = '0;
        if (powered) begin
            en_ls   = (bias_en === 1'b1);
            s1_open = (s1 === 1'b1);
            s2_open = (s2 === 1'b1);
            targets = {st[2] === 1'b1, st[1] === 1'b1, st[0] !== 1'b1};
            ka_ls   = (ka === 1'b1);
            mux_ls  = (mux === 1'b1);
            chop_ls = (chop === 1'b1);
            for (int unit = 0; unit < UNITS; unit++) sel_ls[unit] = (sel[unit] === 1'b1);
        end
    end

    assign controls_unknown = powered &&
        $isunknown({bias_en, s1, s2, st, ka, mux, chop, sel});

    assign bias_running = en_ls && bias_current > 0.0;
    assign c1_shorted   = !s1_open;
    assign c2_shorted   = !s2_open;
    assign steer_vbe2   = targets[0];

    // -----------------------------------------------------------------------
    // Core state
    // -----------------------------------------------------------------------

    // The state advances at every change of a control and at least every
    // STEP_NS. Each interval is integrated with the switches as they were
    // during it, so the ramps start exactly at the switch edges, and a
    // comparator crossing inside an interval is interpolated.
    real  charge_c1;       // V_C1
    real  charge_c2;       // V_C2 - V_BE2
    real  updated_ns;
    real  input_diff;
    logic decision;
    logic glitch;

    // switches during the interval being integrated
    logic       held_en, held_s1_open, held_s2_open, held_ka, held_mux, held_chop;
    logic [2:0] held_targets;
    logic [8:0] held_sel;

    // V_BE is recomputed only when its current or units change
    real        cached_current;
    logic [8:0] cached_sel;
    logic       cached_fed;

    initial begin
        bias_current   = 0.0;
        vbe1           = 0.0;
        vbe2           = 0.0;
        vc1            = 0.0;
        vc2            = 0.0;
        supply_current = SUPPLY_OFF_A;
        charge_c1      = 0.0;
        charge_c2      = 0.0;
        updated_ns     = 0.0;
        input_diff     = -1.0;
        decision       = 1'b0;
        glitch         = 1'b0;
        held_en        = 1'b0;
        held_s1_open   = 1'b0;
        held_s2_open   = 1'b0;
        held_ka        = 1'b0;
        held_mux       = 1'b0;
        held_chop      = 1'b0;
        held_targets   = 3'b001;
        held_sel       = '0;
        cached_current = -1.0;
        cached_sel     = '0;
        cached_fed     = 1'b0;
    end

    // bias, settling from zero once enabled
    task automatic settle_bias(input real interval_ns);
        real target;
        target = held_en ? bias_target() : 0.0;
        if (target <= 0.0)
            bias_current = 0.0;
        else if ((target - bias_current) < 1.0e-9 * target)
            bias_current = target;
        else
            bias_current += (target - bias_current) * (1.0 - $exp(-interval_ns / BIAS_TAU_NS));
        supply_current = SUPPLY_OFF_A + SUPPLY_ON_A * bias_current / BIAS_A;
    endtask

    // Q1 is the selected unit, Q2 the other eight; with no select the mirror
    // drives V_BE1 to compliance, and Q2 without current collapses.
    task automatic bipolar_levels();
        logic fed;
        fed = held_targets[0] || held_ka || held_targets[2];
        if (bias_current == cached_current && held_sel == cached_sel && fed == cached_fed) return;
        cached_current = bias_current;
        cached_sel     = held_sel;
        cached_fed     = fed;
        if (bias_current <= 0.0) begin
            vbe1 = 0.0;
            vbe2 = 0.0;
        end else if (held_sel == '0) begin
            vbe1 = vdda;
            vbe2 = unit_vbe(bias_current) - VT * $ln(8.0 * AREA_RATIO);
        end else begin
            vbe1 = group_vbe(bias_current, held_sel, 1.0);
            vbe2 = group_vbe(bias_current, ~held_sel, AREA_RATIO);
        end
        if (!fed) vbe2 = 0.0;
    endtask

    // comparator input against V_BE1, offset reversed by CHOP
    function automatic real comparator_input();
        real offset;
        offset = held_chop ? -OFFSET_V : OFFSET_V;
        return (held_mux ? vc2 - C2_OFFSET_V : vc1 - C1_OFFSET_V) - vbe1 + offset;
    endfunction

    task automatic decide(input real since_crossing_ns);
        logic next_decision;
        next_decision = held_en && bias_current > 0.0 && input_diff > 0.0;
        if (next_decision != decision) begin
            decision = next_decision;
            schedule(next_decision, (held_mux ? DELAY_C2_NS : DELAY_C1_NS) - since_crossing_ns);
        end
    endtask

    task automatic advance();
        real interval_ns, interval_s, steered, previous, crossing_ns;
        int  paths;

        interval_ns = $realtime - updated_ns;
        interval_s  = interval_ns * 1.0e-9;
        updated_ns  = $realtime;

        // the interval just ended, under the held switches
        if (interval_ns > 0.0) begin
            settle_bias(interval_ns);
            bipolar_levels();

            // S3 divides the steered current among its closed targets
            paths   = int'(held_targets[0]) + int'(held_targets[1]) + int'(held_targets[2]);
            steered = (paths > 0) ? bias_current / paths : 0.0;
            if (held_s1_open && held_targets[1]) charge_c1 += steered * interval_s / C1_EFF_F;
            if (held_s2_open && held_targets[2]) charge_c2 += steered * interval_s / C2_EFF_F;
            vc1 = charge_c1;
            vc2 = vbe2 + charge_c2;

            previous   = input_diff;
            input_diff = comparator_input();
            crossing_ns = 0.0;
            if (previous != input_diff && (previous > 0.0) != (input_diff > 0.0)) begin
                crossing_ns = interval_ns * input_diff / (input_diff - previous);
                if (crossing_ns < 0.0 || crossing_ns > interval_ns) crossing_ns = 0.0;
            end
            decide(crossing_ns);
        end

        // the switches from now on
        held_en      = en_ls;
        held_s1_open = s1_open;
        held_s2_open = s2_open;
        held_ka      = ka_ls;
        held_mux     = mux_ls;
        held_chop    = chop_ls;
        held_targets = targets;
        held_sel     = sel_ls;
        if (!held_s1_open) charge_c1 = 0.0;
        if (!held_s2_open) charge_c2 = 0.0;
        bipolar_levels();
        vc1        = charge_c1;
        vc2        = vbe2 + charge_c2;
        input_diff = comparator_input();
        decide(0.0);
    endtask

    // output after the comparator delay, in the order decided
    logic decided;

    task automatic schedule(input logic value, input real delay_ns);
        fork
            begin
                #(delay_ns);
                decided = value;
            end
        join_none
    endtask

    initial decided = 1'b0;

    initial forever begin
        #(STEP_NS);
        advance();
    end

    always @(en_ls, s1_open, s2_open, targets, ka_ls, mux_ls, chop_ls, sel_ls, vdda) advance();

    // -----------------------------------------------------------------------
    // Comparator faults
    // -----------------------------------------------------------------------

    // Glitches fall at a fixed period with a jitter from a fixed LFSR, so
    // every run is the same.
    logic [15:0] lfsr = 16'hace1;

    initial forever begin
        #(GLITCH_PERIOD_NS * (0.75 + 0.5 * $itor(lfsr[7:0]) / 256.0));
        lfsr   = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        glitch = 1'b1;
        #(GLITCH_WIDTH_NS);
        glitch = 1'b0;
    end

    always @* begin
        case (comparator_fault)
            STUCK_HIGH: cmp = 1'b1;
            STUCK_LOW:  cmp = 1'b0;
            GLITCHING:  cmp = decided ^ glitch;
            default:    cmp = decided;
        endcase
    end

endmodule
