.. ---------------------------------------------------------------------------
.. design_review.rst    review findings and what covers them
.. ---------------------------------------------------------------------------

===========================
tayra-duty design review
===========================

1. Findings of the plan review
==============================

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below is named by its number in the
review of revision 1 of the plan. Revision 2 carries every fix. The last
column names the test or run that covers the finding, or the part of the work
that will, and says plainly where that part is not built yet. Every figure
quoted in this table comes from the schematic; none is from an extracted
layout or from the model, which did not exist then.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 45

   * - ID
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - serious
     - Counts of the two conversions of a pair, and of the nine pairs of a DEM
       cycle, are summed and divided once in ``tayra_ctrl``, so the comparator
       offset cancels exactly. The edge-time duty of the benches is summed the
       same way (``python/tayra/conversion.py``).
     - Conversion bench: ``conversion.word_error_counts``, the pair word against
       the summed edge-time duty. The logic bench with a ±5 mV offset in the
       model (its two offset lanes) and the mismatch row over 20 seeds are the
       other covers.
   * - R2
     - serious
     - CPU time of one pair measured. It is far over the 13 s budget, so the
       sweep benches (trim, supply, mismatch, ripple) drive the level shifters
       from the fixed phase sequence of ``scripts/phase_drive.py``. Only the
       conversion and current benches keep the logic.
     - CPU time of the conversion bench at tt, 27 °C and slow, −20 °C and of
       a phase-driven trim point, measured on the schematic, in the README,
       section 4, with an estimate of the CI wall time on eight cores; a
       whole CI run was not timed to its end in this work. Still over budget
       with the fallback, recorded in the design failures and open in
       ``signoff/pending``.
   * - R3
     - minor
     - The C2 unit count comes from the simulated two-point trim residual with
       the real bias current, not from the slope ratio.
     - ``benches/blocks/tayra_bjt_alpha_tb.sp``: 1 °C sweep from −20 to 85 °C,
       residual per candidate N2 from 70 to 80. N2 = 74 at tt, slow and fast.
       The trim row is the final cover.
   * - R4
     - minor
     - Quantisation is budgeted, the DEM word is the reading, and the bias uses
       rppd.
     - ``tayra_bias`` uses rppd; ``benches/blocks/tayra_bias_tran_tb.sp`` gives
       77 to 133 nA over corners and temperature. The count step at fast, 85 °C
       is printed by the conversion bench there (``pair*_t_vbe_us``). The model
       trim of the DEM word waits for the model.
   * - R5
     - serious
     - Φ1 steers the current into V_BE2, a 25 nA keep-alive feeds V_BE2 in Φ2,
       S3 breaks before making between different voltages, and S1 closes only
       after S3 has left V_C1. Φ3 is 16 µs.
     - Conversion bench at tt: ``vbe2_lowest_v`` (V_BE2 after the hold) and
       ``vbe2_drift_uv`` (its change across each Φ4). The slow-corner run on the
       extracted core is part of CI since the core was drawn (CI run of
       46cb03c).
   * - R6
     - serious
     - S3 is of minimum width (0.3/0.45 µm). The model will take C1_eff and
       C2_eff from simulated ramp slopes.
     - ``benches/blocks/tayra_capbank_ramp_tb.sp``: C1_eff 10.025 pF, C2_eff
       93.749 pF at tt with 75 units. The model row waits for the model.
   * - R7
     - minor
     - Capacitor mismatch budget corrected to 1%/√area; unit capacitors kept
       for the common centroid.
     - ``benches/blocks/tayra_capbank_mismatch_tb.sp``: C2/C1 over 20 seeds,
       σ 0.0105 %.
   * - R8
     - serious
     - The startup bench prints ``settle_us`` only when the final bias current
       lies in 60 to 170 nA and the start-up branch carries under 1 nA, and it
       also runs EN rising at a steady 2.2 and 3.6 V.
     - Startup row at every corner, −20 and 85 °C: 18.0, 19.9 and 17.1 µs
       worst at tt, slow and fast (``signoff sim signoff/tayra.toml startup``
       at each corner). The planted fault
       ``tests/faults/startup_branch_removed.patch`` removes the start-up
       branch: in a patched copy at tt no case printed ``settle_us`` at
       −20 °C and both EN cases were rejected at 85 °C, so the row was not
       measured. The ``[[fault]]`` entry repeats this in every CI run.
   * - R9
     - serious
     - Φ1 is held 512 clocks after bias_en rises, and every benchmarked pair
       follows the hold. The logic also discards the first pair after en
       rises (section 2, case 1).
     - Conversion bench: ``pair1_duty``, ``pair2_duty`` and ``pair_step`` at
       every corner it runs.
   * - R10
     - serious
     - The DEM pointer advances only on an accepted pair that counts, the DEM
       sums clear on en and on a rejection, and valid_dem needs nine accepted
       pairs that cover every unit.
     - The logic bench with en toggled mid-cycle and a forced timeout, which
       checks nine distinct SEL codes behind every valid_dem.
   * - R11
     - serious
     - A pair is rejected and fault is set for a charge phase under 64 clocks,
       at 2048 clocks, or with cmp high at the end of Φ1 or Φ3. The divider
       never starts on a zero denominator.
     - The logic bench with the comparator stuck high, stuck low and
       glitching, in Icarus and Verilator. The planted fault
       ``tests/faults/stuck_comparator_accepted.patch`` drops the rejection
       at the timeout, and the bench then counts failures.
   * - R12
     - minor
     - Every level shifter reads as input low while VDDL is absent (OUT low,
       OUTB high, no static current). S1, S2 and the V_BE2 branch of S3 take
       OUTB, so the core sits with the bias off, both capacitors shorted and
       S3 on V_BE2.
     - ``benches/blocks/tayra_ls_powerup_tb.sp`` (VDDA ramped with VDDL at 0,
       then VDDL with IN low). The conversion and current benches ramp VDDL
       and VDDA from zero before reset. The logic bench runs the same order
       on the model and checks the parked core and its VDDA current.

2. Cases from the second review of the plan
===========================================

A second reading of the plan and the specification raised two cases. Both
held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Case
     - Status
     - Fix and cover
   * - A VDDA ramp with en already high lets the hold expire before VDDA is
       up, and the first pair is accepted about 17 °C low.
     - fixed in the logic
     - ``tayra_ctrl`` discards the first completed pair after en rises and
       after every rejection, and starts the DEM sums after it. The logic
       bench ramps VDDA late, during the hold and after it, and checks that
       every word follows a discarded pair on a settled bias.
   * - No configuration checks the layout or holds the extracted core to its
       limits, so the stretch trim row printed by the schematic configuration
       says nothing of the drawn core.
     - fixed
     - Each drawn cell has a configuration of kind analog (DRC, LVS,
       extraction and rows of its own), and ``signoff/tayra.toml`` simulates
       the three extractions in every whole-sensor row through its layout
       keys. ``make trim-schematic`` gives the schematic's trim figures
       beside them; the README's results table has both, each with its run.

3. Findings of the first cut
============================

Four faults were found while the blocks and the whole sensor were first
simulated. The review of the first cut (section 4) took them up again.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Case
     - Severity
     - Status
   * - ``tayra_ls`` loses VDDL while its input is high: OUT stays high until
       VDDA cycles, because its zero-current latch is set only at VDDA
       power-up.
     - minor
     - See section 4, minor findings.
   * - V_BE2 dips to about 0.23 V at the end of Φ4 and at the start of Φ3,
       because the two multiplexer gates conduct together for a moment while
       S1 and S2 are closed.
     - serious
     - Fixed as F3.
   * - The startup bench loads PB with 100 fF, but the comparator's nine
       tail gates put 1.95 pF on it.
     - minor
     - Fixed as F7.
   * - ``tayra_bias`` has a start-up that acts on a rising VDDA or EN only.
     - serious
     - Fixed as F5.

4. Findings of the review of the first cut
==========================================

The first cut on transistors was reviewed by reading its netlists and by
runs of one pair at the typical corner. Its findings F1 to F9 and the review
of revision 3 of the plan (V1 to V3) are covered as below. The project's own
rows named here stand in ``signoff/tayra.toml`` and are judged at tt, slow
and fast by every CI run. The figures quoted in this section come from the
schematic; since the drawn cells are drawn, CI judges the rows on the
extracted core (section 8).

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 45

   * - ID
     - Severity
     - Fix
     - Test or run that covers it
   * - F1
     - serious
     - The solver's stops were traced to their causes (design failures,
       1.11 and 1.12): the quasi-static channel charge of the long PMOS
       sources at start-up, and the comparator's kickback onto the npn13G2
       nodes at its trips. Every bench runs with ``method=gear`` at the kit's
       default tolerances and with steps of at most 100 ns; the first cut's
       ``reltol=1e-4`` and ``maxord=1`` are gone. The stops that remained at
       some trim points and mismatch seeds are numerical events at steps
       where many ``sg13_hv`` devices sit in weak inversion; the npn13G2 that
       the message names is only the last device in the list to flag its
       step (1.16). A whole-sensor run that stops (a sweep point, or the
       conversion, current or mismatch deck) is run again with step caps of
       90, 80 and 70 ns in turn, and its stopped logs are kept.
     - ``tests/test_solver.py``; ``rusage all`` in every bench log; the
       README's CPU table; the CPU
       time that ``.ci/run`` prints. The pair's 20 s budget is not met and
       stands in ``signoff/pending`` as ``cpu_budget`` with its best figure.
   * - F2, V1
     - serious
     - S3 has a fourth target, the dump node ``DUMP``: one npn13G2 unit fed by
       an always-on 25 nA leg of the mirror, into which the keep-alive is
       also steered outside Φ2. A NOR of the three S3 lines closes the dump
       switch, and the three targets are enabled only once it has opened.
     - Row ``is_stray`` (``conversion.is_stray_mv`` at most 200 mV) at every
       corner; ``benches/blocks/tayra_switches_sequence_tb.sp``.
   * - F3
     - serious
     - Cross-coupled NOR gates on MUX and MUXB make the multiplexer break
       before it makes.
     - Row ``vbe2_dip`` (``conversion.vbe2_dip_mv`` at most 10 mV) at every
       corner; ``tayra_switches_sequence_tb.sp``.
   * - F4, V2
     - serious
     - The keep-alive runs continuously and is steered at its drain. It is
       now a whole unit source, 100 nA, so Q2 carries the same current in
       Φ2 and Φ3 and V_BE2 does not step between them. The comparator's
       second-stage load is kept out of deep triode (section 5).
     - Rows ``bias_kick`` (at most 1 mV) and ``vbe2_settle`` (at most
       20 µV) at every corner, from the conversion bench.
   * - F5
     - serious
     - A start-up that holds in DC (section 5).
     - Startup bench case with VDDA stepping from 3.6 to 2.2 V in 1 µs;
       startup row at every corner, −20 and 85 °C: worst 27.0 µs at slow,
       −20 °C (``signoff sim signoff/tayra.toml startup`` at each corner).
   * - F6, F8
     - serious, minor
     - Every bench that runs a pair (conversion, trim, supply, ripple,
       headroom, current, mismatch) runs the sensor under ``tayra_ctrl`` from
       a rail ramp with ``uic``, and checks the logic's word against the
       edge-time duty of the same pairs (to 2.5 counts). The fixed phase
       sequence is removed.
     - ``python/tayra/reading.py`` voids a run whose word disagrees; the
       sweep bench fails a point whose log holds "Transient op". Tests in
       ``tests/test_reading.py``.
   * - F7
     - serious
     - The startup bench instantiates the whole ``tayra_analog``, so PB and PC
       carry every gate that hangs on them.
     - Startup row at every corner, −20 and 85 °C.
   * - F9
     - serious
     - The blocks were checked at 2.1 V, slow, −20 °C (section 5).
     - Row ``headroom`` (``headroom.shift_c``, reading at 2.1 V against
       2.2 V, at most 0.5 °C) at the slow corner: 0.009 °C in the CI run.
       The blocks keep their current and delay at 2.1 V, so the ripple's
       shift did not come from headroom. It came from the DEM switch gates,
       which follow VDDA: eight MB gates on V_BE2 against one MF on V_BE1
       (2.14). MB is now 2.5/0.5 µm, so both sides take the same gate
       charge; the ripple stretch row at every corner.
   * - V3
     - serious
     - See F1.
     - See F1.

5. Block changes of the repairs
===============================

The repairs changed every leaf cell but the capacitor bank. The changes are
listed here because section 4 refers to them. The block figures come from
the block benches of ``benches/blocks/`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Change
   * - ``tayra_bias``
     - A start-up that holds in DC: an always-on bleed (six 0.3/100 µm PMOS
       in series) mirrored into PB and PC while the core is off, taken away
       by a device on NG once the core runs. The core NMOS is four times
       narrower for a fast NG. 1 pF from PB to VDDA.
   * - ``tayra_bjt``
     - The keep-alive is a whole unit source that runs continuously and is
       steered at its drain. The dump leg (25 nA into one npn13G2 unit) and
       the 1 pF V_BE1 reservoir are added. New port ``DUMP``.
   * - ``tayra_switches``
     - S3's dump switch, target gates enabled only after the dump has
       opened, a break-before-make multiplexer, S2 at minimum width. New
       port ``DUMP``. 41 transistors instead of 9.
   * - ``tayra_comparator``
     - Tail and second-stage load on a local copy of PB and PC, a
       break-before-make input chopper drive, transmission gates in the
       output chopper. 30 transistors instead of 21; 217 fF on PB instead of
       1785 fF. C2 delay 531 ns at tt and 14.2 ns spread over 2.2 to 3.6 V.
   * - ``tayra_ls``
     - Faster cross-coupled PMOS (0.3/1 µm), and a release that pulls the
       channel to OUT low once VDDL is gone. 13 transistors instead of 11.

6. Review of the change of the architecture
===========================================

Sections 4 and 5 change the architecture of revision 3: two ports named
``DUMP``, a keep-alive four times larger, the reservoir on V_BE1, a wire
load of 0.5 pF on V_BE2, the new start-up and the bench drive. One reviewer
who had no part in the change read it against the specification and
revision 3, ran the conversion deck at tt, slow and fast and one mismatch
seed, and reported the five findings below. The fixes were then made.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 45

   * - ID
     - Severity
     - Failing case and fix
     - Test or run that covers it
   * - A1
     - serious
     - The conversion deck stopped at fast, −20 °C, 0.46 µs after the first
       C1 trip, with the first-cut comparator and 100 ns steps. Fix: the
       comparator on its local bias copy, 1 pF on PB and 5 ns control edges
       (design failures, 1.14 and 1.15). The cause at the array is not
       found; larger steps still stop.
     - Conversion row at every corner, −20 and 85 °C, in every CI run.
   * - A2
     - serious
     - One pair costs 57 s at tt against 20 s, and 20 mismatch seeds about
       3.6 hours of CPU. Not fixed.
     - ``cpu_budget`` in ``signoff/pending``; the README's CPU table and the
       CPU time that ``.ci/run`` prints.
   * - A3
     - minor
     - ``vbe2_settle`` took in S3's edge onto V_C2, since its window ended
       at S2 opening. Fix: the window ends 20 ns before S3 reaches for V_C2.
     - ``tests/test_switching.py`` with an injection at that edge.
   * - A4
     - minor
     - ``bias_kick`` measured PB and PC against ground, so the bench
       supply's 0.9 mV droop at control edges counted. Fix: both are taken
       against VDDA. PC still moves about 1 mV when S3 joins V_C1.
     - ``tests/test_switching.py`` with a droop that PB follows;
       ``bias_kick`` was open for PC until the repair of section 10 (E1),
       and is met at tt, slow and fast in the CI run of 46cb03c.
   * - A5
     - minor
     - The mismatch deck stopped at 2.9 ms, 1.7% after the DEM word, while
       the bias current's σ over seeds is 2.9%. Fix: 3.2 ms, and a missing
       word fails the run with a clear message.
     - Mismatch row over 20 seeds.

The reviewer found sound: IS within 78 mV of V_BE1 in every break (limit
200 mV), 1.55 µA of supply current at tt (limit 3 µA), V_BE2 flat to about
10 µV across Φ2 to Φ3, the reservoir settled to 6 µV within 3.9 µs after a
DEM step at slow, −20 °C, and the logic's break and make sequences against
the new switch cell.


7. Cases of the crossed corners
===============================

Each leaf cell was run at the crossings that the specification's ranges allow
(slow process at 85 °C and 3.6 V, fast process at −20 °C and 2.2 V, typical
MOS with wcs and bcs passives and bipolars, and sf and fs MOS for the blocks
that switch), and the whole sensor at the first two. The runs and their
figures are in the crossed-corner document; they come from ``make crossings``
on the schematic and are not part of CI. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 45

   * - ID
     - Severity
     - Case and fix
     - Test or run that covers it
   * - C1
     - serious
     - PC moves 2.89 mV at slow process, 85 °C, 3.6 V and 1.49 mV at fast
       process, −20 °C, 2.2 V after control edges, against 1 mV, as at the
       locked corners (design failures, 2.13). Not fixed; every other row of
       the conversion deck is met there.
     - ``tayra:spec:bias_kick`` in ``signoff/pending`` at the time; after
       the repair of section 10 (E1) the two crossings read 0.337 and
       0.227 mV (``doc/crossings.rst``, section 4).
   * - C2
     - minor
     - The Q1 mirror source's overdrive falls to 0.233 V at typical MOS with
       wcs passives, −20 °C, 2.2 V, under the 0.25 V that the mirror's
       sizing assumes. The bias current there is 76.3 nA and the array's
       figures hold.
     - ``make crossings``, ``tayra_bjt_dc_tb`` at that crossing.
   * - C3
     - minor
     - A level shifter with its input high draws 10.1 nA from VDDA at sf,
       85 °C, 3.6 V, against 1.4 nA at 27 °C, through its release branch
       (design failures, 2.6). The supply current row is taken at 27 °C.
     - ``make crossings``, ``tayra_ls_delay_tb``.
   * - C4
     - minor
     - Three block testbenches predated the dump port and stopped at the
       netlist (design failures, 2.15). Fixed.
     - ``make blocks`` and ``make crossings``.

8. Drawn cells
==============

``tayra_capbank``, ``tayra_switches`` and ``tayra_bjt`` are drawn by short
Magic scripts in ``layout/``, each with a configuration of kind analog of its
own that runs the kit's DRC deck, LVS, extraction and rows on the extracted
cell. The whole-sensor configuration simulates their extraction (the layout
keys of ``signoff/tayra.toml``; the array through ``make extracted``, design
failures 4.8), and ``make trim-schematic`` runs the trim bench on their
schematics for comparison. The error after trim at tt, slow and fast is
0.155, 0.145 and 0.166 °C on the extracted core (CI run of commit 34d86b9)
and 0.143, 0.127 and 0.154 °C on the schematics (``make trim-schematic`` on
the same commit; at fast over 11 of the 12 points, design failures 4.10).
The rows of the table below are from the same CI run, each on its extracted
cell. The figures of the sections above are from the schematic, as each
says.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Cell
     - Drawing and matching
     - Row of its own and planted fault
   * - ``tayra_capbank``
     - 12 × 11 units of 28.81 µm on a 32 × 40 µm pitch, 400 × 433 µm. C1's
       eight units form a cross at the centre, C2's 74 surround them on one
       centroid, and a ring of 42 dummies and 8 core fillers has both plates
       on VSS. Every unit has the same tabs.
     - ``alpha``: C2/C1 of the extracted bank within 0.5% of 74/8; 9.2393,
       9.2402 and 9.2381 at tt, slow and fast. The planted fault
       ``capbank_link_slip`` (a row slip in the links of C1, which shorts
       VC1 to VC2) is caught by LVS.
   * - ``tayra_switches``
     - 41 devices in an NMOS and a PMOS row, 68.5 × 19.5 µm, wired on one
       Metal3 channel. S1 and S2, the two multiplexer gates and their drivers
       are mirrored about the centre; VC1 and VC2 carry 4.10 and 4.16 fF.
     - ``vbe2_dip``: the fall of V_BE2 at each multiplexer move of one
       conversion, at most 10 mV; 3.62, 2.59 and 4.63 mV at tt, slow and
       fast on the extracted cell.
   * - ``tayra_bjt``
     - The nine units in the middle of a 5 × 5 array of the kit's npn13G2
       cell, in a ring of 16 shorted dummies, so every unit has eight
       identical neighbours; equal unit lines of 53.45 µm to one switch slot
       each; the mirror sources as matched neighbours. 106.7 × 76.15 µm.
     - ``vbe1_settle``: V_BE1 4 µs after each of the nine DEM steps against
       its settled value, at most 20 µV; 0.1, 0.1 and 0.6 µV at tt, slow
       and fast on the extracted cell. ``supply_kick``: the move of
       V_BE1 − V_BE2 after a 100 mV supply edge with the selects riding on
       VDDA, at most 0.5 mV; 0.256, 0.243 and 0.258 mV at tt, slow and fast
       (review finding A10).

9. Review of the second change of the architecture
==================================================

The narrower MB switches (design failures, 2.14), the repeated runs after a
solver stop (1.16) and the three drawn cells change the architecture of
section 6 again. One reviewer who had no part in the change read it against
the specification and revision 3, ran the array's testbenches at every MOS
corner over 2.1 to 3.6 V and −20 to 85 °C, a block testbench of the bias, the
array and nine level shifters under the ripple row's square, and sweep points
at tt and slow, and reported the six findings below.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 45

   * - ID
     - Severity
     - Failing case and fix
     - Test or run that covers it
   * - A6
     - serious
     - The repeated runs add CPU time that nothing recorded: a full mismatch
       seed costs 636 s at tt, a point at 90 ns about 25% more than at
       100 ns, and the seeds and points that stopped before now run to the
       end. Fix: the CI run of this change was measured, 5,331 s on 8 cores
       and 40,177 s of CPU, and is the figure of ``cpu_budget``.
     - ``cpu_budget`` in ``signoff/pending``; the README's CPU section; the
       CPU time that ``.ci/run`` prints.
   * - A7
     - serious
     - The pending rows of the trim error and the untrimmed spread gave the
       solver stops as their reason, which the repeated runs absorb; a
       pending row under which nothing fails stops signoff. Fix: both rows
       were taken off the list and judged again. The trim row is met at
       every corner (0.129 to 0.158 °C). Three of the twenty mismatch seeds
       stop at every step cap, so the spread row is listed again with its
       best figure, σ 0.433 °C over 17 seeds (design failures, 1.16).
     - Rows ``trim_error`` and ``spread_untrimmed`` in every CI run.
   * - A8
     - minor
     - The runner passed a run with an error line in its control block, and
       placed the corner's header before the deck, where a default ``.param``
       of the deck would win. Fix: any line that begins with ``Error`` or
       holds ``error:``, an undefined parameter or an unopened file fails the
       run, and the header and cells go before the deck's ``.end``.
     - ``tests/test_solver.py`` and ``tests/test_deck.py``.
   * - A9
     - minor
     - The drops quoted for MB were wrong, and the plan's 20 µV for the DEM
       switches is missed at 85 °C and 2.2 V (21.6 µV, 23.6 µV at 2.1 V) by
       MB and by the unchanged MF alike. After the two-point trim the drop
       moves the reading by at most 0.02 °C. Fix: the figures are corrected;
       the budget line is kept as missed and recorded.
     - Design failures, 2.14; ``tayra_bjt_dc_tb``.
   * - A10
     - minor
     - The array's own row (``vbe1_settle``) cannot see the balance of gate
       charge between V_BE1 and V_BE2 that the change rests on: 20 fF of extra
       coupling from SELB to V_BE2 raised the kick from 0.30 to 0.76 mV at a
       100 mV supply edge without moving the row. Fix: the array's block
       testbench ends with one period of the ripple row's square (100 mV
       edges of 1 µs) with every select riding on VDDA, and the array's
       configuration holds the move of V_BE1 − V_BE2 within half a period
       to 0.5 mV (``supply_kick``). The extracted array gives 0.243 to
       0.258 mV at tt, slow and fast (CI run of commit 34d86b9); the same
       testbench gave 0.31 mV on the
       schematic and 11.8 mV with the first cut's 20 µm MB (by hand, tt).
     - Row ``supply_kick`` of ``signoff/tayra_bjt.toml`` at every corner;
       the ripple row of the whole sensor on the extracted core.
   * - A11
     - minor
     - ``tayra_bjt_dc_tb`` found no operating point at the slow process at
       −20 °C. Fix: it starts from its ramps with ``uic``.
     - ``make blocks`` and ``make crossings``; the slow process at 2.2 V,
       −20 °C by hand.

The reviewer found sound: after the trim the MB drop is worth at most
0.020 °C over 2.2 to 3.6 V at every MOS corner, IS and the keep-alive stay at
76.4 nA at slow, 2.1 V, −20 °C, the kick between V_BE1 and V_BE2 at a ripple
edge is 0.23 to 0.37 mV at every corner, sf and fs included, against 8 to
12 mV before the change, a repeated run's duty differs from a first run's by
at most 0.008 °C, and a run that stops at every step cap still fails its
bench.

10. Review of the drawn core
============================

The landed design with its three drawn cells was read and run as a designer
reads it: the leaves, the top level and the layout scripts, one conversion at
slow, −20 °C and at fast, 85 °C with the inner nodes saved, eleven trim
points that no bench runs, the start-up with 1 and 100 µs ramps, one DEM
cycle at a seed outside the twenty, the README tried as a new user would, and
38 single mutations of the measurement code. The findings E1 to E10 and
their fixes are below. Every figure of the fixes names its run and comes
from the extracted core unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 45

   * - ID
     - Severity
     - Failing case and fix
     - Test or run that covers it
   * - E1
     - serious
     - PC moved 1.22 / 2.31 / 3.43 mV at slow / tt / fast after control
       edges against the 1 mV of ``bias_kick``. Fix: MP3 at 1/30 µm fed by
       about 200 nA (two copies of MN1), about six times the gm of the old
       0.5/60 µm diode, with 1.5 pF from PC to VDDA, and MS2 of the start-up
       widened to 40 times MSC so that PC starts as fast as PB (design
       failures, 2.13 and 2.17). PC now moves 0.16 / 0.32 / 0.51 mV, and the
       start-up settles within 31.2 µs (slow, −20 °C). The supply current
       rises from 1.74 to 1.93 µA at tt. Figures from ``signoff sim`` of
       the conversion, startup and current benches at each corner on commit
       3fe92b9, extracted array.
     - ``bias_kick`` and ``startup`` at every corner in every CI run. At
       the two crossed corners where it failed, PC moves 0.337 and
       0.227 mV (``doc/crossings.rst``, section 4).
   * - E2
     - minor
     - The unit sources had 0.211 V from source to drain at slow, −20 °C,
       2.2 V. Fix: the new MP3 sets PC 1.29 V below VDDA there, so every unit
       source keeps 0.35 V at slow, 0.43 V at tt and 0.55 V at fast. The
       comparator's own PB-gated source (M9) is not among the six columns
       and has the same headroom by construction.
     - Own row ``source_drain`` (at least 0.3 V, the least of MQ1, MI, MK,
       MD, MP1 and MP2 over the measured pair) at every corner.
   * - E3
     - serious
     - The ramps start before their counted edges. The conversion bench
       now measures each ramp's start as the intercept of a straight line
       fitted to its middle, against the edge its count starts from: C1
       starts 28 to 106 ns early and C2 103 to 151 ns early on the landed
       core. Of three recorded attempts (design failures, 2.16) the second
       and third met both rows in the whole sensor but broke the V_BE2 row
       of the drawn switches, so none is kept. Open, with the rows listed.
     - Own rows ``ramp_start_c1`` and ``ramp_start_c2`` (12 ns) at every
       corner, in ``signoff/pending``.
   * - E4
     - serious, deferred
     - The ratio of MQ1 to MI, two single 2/30 µm sources, is neither
       chopped nor swapped, about 0.4 °C of untrimmed σ. Not fixed: the
       specification's σ of 1 °C is met without it, so the swap of the two
       sources between the conversions of a pair is planned after the model
       and the logic.
     - ``spread_untrimmed`` over twenty seeds, before and after the swap.
   * - E5
     - serious
     - 18 of 38 single mutations of ``python/tayra`` survived the tests.
       Fix: a test for every worst pick with unequal values in both orders,
       every unit scaling with a known answer, the pair that each word is
       checked against, and each garbled input (NaN, inf, repeated columns,
       repeated trim points, a supply given twice, a single pair). A
       repeated results point and a supply given twice are now rejected by
       the code. The swapped-columns test asserts what it finds. Each
       mutation that the finding names was written again, applied by hand
       to a copy, and fails at least one test. The review's own mutation
       set was not available and is rerun at the next review.
     - ``make test`` (pytest, 169 tests).
   * - E6
     - serious
     - ``make conversion`` failed on every run, was silent for minutes and
       read 28.3 °C at 27 °C. ``make check`` needed pytest, and the README
       never named ``PDK_ROOT``. Fix: ``make conversion`` runs
       ``scripts/conversion.py``, which simulates the conversion deck at tt
       on the extracted cells outside the sign-off, prints its progress and
       ends with a table of the pair duty, the word, the word's distance
       from the edge times and the untrimmed reading with its nominal line,
       now the extracted core's duty. ``make test`` and ``make check``
       install pytest when it is missing. The README's section 4 names
       ``PDK_ROOT``, ``HOME`` and every set-up step.
     - The two commands in a fresh clone with an empty HOME, before each
       landing.
   * - E7
     - minor
     - README figures without their run, a CPU section that named no commit
       and said that every run simulates the schematic, and pending reasons
       older than the latest run. Fix: every figure of the README names
       its run and its core, the CPU table gives commits, and the pending
       reasons state the latest CI run's figures.
     - Read at the next review.
   * - E8
     - serious
     - ``spread_untrimmed`` had no figure because seeds 13 and 18 stopped
       in the solver at every step cap. Runs by hand on the extracted core
       moved the steps (a longer rail ramp, more Newton iterations, 1 pS
       shunts on every node or on the nodes of one block at a time, a
       relaxed truncation error): seed 13 ran through only with the 1 pS
       shunt, which also moved the reading of a seed that runs either way
       by 0.12 °C and so is not kept, and seed 18 stopped in every run
       (design failures, 1.17). Cause not found. A longer rail ramp gave a
       seed that runs either way the same duty to six digits, but it
       repeated some stops to the nanosecond, because the steps mostly fall
       back into one sequence after the control edges, so the runner keeps
       its smaller step caps. The row stays in ``signoff/pending``
       with its best figure after these recorded attempts.
     - ``spread_untrimmed`` in every CI run; ``tests/test_solver.py``.
   * - E9
     - minor
     - One pair costs about 51 s of CPU against 20 s, and CI took 4,583 s.
       Fix: none to the budget, which stands as ``cpu_budget``. The relaxed
       truncation error of the project's known facts halves the cost of a
       pair but stops DEM cycles at once (design failures, 3.3), so it is
       not kept. On this session's machine the same decks run about 1.6
       times slower than in the CI runs of 34d86b9, and the mismatch bench
       now repeats a stopped seed at one smaller cap only (3.4). Whether a
       landing stays within 100 minutes here is not measured.
     - ``.ci/run``'s wall and CPU lines; the README's CPU table.
   * - E10
     - minor
     - One level shifter draws 14.6 nA from VDDA with IN high at fast,
       3.6 V, 85 °C, against its comment of 1 nA. Fix: the comment gives
       1 nA at tt and 15 nA at fast, and the current bench runs at every
       corner with an own row, ``supply_current_corners``, beside the
       locked row at tt.
     - ``current.iavg_ua`` at tt, slow and fast in every CI run.

11. Review of revision 4
========================

One reviewer worked the rules of revision 4 through by hand against the
landed schematics, with the bias currents of E3's figures. The findings G1
to G4 and their fixes are below.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 45

   * - ID
     - Severity
     - Failing case and fix
     - Test or run that covers it
   * - G1
     - serious
     - No width of S1 meets 12 ns at Φ1 to Φ2. The start is taken as the
       intercept of a straight-line fit. A 3 µm S1 with a half-width dummy
       driven in antiphase met the C1 row at tt, slow and fast and at slow,
       2.1 V (within 10 ns), but its fast discharge of C1 raised the V_BE2
       fall of the whole sensor to 9.4 mV against 10 mV (design failures,
       2.16). Not kept. The fallback, a minimum S1 whose start moves by less
       than 20 ns over the supply range, is not built, and the model is not
       built yet to carry the offset.
     - ``ramp_start_c1`` in ``signoff/pending``.
   * - G2
     - serious
     - Opening S2 before S3 moves leaves C2 to gather the charge of the hand
       over. A one-edge hand-over with a make-before-break of a few ns
       inside ``tayra_switches`` left C2 30 to 38 ns late, and a dummy on
       V_C2 that took the charge met the row but failed the switches' own
       V_BE2 row (11 to 54 mV against 10 mV) in two forms (design failures,
       2.16). Not kept.
     - ``ramp_start_c2`` in ``signoff/pending``; ``is_stray`` at every
       corner.
   * - G3
     - serious
     - More gm alone or a capacitor alone does not hold PC. Fix: both, as
       in E1, with the start-up shown at the corner of weakest bleed (slow,
       −20 °C, 31.2 µs against 50 µs).
     - ``bias_kick``, ``source_drain`` and ``startup`` at every corner.
   * - G4
     - serious
     - The plan held both 45 minutes with 3.5 hours of CPU and a 100-minute
       cap, while its own runs needed about 38,000 s of CPU. Fix: one limit,
       100 minutes of CI on 8 cores for a landing. The pair's 20 s and the
       45 minutes stay goals in ``cpu_budget``. Stopped sweep, conversion
       and current runs are still repeated with smaller step caps, because
       a longer rail ramp repeats some stops exactly (design failures,
       1.17). Every whole-sensor run now ends 10 µs after the strobe of the
       word that its bench measures, and the mismatch bench runs each seed
       once, so a stopped seed is not carried through and the untrimmed
       spread stays listed (design failures, 3.6). The CI runs of e799809
       and 46cb03c took 5,445 and 5,247 s on 8 cores and 38,311 and
       37,898 s of CPU.
     - ``.ci/run``'s wall and CPU lines; the README's CPU table.
