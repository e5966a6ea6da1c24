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
layout or from the model, which do not exist yet.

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
       model and the mismatch row over 20 seeds are the other covers; the logic
       bench is not built yet (``signoff/pending``).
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
       with the fallback, recorded in ``doc/failures.rst`` and open in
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
       extracted core needs the layout, which is not built yet.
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
     - The logic bench with en toggled mid-cycle and a forced timeout; not
       built yet (``signoff/pending``).
   * - R11
     - serious
     - A pair is rejected and fault is set for a charge phase under 64 clocks,
       at 2048 clocks, or with cmp high at the end of Φ1 or Φ3. The divider
       never starts on a zero denominator.
     - The logic bench with the comparator stuck high, stuck low and glitching;
       not built yet. The logic fault is to plant a stuck comparator there.
   * - R12
     - minor
     - Every level shifter reads as input low while VDDL is absent (OUT low,
       OUTB high, no static current). S1, S2 and the V_BE2 branch of S3 take
       OUTB, so the core sits with the bias off, both capacitors shorted and
       S3 on V_BE2.
     - ``benches/blocks/tayra_ls_powerup_tb.sp`` (VDDA ramped with VDDL at 0,
       then VDDL with IN low). The conversion and current benches ramp VDDL
       and VDDA from zero before reset. The ramp of the whole core with VDDA
       current is part of the logic bench, not built yet.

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
       after every rejection, and starts the DEM sums after it. The late VDDA
       ramp belongs in the logic bench, which is not built yet; it stands in
       ``signoff/pending``.
   * - No configuration checks the layout or holds the extracted core to its
       limits, so the stretch trim row printed by the schematic configuration
       says nothing of the drawn core.
     - not built yet
     - A configuration of kind analog for the drawn core, with DRC, LVS and
       the same limits on the extracted netlist, will judge the extracted trim
       rows. Until then the trim figures of ``signoff/tayra.toml`` are the
       schematic's and are reported so; the layout stands in
       ``signoff/pending``.

3. Findings of the first cut
============================

Four faults were found while the blocks and the whole sensor were
simulated. They stay open.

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
     - Open. The logic can drive every channel low before VDDL is removed;
       a circuit fix needs a small static current.
   * - V_BE2 dips to about 0.23 V at the end of Φ4 and at the start of Φ3,
       because the two multiplexer gates conduct together for a moment while
       S1 and S2 are closed. R5's V_BE2 then drifts about 0.2 mV in Φ4.
     - serious
     - Open. A break-before-make multiplexer was tried and taken out because
       its run crawled; that run also used KLU, which crawls at the same
       transition by itself, so the fix must be tried again. See
       ``doc/failures.rst``. Listed in ``signoff/pending``.
   * - The startup bench loads PB with 100 fF, but the comparator's nine
       tail gates put 1.95 pF on it, so the start-up figures use a lighter
       load than the real one.
     - minor
     - Open, listed in ``signoff/pending``.
   * - ``tayra_bias`` has a start-up that acts on a rising VDDA or EN only. A
       3.6 to 2.2 V drop in 1 µs at fast, −20 °C left the bias off until VDDA
       rose again.
     - serious
     - Open. A start-up that holds in DC is needed; the startup row's ramps
       and EN edges pass.
