.. ---------------------------------------------------------------------------
.. failures.rst    design failures met, with cause and fix
.. ---------------------------------------------------------------------------

==========================
tayra-duty design failures
==========================

Each failure met while the first cut was built is kept here, with its cause
and its fix. Figures name the run that made them and come from the schematic,
except in section 4, where a figure of a drawn block says that it comes from
its extraction. None comes from a model.

1. Simulation of the whole sensor
=================================

1.1 No operating point with the bias off
   ``signoff sim signoff/tayra.toml conversion --corner tt`` stopped at the
   initial point with the kit's npn13G2 (VBIC) units at zero current.
   Cause: with EN low the units carry no current and the VBIC model has no
   operating point there. Fix: the clocked benches ramp VDDL and VDDA from
   zero and start from ``uic``; the sweep benches start with EN high and a
   ``.nodeset`` on the bias, so the operating point finds the running state.

1.2 Step stalls in VBIC during ramps
   A VDDA ramp stalled the step in the units at near-zero current. The
   first fix, ``chgtol=1e-16``, tripled the step count (8,193 against 2,428
   time points in 120 µs of a trim point). Fix: ``maxord=1`` (backward Euler)
   with the default ``chgtol``. Second-order gear and the trapezoidal rule
   both stop with "timestep too small" at the first comparator trip; so do
   ``reltol=1e-3`` and ``trtol=50`` later in the pair. The options stay at
   ``reltol=1e-4 method=gear maxord=1``, and every deck that starts from an
   operating point sets ``.option maxord=1`` itself, because the option in an
   included header did not take effect.

1.3 Self-heating network of the units
   With the kit's default ``selft=1`` the trim bench stopped at two of its
   twelve points at tt: no operating point at 85 °C, and "timestep too small"
   in a unit at 266.8 µs at −20 °C. A unit dissipates about 70 nW, which
   heats it by about 0.2 mK through the model's thermal resistance, so
   ``tayra_bjt`` sets ``selft=0`` on its nine units. Both points then ran
   (duty 0.3847 at −20 °C and 0.5406 at 85 °C). Second-order gear still stops
   at a comparator trip at −20 °C without self-heating, so ``maxord=1`` stays.

1.4 An analog clock cost every edge
   With an 8 MHz PULSE source into an adc_bridge, 100 µs of a test deck took
   22,106 time points; with the clock made by a d_osc in the digital domain,
   199. The clock reaches only the logic, so it is made in the digital domain.
   The deck's ``tran 20n`` step also capped every step at 20 ns; the runs now
   give ``tmax`` of 1 µs.

1.5 XSPICE lowers trtol
   ngspice sets ``trtol`` to 1 for the whole circuit when XSPICE devices are
   present. A 30 µs test of the conversion deck took 4,781 time points and
   100 s; with ``set xtrtol=7`` it took 1,795 and 41 s. But with ``xtrtol``
   at 7 and at 3 the run stopped with "timestep too small" at the first
   Φ1 to Φ2 transition (87.07 µs, tt), while 2 and 5 passed. A setting that
   fails by chance is no fix, so the clocked benches keep ``trtol`` at 1.
   With ``selft=0`` the same test still stopped at 87.07 µs at 7 and 3.

1.6 d_cosim aborted in the first nanoseconds
   ngspice aborted 1.46 ns into a run when the clock ran during the first
   tiny steps of the rail ramp. Whether it did depended on the stop time of
   the transient. Fix: the clock is gated off until 11 µs, after the rails.

1.7 Kit buffers stalled at the first clock
   With 1 ns bridge edges the step collapsed in a kit buffer at the first
   clock after reset. Fix: 5 ns bridge edges.

1.8 d_cosim vectors wider than 32 bits
   The duty word read 0.416 where the edges gave 0.541 (fast, 85 °C). Cause:
   the Verilator shim of d_cosim wraps the bit index at 32, so bits 32 and up
   of the 53-bit output vector took the values of bits 0 and up; a constant
   test pattern showed it. Fix: the wrapper has two output vectors of at most
   32 bits, ``controls`` (21) and ``words`` (32), of the same storage class so
   that vlnggen keeps their order, listed in one output list of the instance.
   A second bracketed list is taken as inout ports, which voided a run with
   "mismatched XSPICE/co-simulator output counts".

1.9 KLU crawls at the Φ2 to Φ3 transition
   KLU took 37 s against 47.5 s for the first 160 µs of a trim point, so it
   went into the options. In the CI run the trim points then crawled past the
   Φ2 to Φ3 transition at 201 µs: 222 to 231 µs after 15 min of CPU, where a
   whole point had taken about 2 min. The run was stopped and KLU taken out.

1.10 Cold trim points stop in the array
   In the CI run the trim bench failed at the slow and fast corners: one
   −20 °C point each (slow at 2.2 and 3.0 V, fast at 2.2 V) stopped with
   "timestep too small" in an npn13G2 unit at 488 to 508 µs, near the
   second C2 trip. The typical corner gave 0.20 °C over all twelve points.
   The supply bench stops the same way at the slow corner (27 °C, 509 µs),
   while tt and fast give 0.130 and 0.068 °C/V, and seeds 7 and 9 of the mismatch
   bench stop the same way in their DEM cycles at tt. Open: the three rows
   stand in ``signoff/pending``.

1.11 Cascode nodes dive at start-up
   With the kit's default tolerances (trapezoidal rule, ``reltol`` 1e-3) the
   conversion deck at tt, 27 °C stopped with "timestep too small" at
   15.53 µs, 0.5 µs after EN, in every run of the first cut. The nodes
   between each 30 µm long PMOS source and its cascode (``A1``, ``A2``,
   ``NA1``, ``TAILC``, ``LOADC``) fell to −2.1 V and, with 1 GΩ from each
   to VDDA, to −4.4 V, while PB fell by 1 V in 0.2 µs. Cause: the
   quasi-static channel charge of a long source device is drawn from the
   small node below it when PB moves fast, and the trapezoidal rule rings on
   that stiff node. With ``method=gear`` the run passed start-up, but the
   keep-alive's 60 µm source did the same to its own node (−3.6 V at
   15.6 µs). Fix: ``method=gear``, and no source longer than 30 µm on PB.

1.12 Comparator trips stop the solver
   With ``method=gear`` and the default ``reltol``, the conversion deck at tt
   stopped with "timestep too small" at a comparator trip whenever steps of
   250 ns to 1 µs were allowed: at the first C1 trip (147 to 149 µs) with
   1 µs and 500 ns, and at a later C1 trip (285.6, 560.6 or 698.1 µs) with
   250 ns. Every stop names an array unit, and every retry down to 1e-18 s
   fails as well, so once the first Newton step has failed the run does not
   recover. These runs, all at tt, 27 °C on the schematic, narrowed it down:

   - With the comparator's output cut from the logic the stop stays at the
     first C1 trip, so the digital path is not the cause.
   - The comparator alone, fed by its own bias cell, a 10 mV/µs ramp and a
     V_BE1 from one unit, trips cleanly with 1 µs steps (246 time points).
   - The comparator on a bias cell of its own, inside the sensor, still
     stops at the first C1 trip, so PB and PC are not the path.
   - With INN taken from an ideal 0.604 V instead of V_BE1 the C1 trips
     pass and the run stops at the next C2 trip instead.
   - A Gummel-Poon stand-in for npn13G2 stops at the same trip, so the VBIC
     model is not the cause.
   - A keep-alive of 100 nA in place of 25 nA (12.5 nA a unit in Φ2 instead
     of 3 nA) still stops at the first C1 trip.

   Cause found so far: the comparator's kickback at its trip lands on V_BE1
   through INN, and on V_BE2 through the multiplexer, V_C2 and C2, and in
   the schematic those nodes carry only about 50 and 100 fF, so the charge
   moves a high-impedance npn13G2 node in one step further than Newton can
   follow. Fix: a 1 pF reservoir on V_BE1 in ``tayra_bjt``, which moved the
   stop to the next C2 trip, the bottom-plate load of C2 on V_BE2 (0.5 pF)
   among the estimated wire loads, the comparator on a local copy of its
   bias (2.10), and steps of at most 100 ns. It is not the whole cause: in
   the CI run some trim points and mismatch seeds still stopped, at trips,
   at control edges and during the rail ramp, and those rows stay open.

1.13 d_cosim runs ahead of XSPICE at each trip
   Every comparator trip logs "XSPICE time is behind vtime" from the
   d_cosim instance, with the co-simulator up to 14 ns ahead of the analog
   time. XSPICE backs the analog solution up to the comparator's threshold
   crossing after the logic has seen the later clock edge. The cut test of
   1.12 shows that it does not stop the solver, and the duty word still
   agrees with the edges to 0.6 counts, so it is noted and left.

1.14 Control edges stop the solver at the fast corner
   With the bridges of the 18 controls at 2 ns edges, the conversion deck
   at fast, 85 °C stopped at 87.0645 µs, on the first Φ1 to Φ2 edge (KA
   rises and S3 breaks), with nothing in the circuit moving and with steps
   of 100 or 50 ns alike. A copy of the kit's npn13G2 without its 21.5 fF
   substrate capacitor stopped at the same point. With 5 ns edges the run
   went through. The first cut had met the same limit with kit buffers
   (1.7). Fix: the bridges keep 5 ns edges.

1.15 Floating cascode nodes at power-down
   With EN low, PB and PC sit at VDDA, so every node between a PB-gated
   source and its PC-gated cascode floats. When the start-up pulls PC down
   they are coupled several volts below ground (1.11). The start-up of
   ``tayra_bias`` now moves PB and PC with mirrored currents instead of a
   switch (2.5), and a 1 pF capacitor from PB to VDDA slows PB further. At
   fast, −20 °C, with 2 ns bridge edges, the conversion deck stopped at
   1.7 µs of the rail ramp with no decoupling and at 16.6 µs with 1 pF on
   PB and 0.3 pF on PC, and ran through with 1 pF on PB alone, so PC had
   no decoupling then. PC now has 1.5 pF together with a diode of six times
   the gm and a start-up pull of 40 times the bleed (2.13 and 2.17).

1.16 The named npn13G2 is not the cause of the stops
   Every stop names ``xq[8]``, but that name comes from the order of the
   netlist. VBIC and the ngspice diode flag non-convergence whenever their
   junction step is limited, and the last instance in the device list that
   did so is reported. With ``XQ[8]`` moved after ``XQ[0]`` the same stop named
   ``xq[7]``, the unit then last in the list, so every unit on V_BE2 is
   limited in each iteration. The PSP model of ``sg13_hv`` is compiled from
   Verilog-A without ``$limit`` and never reports itself. These runs, all on
   the schematic, found it:

   - The six stops of the CI run (tt −20 °C 2.2 V at 637.6 µs, slow 0 °C
     3.0 V at 174.7 µs, fast 0 °C 3.0 V at 1.90 µs, fast 70 °C 3.0 V at
     233.1 µs, fast −20 °C 3.6 V at 661.8 µs, fast 85 °C 2.2 V at 645.4 µs)
     repeat exactly, so a stop is a property of the time steps taken.
   - A deck with the rail ramp alone and the controls held by sources,
     without XSPICE, stops at 2.07 µs (fast, 0 °C) with the same message. Over
     twelve ramp times from 9.4 to 10.5 µs at fast 0 °C and twelve at fast
     −20 °C, 4 of 24 runs stop. With an ideal diode in place of each
     npn13G2, 8 of 24 stop and the diode of ``xq[8]`` is named. Without the
     41 transistors of ``tayra_switches``, none of the 24 stops. With steps
     of at most 20 ns none stops, with 50 ns 3 of 24 do.
   - Nothing in the circuit moves fast at a stop, and every smaller step
     fails as well, down to 1.25e-19 s. Over 1,400 Newton iterations are
     spent on the last time point.
   - A d_cosim output delay of 100 ns, which removes the "XSPICE time is
     behind vtime" messages (1.13), moves the stops to the following control
     edge, and a 3 pF load on V_BE2 moved three of the six to other times
     and removed three. ``gmin`` = 1e-11 moved the tt stop to 794 µs.

   Cause, as far as found: Newton fails at some steps where many ``sg13_hv``
   devices sit in weak inversion, during the rail ramp, at control edges and
   at comparator trips, and once it has failed no smaller step recovers. A
   run that stops is a numerical event, not a property of the circuit: the
   same six points with a step cap of 90 or 80 ns ran through, and the tt
   −20 °C 2.2 V point gave a duty of 0.386240 at 90 ns and 0.386252 at
   80 ns. One stop is not moved so easily: the slow, −20 °C, 3.0 V trim
   point stopped at 369.04 µs with 100 ns and at 368.92 µs with 90 ns, and
   ran with 80 ns (``signoff sim`` of the trim bench at slow). Fix: the sweep
   points and the conversion, current and mismatch decks run through a
   runner that repeats a run that stops with step caps of 90, 80 and 70 ns
   in turn, and keeps the log of each stopped attempt beside the run. The
   startup bench, with steps of at most 10 ns, keeps its single run. In the
   CI run five of the 36 trim points, the clean points of the ripple bench
   at slow and fast and the 2.2 V point of the headroom bench were run again
   and then ran through,
   while the nine conversion runs and the current run needed no second run,
   but the 3.2 ms DEM cycles of the mismatch bench stop far more
   often: ten of the twenty seeds stopped at least once, and seeds 3, 9 and
   18 stopped at every cap, so the spread row has no figure and stays open
   with its best one, σ 0.433 °C over the 17 seeds that ran.

1.17 Seeds 13 and 18 stop wherever their steps go
   On the extracted core of commit 64a5c20 seeds 13 and 18 of the mismatch
   bench stopped at every step cap from 100 to 70 ns. Each of the runs below
   is the mismatch deck run by hand at tt with the sample's header and its
   ``.option seed`` changed, one thread a run, on the same extracted core.

   - A rail ramp 0.1 µs longer (10.1 µs), 100 ns steps: seed 13 stopped at
     503.94 µs, seed 18 at 432.94 µs.
   - ``.option itl4=100`` on three stopping runs: each stopped at its old
     point (366.67, 432.94 and 503.94 µs), so more Newton iterations on
     the failing point do not help.
   - Every stop lies 0.1 to 0.3 µs after a control edge: the end of Φ1
     (KA rises and S3 breaks), the return to V_BE2 after a C1 trip, the
     end of Φ3, the return after a C2 trip. A run of seed 13 that saved
     every node up to its stop at 366.69 µs shows nothing fast there: the
     dump drive had risen 0.1 µs before, and the release nodes of the KA
     and ST0 level shifters fell at about 2 mV/ns.
   - ``.option rshunt=1e12`` (1 pS from every node to ground): seed 13 ran
     through (duty 0.456284, 1,528 s) and seed 18 stopped at 2,632.44 µs,
     the return after a C2 trip. With ``rshunt`` at 1e13, 1e14 and 1e15 the
     quick repros below stopped at exactly the same times as without it.
     The 1 pS moved the reading of seed 1, which runs either way, by
     0.12 °C (duty 0.457117 without, 0.457298 with), so the circuit
     depends on a node that carries picoamperes and the option is not kept.
   - Quick repros, ``set xtrtol=7`` with 250 ns steps, stop seed 18 at
     87.19 µs and seed 13 at 216.19 µs. Shunts of 1 pS on every port and
     net of one block at a time moved the seed 18 stop to 22.2 µs (bias),
     208.8 µs (bias, array and bank together) or left it (switches, level
     shifters, comparator, array, bank), so no one block holds the cause.

   - Seed 1, which runs either way, gave the same duty with the 10 µs and
     the 10.1 µs ramp (0.457117 in both, 1,646 and 1,353 s of CPU).
   - A runner that repeated a stopped run first with the ramp 0.1 and 0.2 µs
     longer was tried in a CI run of commit ce456bc: the conversion runs at
     fast, −20 and 85 °C stopped once and ran through with the longer ramp,
     but seed 1 stopped at 1,405.69 µs with both ramps. After the control
     edges the steps mostly fall back into one sequence, which is also why
     seed 1's duty did not move, so a longer ramp moves some stops and
     repeats others, while a smaller cap moves every step. The CI run was
     stopped and the runner keeps its step caps of 1.16.

1.18 The co-simulated logic is not the cause of the stops
   On the extracted core of commit 9439684 seed 1 of the mismatch bench
   stopped at 1,405.69 µs with 100 ns steps and at 2,164.56 µs with 90 ns,
   and seed 3 at 1,942.08 µs with 100 ns (``signoff sim signoff/tayra.toml
   mismatch --samples 3``). A run of seed 1 that saved every node from
   1,380 µs shows a C1 trip at 1,405.33 µs and nothing moving at the stop.
   Its log, like most stop logs, has "XSPICE time is behind vtime" just
   before the stop: the co-simulation has run on to a clock edge of a step
   that the analog solver then rejected, and it cannot go back.

   - The logic was synthesised by Yosys to 1,945 gates and flip-flops and
     written as XSPICE digital devices, whose state the event queue takes
     back with a rejected step, in place of ``d_cosim``. Seeds 1, 3, 4, 5,
     6, 7 and 9 and the conversion deck at tt, 27 °C all stopped between
     289 and 446 µs, at control edges, earlier than with ``d_cosim``. Not
     kept.
   - In the public source of ngspice's OSDI interface, the PSP devices of
     ``sg13_hv`` take their start from the last Newton iterate in every
     mode, where the kit's native devices (VBIC among them) restart from
     their stored state after a failed step. A failed step at a control
     edge would then leave every smaller step a bad start, which fits
     "every smaller step fails as well" (1.16). This was read, not tested
     on the installed ngspice 45, and the project runs the installed
     ngspice as it is.

   The stops stay a property of the solver at control edges. The runners
   keep their step caps, and the mismatch bench runs each seed once
   (3.6).

   Cause: not found. The stops follow the exact steps, and two seeds stop
   so often that no cheap move of the steps carries their 3.2 ms cycle
   through. ``spread_untrimmed`` stays listed in ``signoff/pending`` with
   the best figure of the latest CI run, and these runs are its recorded
   attempts.

2. Blocks
=========

2.1 Comparator delay
   A first-stage mirror of w=1u l=2u with a four-unit tail gave 703 ns of
   delay on the 1 mV/µs ramp. Shortening the mirror to l=1u and six tail units
   gave 332 ns but about 10 mV σ of offset. Fix: the mirror returned to
   w=1u l=2u with the six-unit tail, 535 ns and offsets within ±7 mV over five
   seeds (``benches/blocks/tayra_comparator_delay_tb.sp``,
   ``tayra_comparator_offset_tb.sp``, tt). With the local bias copy of 2.10
   the same decks give 533 ns at 2.2 V and offsets from −13.2 to 10.8 mV
   over the five seeds, which chopping cancels to 0.075 mV.

2.2 Switch netlist
   ``tayra_switches`` failed to netlist (xschem exit code 10). Cause: control
   pins drawn with ``iopin`` against ``dir=in`` in the symbol. Fix: ``ipin``.

2.3 Ramp bench of the switches
   The ideal bench current source drove the floating IS node without limit in
   the break-before-make gap. Fix: a clamp diode to VDDA in the bench, as the
   real cascode cannot rise above VDDA. C2_eff read 25 fF high with a 1 GΩ
   source resistance; it now uses 1 TΩ from a DC sweep of the kit's cascode.
   With S3's dump (2.8) IS no longer floats, and the clamp is gone.

2.4 Start-up injector of the bias
   The first cut's start-up injector pulled PB too far, giving a five to
   seven times overshoot and a slow tail. The slow mode is set by about
   3.5 pF of mirror gates on PB against the strong-inversion MP2, a time
   constant of 7 to 9 µs. Fix: a four times narrower core NMOS, so NG is
   fast, and an injection that hands over in proportion to the core's
   current (2.5).

2.5 Bias after a fast supply drop
   At fast, −20 °C, a drop of VDDA from 3.6 to 2.2 V in 1 µs turned the
   first cut's bias off, because its start-up acted only on a rising VDDA
   or EN. Fix: a start-up that holds in DC. An always-on bleed (a 0.3/600 µm
   PMOS) is mirrored into PB and PC while the core is off, and a device on
   NG takes the bleed away once the core runs, so the injection falls off
   smoothly. The bleed's own channel charge pulled the start-up node to
   −0.3 V during a 10 µs ramp until an NMOS diode isolated it, and it drew
   52 to 72 nA in power-down until a switch on EN blocked it. In the CI run
   of the repairs the startup bench then stopped at fast and slow, −20 °C,
   1.9 µs after a 3.6 V ramp, with the bleed's node SM at −0.8 V: the single
   600 µm device drew its channel charge from SM. Six 0.3/100 µm devices in
   series passed that case, but their inner nodes float while EN blocks the
   bleed, and in the next CI run the conversion deck at tt and five trim
   points stopped during the rail ramp (1.7 to 9 µs), so the single device
   was kept. Fix: the startup bench runs with steps of at most 10 ns, with
   which all four cases passed at fast, −20 °C where 25 and 50 ns stopped.
   The startup bench's step case covers the start-up at every corner.

2.6 Level shifter with VDDL lost
   A level shifter whose input was high when VDDL fell kept OUT high until
   VDDA cycled. Fix: a diode-connected 0.3/100 µm PMOS feeds a 0.3/20 µm
   PMOS gated by VDDL into HIGHB, which pulls the channel to OUT low within
   8.7 µs once VDDL is gone. A 0.3/50 µm release device stalled gear at the
   first edge. The release draws 1.4 nA from VDDA per channel with its input
   high while VDDL is up (tt, 3.0 V, 27 °C), because no stack referenced to
   VDDA can tell VDDL from VDDA over the supply range; a three-device stack
   that drew 6 pA stalled for 3 ms at slow, 2.1 V, −20 °C.

2.7 V_BE2 dips when the multiplexer switches
   In the first cut V_BE2 fell to 0.23 V after the end of Φ4, because MUX
   and MUXB come from one level shifter and cross together, so both
   transmission gates conducted while S1 and S2 were closed. Fix: cross-
   coupled NOR gates on MUX and MUXB. A symmetric pair sat with both outputs
   near 1.1 V through the whole rail ramp, because the µs steps of the
   implicit integration held the unstable state; the C2-side gate is now
   pulled up from the MUX line, so the C1 path wins with both lines low.

2.8 S3's dump made before it broke
   With the S3 lines driving the target gates directly, the dump closed
   while a target was still on. At Φ1 to Φ2 DUMP was pulled from 0.610 to
   0.568 V within 0.5 ns through IS into V_C1, and at Φ2 to Φ3 V_BE2 jumped
   21 mV. Fix: the three target gates are enabled through transmission gates
   only once a skewed inverter of the dump's NOR has risen.

2.9 S2 injection
   At 1 µm width, S2 left V_BE2 15.8 mV below its Φ2 level when it opened
   (fast, −20 °C, 3.6 V). Fix: S2 at minimum width, 0.05 mV; its 18 kΩ at
   2.1 V, slow, −20 °C still resets C2 with a 1.7 µs time constant.

2.10 Comparator trip kicks on PB and PC
   At each trip the first cut's second-stage load, gated from PB and PC,
   entered deep triode, and its tail cascode on PC saw the TAIL step: PB
   moved +16 mV and PC +49 mV at the trip, and −20 and −83 mV at the
   release, on a block bench at tt. Fix: the tail and the second-stage load
   take their gates from a local copy of the bias (one unit and cascode into
   a 1/20 µm NMOS mirror and a local diode), so no device on PB or PC sees a
   swinging drain. A diode clamp on STAGE1, tried first, drew current at the
   trip point and added −5 to −14 mV of offset that chopping does not
   cancel.

2.11 Input chopper made before it broke
   The first cut's input chopper pulled V_BE1 down by 0.29 V at each
   chopper edge. Fix: local inverters with a slow rise and a fast fall drive
   the four switches.

2.12 Comparator delay at 2.1 V
   At slow, −20 °C, the C1 delay was 16 ns longer at 2.1 V than at 2.2 V,
   because the NMOS-only output chopper barely passes STAGE1 near TAIL
   (1.43 V). Fix: transmission gates, 0.4 ns. The delay spread from 2.2 to
   3.6 V was 20 to 26 ns with a 2/4 µm NMOS in the bias copy, whose drain
   follows VDDA; a 1/20 µm NMOS gives 8.9 to 14.9 ns.

2.13 PC still moves after some edges
   With the kicks of 2.10 gone, the CI run gave PB within 0.12 mV of VDDA
   after every edge, but PC 1.34, 2.33 and 3.45 mV at slow, tt and fast,
   against the 1 mV of the project's ``bias_kick`` row: PC moves when S3
   joins V_C1 (IS falls from 0.6 V to 0 V under the cascode) and when four
   controls switch on one clock, and it has no capacitance to VDDA to
   follow the supply's droop. Attempts: the comparator's local bias copy
   (from about 50 mV to these figures), 1 pF from PB to VDDA (PB met), and
   0.3 pF from PC to VDDA, which stalled the start-up at fast, −20 °C
   (1.15). A fourth attempt, 1 pF from PC to VDDA with the 5 ns control
   edges, started and converted at every corner but gave 2.56, 8.55 and
   1.01 mV at tt, slow and fast (conversion deck run on its own at each
   corner, schematic): PC then recovers from each edge with the slow time
   constant of 1 pF on its diode-connected PMOS, so it was not kept. The
   crossed corners give the same picture (2.83 mV at slow process, 85 °C,
   3.6 V). Fix: MP3 at 1/30 µm fed by about 200 nA (two copies of MN1),
   which gives PC about six times the gm at the V_SG that the unit sources'
   headroom needs, together with 1.5 pF from PC to VDDA. PC then moves
   0.32, 0.16 and 0.51 mV at tt, slow and fast, and the unit sources keep
   0.43, 0.35 and 0.55 V (``signoff sim signoff/tayra.toml conversion`` at
   each corner, extracted array). The start-up needed 2.17.

2.14 Reading shift under supply ripple
   Under the ripple row's ±50 mV square at 40 kHz the reading shifted by
   3.38, 9.27 and 6.09 °C at tt, slow and fast (CI run), while the headroom
   and supply rows were met. Cause: the eighteen level shifters drive their
   outputs at VDDA, so each 1 µs ripple edge moves the DEM switch gates by
   100 mV. Their gate charge lands on the units: eight 20/0.5 µm MB gates on
   V_BE2 against one 20/0.5 µm MF and one MS gate on V_BE1, so at tt V_BE2
   jumped 9 to 12 mV and V_BE1 only 1.2 to 1.7 mV at each edge. C2 floats on
   V_BE2, so the comparator saw 7 to 10 mV for about 2 µs, and an edge up to
   8 µs before a C2 trip ended the ramp early by up to 7 µs. With only the
   SEL level shifters on a quiet copy of VDDA the shift fell from 3.38 to
   0.014 °C at tt, and the comparator's trip overdrive did not change, so
   neither the comparator nor headroom was the cause. Fix: MB is 2.5/0.5 µm,
   so the eight MB gates match MF and MS in area and a supply step moves
   V_BE1 and V_BE2 alike. The ripple deck at each corner then gave 0.047,
   0.012 and 0.041 °C at tt, slow and fast, and 0.041 and 0.287 °C with the
   ripple delayed by 6.25 µs (sweep points run on their own, schematic).
   MB now drops 12.3 µV at its 12.5 nA at the slow corner (2.2 V, −20 °C)
   and up to 21.6 µV at 85 °C and 2.2 V (tt and slow process), 22.6 µV at
   sf and 23.6 µV at slow process and 2.1 V, all at 85 °C, where the unchanged
   MF drops 23.5 µV as well (``tayra_bjt_dc_tb`` at those conditions, and the
   independent review of the change). The plan's 20 µV for the DEM switches
   is thus missed at the hot end at low supply, by MF before the change too.
   The drop moves the untrimmed reading by about −0.03 °C at 27 °C and
   3.0 V, and by at most 0.02 °C over 2.2 to 3.6 V after the two-point trim.

2.15 Block testbenches without the dump port
   ``tayra_bjt_dc_tb``, ``tayra_bjt_alpha_tb`` and ``tayra_capbank_ramp_tb``
   predated the ``DUMP`` port of ``tayra_bjt`` and ``tayra_switches`` and
   stopped at the netlist ("Too few parameters for subcircuit"), so
   ``make blocks`` stopped at the first of them. Fix: each ``tayra_bjt``
   instance has a ``DUMP`` node of its own, and the switches of the ramp
   testbench get one npn13G2 unit on a 25 nA leg as their dump, as in
   ``tayra_switches_inject_tb``. Run by hand on the ss models at 2.2 V,
   ``tayra_bjt_dc_tb`` still finds no operating point at −20 °C (gmin and
   source stepping fail), while 27 and 85 °C run; the testbench is run at
   tt by ``make blocks`` and at the crossings, where it passes, and the
   whole sensor at the slow corner starts from a rail ramp with uic. Open.

2.16 Ramps that start before their counted edges
   The conversion bench measures where each ramp starts, as the intercept
   of a straight line fitted to 20 to 80% of the ramp with its level before
   the ramp, against the edge that its count starts from
   (``python/tayra/ramps.py``). On the landed core both start early, C1 by
   28 to 106 ns and C2 by 103 to 151 ns over tt, slow and fast at −20,
   27 and 85 °C (``signoff sim signoff/tayra.toml conversion`` at each
   corner, on commit 64a5c20 with the measurement of this section), against
   the 12 ns of the rows ``ramp_start_c1`` and ``ramp_start_c2``. Three
   attempts were made on a branch of the design, each with the whole sensor
   at tt, slow and fast:

   - Attempt 1: S2 opens one clock before S3 moves from V_BE2 to V_C2 on
     one edge, with the V_BE2 branch turned off a few ns late by an
     inverter pair whose PMOS is 0.3/8 µm, the count cleared on that edge;
     S1 widened to 3 µm with a half-width dummy on V_C1 driven in
     antiphase. C1 started within 0.6 to 9.3 ns, but C2 29.7 to 38.3 ns
     late: the V_BE2 branch's channel charge and its gate's coupling to IS
     (0.33 fF extracted) land on C2 through the V_C2 branch, about 2.5 fC
     at slow and 4.2 to 4.6 fC at fast, and the 8 µm PMOS stretched the
     overlap to 14 to 28 ns.
   - Attempt 2: the inverter PMOS at 2 µm (3 to 8 ns of overlap) and a
     0.5 µm NMOS dummy on V_C2 switched on at the hand-over; S1 closes one
     clock after the multiplexer moves. Every whole-sensor row was met (C1
     within 0.4 to 8.9 ns, C2 within 1.8 to 7.2 ns), but the V_BE2 fall of
     the whole sensor rose from 5.1 to 6.3 mV to 6.8 to 9.9 mV, because C1
     now discharges in a few ns instead of about 90 ns, and the switches'
     own row ``vbe2_dip`` failed at 23.6 to 53.6 mV: the dummy returned its
     charge at every return to V_BE2 with S2 closed.
   - Attempt 3: the C2 dummy driven by a latch, set by ST[2] and reset by
     ST[1], so that its charge is returned at the start of Φ2. The whole
     sensor met every row again (C1 within 0.4 to 10.0 ns, C2 within 0.3
     to 8.8 ns, V_BE2 fall up to 8.9 mV, and 9.4 mV at slow, 2.1 V), and
     the drawn switches passed DRC and LVS, but their own ``vbe2_dip`` row
     failed at 15.8, 11.0 and 20.4 mV at tt, slow and fast (``signoff run
     signoff/tayra_switches.toml``): at the multiplexer move that ends Φ4,
     V_BE2, V_C2, IS and VIN fall about 20 mV within 1 ns while the
     delayed V_BE2 drive falls, for a cause not found.

   None is kept, because each breaks a row that the landed switches meet.
   The two ramp-start rows stay in ``signoff/pending`` with the landed
   figures, and the attempt 3 figures as the best that the rows reached.
   A minimum S1 that closes first and a wide S1 that closes about 200 ns
   later took the V_BE2 fall of a block testbench from 9.6 to 4.4 mV with an
   ideal delay, and is the next attempt, with a control line of its own.

2.17 PC decoupling slowed the start-up
   With PC held by 1.5 pF to VDDA and MP3 at 1/30 µm fed by about 200 nA
   (the fix of 2.13), the start-up still pulled PC through MS2 at 8 times
   the bleed, about 55 nA at slow, −20 °C. PC fell only 0.77 V in the 25 µs
   after the ramp, and the core could not start until the cascodes turned
   on, at about 37 µs, while MS1 pulled PB 2.1 V below VDDA, so the core
   overshot to 178 nA and recovered with its own 7 µs time constant. The
   ramp case settled in about 55 µs at slow, −20 °C (a copy of the startup
   bench's first case with more nodes saved, schematic bias) and 40.5 µs at
   tt, −20 °C (``signoff sim signoff/tayra.toml startup``). MS2 at 12/1 µm
   gave about 40 µs on the same copy. Fix: MS2 at 20/1 µm, 40 times MSC like
   MS1, so PC keeps pace with PB: 31.2 µs at slow, −20 °C on the startup
   bench, and every corner and both temperature ends within 50 µs.

3. CPU time
===========

3.1 One pair costs far more than its budget
   The budget of a pair of the whole sensor with its logic is 20 s of CPU.
   The first cut spent about 300 s on a phase-driven pair at tt (16,693
   time points, 7,957 rejected), under ``reltol=1e-4``, gear and
   ``maxord=1``, with about 1,000 time points at each control edge. Three
   attempts were made on the conversion deck at tt, 27 °C, each a 750 µs
   run of the rail ramp, the hold and two pairs, on the schematic:

   - Attempt 1, the kit's default tolerances with ``method=gear`` and steps
     of up to 1 µs: the run stops at the first comparator trip (1.12).
     Steps of up to 250 ns passed at 27 and 85 °C (94 and 108 s for the
     whole run) but stopped during the rail ramp at −20 °C.
   - Attempt 2, steps of at most 100 ns, with the bridges driving the level
     shifters through 2 kΩ instead of eighteen kit buffers: 127 s for the
     run with the first-cut comparator, about 45 s a pair. Each control edge
     now costs about 65 time points instead of 1,000, but the 100 ns cap
     sets 10 points a µs along every ramp, over half of all points.
   - Attempt 3, ``set xtrtol=7``: 7% fewer points on a 400 µs run, but the
     start-up stopped at 15.5 µs in other runs, so it was not kept.

   With the repaired comparator, shifter and switches (41 transistors) the
   run takes 160 s at tt, 27 °C and 181 s at slow, −20 °C; the second pair
   takes about 54 and 56 s, apportioned by its share of the accepted time
   points (4,191 of 12,519 and 5,000 of 16,044). The row stays open in
   ``signoff/pending`` as ``cpu_budget`` with this figure. Larger steps would
   not meet it either: a trim point at tt, 27 °C, 3.0 V took 127 s of CPU
   with steps of up to 200 ns and 126 s with 100 ns (sweep point run on its
   own, schematic), so the time points are set by the circuit's events and
   the step control, not by the cap.

3.2 CI time of the repeated runs
   The CI run of the narrower MB and the repeated runs took 5,331 s on 8
   cores and 40,177 s of CPU, against 2,366 s and 18,397 s for the run before.
   All twenty mismatch seeds now run to their end where nine had stopped
   early, ten of them ran more than once (up to four times), and the decks
   took 1.4 to 2 times their CPU time alone under CI's load of up to 14
   processes on 8 cores. The wall time stays under the 100 minutes that a
   landing may take, and ``cpu_budget`` stays open with these figures.

3.3 Relaxed truncation error in the DEM cycles
   ``set xtrtol=7`` with steps of at most 250 ns halves the cost of the
   conversion deck at tt, 27 °C (112 s of CPU for 5,299 accepted points
   against 206 s for 12,614, with the pair duty 1.5·10⁻⁵ apart, two runs
   side by side on the landed core, as recorded in the project's known facts
   about the tools, section 2). In the mismatch bench's DEM cycles on
   the extracted core of commit 64a5c20 it stopped seed 18 at 87.19 µs and
   seed 13 at 216.19 µs, where the landed options run 400 to 500 µs before
   their first stop (design failures, 1.17). With ``rshunt=1e12`` it carried
   seed 13 through in 587 s of CPU against 1,528 s with the landed options
   (duty 0.456279 against 0.456284), but ``rshunt`` is not kept (1.17).
   Not kept: a DEM cycle is 3.2 ms of these stops.

3.4 CI time on this machine
   The CI run of commit dbb856e (``.ci/run`` on a clean clone, started at
   05:30) had not ended when this record was written, 53 minutes later:
   the conversion and trim benches had ended, and one of the twenty
   mismatch seeds. Under CI's load a seed took 2,099 s of CPU for 54,173
   accepted time points, where the CI runs of commit 34d86b9 took about
   1,300 s for the same count, and the conversion deck at tt 396 s against
   225 s, so this machine runs the same decks about 1.6 times slower. Seeds
   1, 3, 4 and 9 stopped at 100 ns and seed 1 again at 90 ns, each stop
   costing up to a whole cycle again. At that rate the run needs over two
   hours, more than the 100 minutes that a landing may take. Fix: the
   mismatch bench repeats a stopped seed at 90 ns only, as further caps
   cost up to a whole cycle each. A seed that would have run at 80 or 70 ns
   now leaves the row without a figure, as the seeds that stop at every cap
   already do (1.17). On the final commit, ``signoff sim signoff/tayra.toml
   mismatch --samples 2 -j 2`` ran seed 2 with the same reading as the CI
   run (27.5210 °C) in 986 s of CPU with two runs on the machine, against
   2,099 s under CI's eight, so a run's CPU time about doubles under full
   load. The time of a CI run with this change has not been measured, and
   ``cpu_budget`` stays open.

3.5 A relaxed first run
   With the CI run of 3.4 over two hours, a runner was tried that starts
   every whole-sensor run with ``set xtrtol=7`` and steps of up to 250 ns,
   and repeats a stopped run with XSPICE's tolerance of 1 and the step caps
   of 1.16. Runs by hand on the extracted core of commit dbb856e, at tt with
   the CI's cells and sample headers, and ``signoff sim`` of the conversion
   bench at slow and fast:

   - Mismatch seeds 4 and 7 ran through in 551 and 581 s of CPU on a
     loaded machine (reading 27.5186 °C for seed 4, against 27.5115 °C at
     90 ns in the CI run). Seeds 2, 3, 5, 6, 8 and 9 stopped, at 2,921.6,
     0.0018, 1,159, 1,193, 2,653 and 2,632 µs, and would then run again at
     100 ns for about 2,100 s each, so the DEM cycles would cost about as
     much as now.
   - The conversion deck at slow, −20 °C ran through in 169 s with a pair
     duty of 0.385110 against 0.385069 at 100 ns in the CI run (about
     0.03 °C). At fast, 85 °C it ran through in 168 s with 0.545138
     against 0.544856 at 70 ns in the CI run, 2.8·10⁻⁴ or about 0.18 °C,
     and a word error of 0.71 against 0.36 counts.

   Not kept: the DEM cycles gain nothing, and at fast the relaxed runs
   move a pair's duty by a sixth of the model's 0.001, so a bench that
   mixed relaxed and tight runs would carry that into its figures.

3.6 CI over its limit, by a fixed run length and repeated seeds
   The CI run of commit 9439684 did not end within CI's 120 minutes: the
   sign-off of the whole sensor had printed its table, and the three drawn
   blocks were still to run. Runs by hand on that commit gave the shares:

   - Each whole-sensor run went on to a fixed stop time that covers its
     slowest case. At tt, 27 °C the conversion deck's word is strobed at
     639.7 µs of 750, at 85 °C at 578.7 µs, and a DEM cycle's word at
     2,925.7 µs of 3,200.
   - Seed 2 of the mismatch bench took 883 s of CPU with up to eight other
     runs beside it (reading 27.5210 °C, as in the CI run of dbb856e).
     Seeds 1 and 3 stopped at 100 ns, seed
     1 again at 90 ns (1.18), and each repeat costs up to a whole cycle.
   - The same 150 µs deck took 37 s of CPU alone, 41 to 46 s with eight
     copies on the 8 cores and 47 to 52 s with sixteen, so the machine loses
     little to load up to one run a core.

   Fix: a whole-sensor run now ends 10 µs after the strobe of the word that
   its bench measures (``--strobe`` of the runners). The strobe pauses the
   transient and the run goes on to the margin, so every time step up to
   there is the same. The conversion deck at tt on the extracted core then
   ended at 641.7 µs with 12,675 time points against 14,807, and printed
   the same figures (pair duty 0.456596, word error 0.2370 counts). The current bench's pair
   ends 6.1 µs after the strobe, inside the margin. The mismatch bench runs
   each seed once at 100 ns: a stopped seed leaves the row without a
   figure, as seeds 13 and 18 already did at every cap (1.17), and
   ``spread_untrimmed`` stays listed.

   With these changes the CI run of commit e799809 (``.ci/run`` on a clean
   clone with an empty HOME) ended green in 5,445 s on 8 cores and 38,311 s
   of CPU, the first part of it beside other work on the machine. Its
   sign-off of the whole sensor took 4,575 s for the rows and 707 s for the
   planted faults, nearly all of it the start-up fault, whose bench ran its
   four cases at each of six points although the first case already fails.
   The startup bench now leaves out the later cases once one has failed; on
   the patched copy at tt, 27 °C the run then ended in 144 s. Nine of the
   twenty seeds stopped (1, 3, 4, 7, 9, 13, 17, 18 and 19), and the eleven
   that ran read σ 0.553 °C. The CI run of commit 46cb03c, with this
   change and with the logic bench, the routed flow and the planted logic
   fault added, ended green in 5,247 s on 8 cores and 37,898 s of CPU, with
   333 s for the two planted faults of the whole sensor.

4. Layout
=========

4.1 C2/C1 of the drawn bank out of its limit
   With each C1 row's tabs on a TopMetal2 bus of its own, three buses of
   about 250 µm ran 2 µm from the VC2 bus, and C1 carried 18.6 fF of wiring
   a unit against 9.7 fF for C2. The extracted ratio was 9.185 at tt, 0.70%
   below 74/8 against the ±0.5% of the block's ``alpha`` row. Fix: the eight
   C1 plates are joined on TopMetal1 across their gaps and leave the cluster
   by one bus, which gives 10.9 against 9.4 fF a unit and 9.239.

4.2 Magic's MIM.e against the kit's deck
   Magic's own rules flag MIM.e wherever a tab crosses the edge of a MIM plate
   drawn in another cell, at all 132 units when read back from GDS, while the
   kit's KLayout deck, which signoff runs, passes them. Noted in the drawing
   script; the KLayout deck stands.

4.3 Small pads of the drawn switches
   At 0.3 µm width the generator's gate contact came within 0.168 µm of the
   source and drain pads (156 errors of M1.b), and pads of nets drawn on one
   layer were under the minimum area (M1.d, M2.d). Fix: the gate contact is
   set 0.3 µm from the channel, signal pads grow away from the gate, and
   sources on a rail are drawn without their via.

4.4 Coupling in the switch channel
   The first track order of the switches' Metal3 channel put the MUXC2B stub
   beside VIN and VC2 (V_BE2 dipped 19.3 mV at slow on the extracted block),
   GATE0 beside IS (IS strayed 229 mV at tt, over the 200 mV row) and MUXC1
   beside V_BE2 (22.7 mV at fast). Fix: the analog tracks lie next to the
   NMOS row, then a free slot, then the multiplexer gates; the extracted
   dip is at most 4.63 mV and the stray 117.5 mV.

4.5 Dummy units of the array
   The 16 shorted npn13G2 dummies around the 3×3 array were first added to
   the schematic for LVS, which put 144 equations into every whole-sensor
   run. signoff's LVS drops shorted dummies and matched without them, so the
   schematic has none.

4.6 The array's DEM switches after the ripple fix
   With MB narrowed to 2.5 µm (2.14) the switch row, drawn for 20 µm
   devices, failed DRC (M2.d, V2.c1) and LVS (no MB gate on each SELB[k]).
   The row was redrawn for the new width.

4.7 False overshoot in the array's block testbench
   With 1 µs steps, gear showed a 0.7 mV overshoot of V_BE1 after a DEM step
   and the trapezoidal rule rang by ±5 µV, against 0.4 µV from a reference
   run at ``reltol`` 1e-6 with 20 ns steps. Fix: gear with steps of at most
   100 ns (0.3 µV).

4.8 Self-heating in the extracted array
   The first whole-sensor run on the extracted array (conversion bench at
   tt, ``signoff sim``) stopped at 149.56 µs at every step cap from 100 to
   70 ns, in unit ``xq_1_``, after ngspice's "temperature limiting function
   received NaN". Cause: Magic's netlist gives each npn13G2 its size but not
   the schematic's ``selft=0``, so the kit's default self-heating came back,
   the case that the kit notes as stalling at zero current and in the cold.
   Two trim points run before (tt, 27 °C, 3.0 V and slow, −20 °C, 2.2 V)
   had not stopped and differed from ``selft=0`` by at most 5e-6 in duty.
   Fix: ``make extracted`` writes the array's netlist for both sign-off
   configurations from Magic's, with ``selft=0`` put back on each unit
   (``scripts/array_netlist.py``, set by the ``extracted`` key). The same
   script leaves out the sixteen dummy units, whose four terminals all lie
   on VSS: they carry nothing, LVS drops them (4.5), and a trim point at tt
   took 88 s of CPU without them against 96 s with them, at the same duty to
   1e-6 (sweep points run on their own, extracted core).

4.9 Solver stops without the routes between the drawn cells
   With the wire loads of IS, DUMP, VC1, VC2 and V_BE2 first taken out of
   ``tayra_analog`` for the drawn cells, the trim bench stopped at every
   step cap at 3 of its 36 points on the schematics (tt, 85 °C, 3.0 V; slow,
   85 °C, 2.2 V; fast, −20 °C, 2.2 V) and at 1 of 36 on the extracted core
   (tt, −20 °C, 2.2 V, at 168.69 µs with every cap), where the CI run with
   the loads had run all 36 (``signoff sim`` at the three corners). On that
   extracted point, the 15 fF on IS alone or the 20 fF on DUMP alone let the
   run through, and the loads of VC1 and VC2 alone did not (it stopped at
   799.94 µs). Cause: IS and DUMP, the two nodes that S3 switches, then hold
   only the few femtofarads of the extracted cells. The wires that join
   the cells are real, though not drawn yet. Fix: every net between blocks
   keeps an estimate of its route (IS 15 fF, DUMP, VC1, VC2 and V_BE2 20 fF);
   V_BE2 loses the 500 fF that stood for C2's bottom plates, which the bank's
   extraction now carries (about 1.2 pF). The four points then ran at the
   first cap (sweep points run on their own). The same point's pair duty
   was 0.386392 with both loads, 0.386781 with IS's alone and 0.387030 with
   DUMP's alone: the charge that S3's breaks leave on these nodes moves the
   untrimmed reading by up to 0.4 °C, so the drawn top level's extraction
   must replace these estimates.

4.10 A schematic trim point stops without C2's bottom plates
   ``make trim-schematic`` on commit 34d86b9 gave 0.1425 and 0.1265 °C at tt
   and slow, but at fast the point at −20 °C, 3.6 V stopped at every step
   cap (at 150.44 µs with 100 and 80 ns, at 1.69 µs in the rail ramp with
   90 and 70 ns), so the sweep gave no figure there. Run on its own with
   100 ns steps, the point stopped again at 150.44 µs; with the 500 fF that
   stood for C2's bottom plates on V_BE2 before the bank was drawn it ran
   (duty 0.386877), and on the extracted core, which carries about 1.2 pF
   there, it ran as well (duty 0.387107). Cause: the kit's cap_cmim model
   has no plate capacitance, so the schematic leaves V_BE2 with the 20 fF
   of its route and the junctions alone. Not fixed: an ideal capacitor in
   the bank's schematic would fail LVS, and the sign-off runs the extracted
   bank. The schematic's error at fast is taken over the other 11 points,
   0.1535 °C, from the run's own point files with the project's trim
   (``python/tayra/trim.py``); with the by-hand point it is the same.

5. Logic and the routed control
===============================

5.1 A reset test that an unknown input can pass
   In the first version of the Icarus reset test, rst_n and en were still
   unknown at the first rising clock edge. Icarus then takes the ``else``
   branch of each register, so a register whose reset was removed still got
   a known value, and removing the reset of ``bias_en`` read 0 unknown
   outputs. Fix: the testbench asserts rst_n before the first rising edge.
   With that, a copy with the reset of ``duty`` removed gives 80,064
   unknown output bits (``tests/test_logic_bench.py``). Registers that en
   low clears before they reach an output (the phase, the DEM pointer and
   the comparator synchroniser) cannot show in this test.

5.2 The logic bench stopped at its own wall limit
   The first ``signoff sim signoff/tayra.toml logic`` with the
   self-checking bench stopped at the script's 600 s limit for Icarus, on
   a machine with a load of about 16 on 8 cores, although the run needs
   about 21 s of CPU alone. Fix: the limit is 1,800 s and the bench's
   ``minutes`` 40, guards against a hung simulator only; the bench's own
   length is set by its clock counts. ``signoff sim`` on 9d7d751 and the
   CI run of 46cb03c then met the three rows of the logic.

5.3 The first flow configuration over its time
   The first configuration of the stock ORFS flow for ``tayra_ctrl`` took
   12.3 minutes, mostly in detailed routing, against the 10 minutes allowed
   it in CI. Fix: area mapping in synthesis, 35% utilisation with a
   placement density of 0.50, cell padding of two sites and one, and no
   timing-driven placement. ``signoff sim`` of the flow bench on 282eb3a
   then took 5.3 minutes with 96.1 ns of setup and 0.123 ns of hold slack.
