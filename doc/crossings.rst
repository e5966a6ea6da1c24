.. ---------------------------------------------------------------------------
.. crossings.rst    blocks and whole sensor at the crossed corners
.. ---------------------------------------------------------------------------

=================================
tayra-duty at the crossed corners
=================================

The three locked corners tie each process corner to one end of the
temperature and supply range: slow MOS with wcs resistors, capacitors and
bipolars at −20 °C and 2.2 V, fast MOS with bcs at 85 °C and 3.6 V, and
typical at 27 °C and 3.0 V. The specification's ranges also allow the other
pairings. Each leaf cell is run here at those crossings on its shortest block
testbench, and the whole sensor with its logic at the two crossings of
process against temperature and supply.

Every figure below comes from the schematic (the xschem leaf cells with the
kit's models), none from an extracted layout or from the model. All were made
by one run of ``make crossings`` on 2026-12-20, which calls
``scripts/crossings.py`` and leaves every run's deck and log in
``build/crossings/CROSSING/TESTBENCH/``, and the table of all runs and all
printed figures in ``build/crossings/crossings.csv`` and ``crossings.txt``.
The target is not part of CI.

1. Crossed corners
==================

A crossing is named after its MOS corner, its resistor, capacitor and bipolar
corner, its temperature and its VDDA. VDDL follows VDDA as at the locked
corners: 1.08 V with 2.2 V, 1.2 V with 3.0 V and 1.32 V with 3.6 V. The kit's
corner libraries call the mixed MOS corners ``mos_sf`` (slow NMOS, fast PMOS)
and ``mos_fs`` (fast NMOS, slow PMOS), in the hv and the lv library alike.
The mixed corners are run with typical passives and ``dio_tt``, and only on
the blocks that switch. The crossings are listed below.

===================  ===  ============  =======  ====  ====  =================================
Crossing             MOS  Res/cap/hbt   Temp °C  VDDA  VDDL  Blocks
===================  ===  ============  =======  ====  ====  =================================
``ss_wcs_p85c_3v6``  ss   wcs           85       3.6   1.32  all six
``ff_bcs_m20c_2v2``  ff   bcs           −20      2.2   1.08  all six
``tt_wcs_p27c_3v0``  tt   wcs           27       3.0   1.2   all six
``tt_wcs_m20c_2v2``  tt   wcs           −20      2.2   1.08  all six
``tt_wcs_p85c_3v6``  tt   wcs           85       3.6   1.32  all six
``tt_bcs_p27c_3v0``  tt   bcs           27       3.0   1.2   all six
``tt_bcs_m20c_2v2``  tt   bcs           −20      2.2   1.08  all six
``tt_bcs_p85c_3v6``  tt   bcs           85       3.6   1.32  all six
``sf_typ_p27c_3v0``  sf   typ           27       3.0   1.2   switches, comparator, level shifter
``sf_typ_m20c_2v2``  sf   typ           −20      2.2   1.08  switches, comparator, level shifter
``sf_typ_p85c_3v6``  sf   typ           85       3.6   1.32  switches, comparator, level shifter
``fs_typ_p27c_3v0``  fs   typ           27       3.0   1.2   switches, comparator, level shifter
``fs_typ_m20c_2v2``  fs   typ           −20      2.2   1.08  switches, comparator, level shifter
``fs_typ_p85c_3v6``  fs   typ           85       3.6   1.32  switches, comparator, level shifter
===================  ===  ============  =======  ====  ====  =================================

2. Testbenches
==============

Each block runs on the shortest testbench of ``benches/blocks/`` that still
judges it. The testbench is copied into its run folder with the kit header,
the temperature and the supplies replaced, and with ``rusage all`` at the end
of its control block. The crossed headers come from
``scripts/kit_header.sh`` and differ from those of the locked corners only in
their model libraries, so every testbench keeps its own solver options. Each
run is one ngspice process, at most two run at once. A run fails when ngspice
stops or reports an error, when a figure is missing or not a number, or when a
figure misses one of the limits below. The testbenches, the reason for each
and the limits applied are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 22 36 28

   * - Block
     - Testbench
     - Reason
     - Limits
   * - ``tayra_bias``
     - ``tayra_bias_tran_tb``
     - Start-up, current, compliance and power-down on unit loads in one
       300 µs run a temperature. The headroom testbench is fixed at the slow
       corner.
     - Settling within 50 µs of the start of the 10 µs ramp (the
       specification's start-up row). Bias current 60 to 170 nA and start-up
       branch below 1 nA, the conditions of the startup bench (R8).
   * - ``tayra_bjt``
     - ``tayra_bjt_dc_tb``
     - V_BE1, ΔV_BE, the mirror outputs and the DEM switch drops on the real
       bias, 150 µs a temperature. The α sweep runs 106 temperatures.
     - Drops of the force switch and of the Q2 switches below 20 µV (R6).
   * - ``tayra_capbank``
     - ``tayra_capbank_ramp_tb``
     - Effective C1 and C2 and their ratio through the switches, in one
       186 µs run. The mismatch testbench has only the typical library.
     - None stated. The run must finish with every figure.
   * - ``tayra_switches``
     - ``tayra_switches_sequence_tb``
     - One conversion of the control sequence with the bank as load, 1 to
       2 s of CPU.
     - IS within 200 mV of V_BE1 in every break (F2, V1). V_BE2 never more
       than 10 mV below its level (F3).
   * - ``tayra_comparator``
     - ``tayra_comparator_delay_tb``
     - Delay on the C1 and C2 ramps in both chopper states, 6 to 12 s at
       one supply. The kick testbenches on the real bias cost about 40 s a
       case.
     - C2 delay below 1 µs, the comparator's delay budget. Seven output
       edges, the testbench's own count.
   * - ``tayra_ls``
     - ``tayra_ls_delay_tb``
     - Delays, overlap and static currents in two 85 µs runs.
     - The testbench's own check that every output edge arrives.

Two of these testbenches, and ``tayra_bjt_alpha_tb``, predated the ``DUMP``
port that ``tayra_bjt`` and ``tayra_switches`` gained with the dump target, and
stopped at the netlist at every corner ("Too few parameters for
subcircuit"). They now carry the port. Each ``tayra_bjt`` instance of
``tayra_bjt_dc_tb`` has a ``DUMP`` node of its own, because the dump leg and
its unit are inside the cell. The ``tayra_switches`` instance of
``tayra_capbank_ramp_tb`` has a ``DUMP`` node held by one npn13G2 unit on
25 nA, as in ``tayra_switches_inject_tb``. The figures below were made with
the testbenches so repaired. ``tayra_bjt_dc_tb`` has since started from its
ramps with ``uic``, because on the ss models at −20 °C it found no operating
point; at the crossings it had found one every time.

The comparator's inputs sit at V_BE1. At the crossings that run ``tayra_bjt``,
the comparator testbench takes the ``vbe1_v`` that ``tayra_bjt_dc_tb`` prints
at the same crossing. At the sf and fs crossings it takes the typical levels
of the comparator's kick testbenches (0.6755, 0.6045 and 0.5134 V at −20, 27
and 85 °C), marked (a) in section 3.5. The delay testbench feeds the comparator
from a 100 nA stand-in, not from ``tayra_bias``, so its delays do not follow
the bias current of the crossing.

3. Results of the blocks
========================

All 66 block runs passed. None stopped in the solver or fell back to a
transient operating point, every run printed all of its figures, and none
missed a limit of section 2. The tables below give every run with its main
figures. The CSV file holds every figure that each testbench prints.

3.1 Bias
--------

The bias current, its settling from the start of the supply ramp, the
current left in the start-up branch, the change of the current from 2.2 to
3.6 V and the cell's own supply current are listed below.

===================  =========  ===========  ===========  ==========  =======  =====  ======
Crossing             I_bias nA  Settling µs  Start-up nA  Supply %/V  Cell nA  CPU s  Result
===================  =========  ===========  ===========  ==========  =======  =====  ======
``ss_wcs_p85c_3v6``  105.7      23.8         0.008        1.28        284      3.2    pass
``ff_bcs_m20c_2v2``  95.4       13.2         0.000        1.81        236      2.6    pass
``tt_wcs_p27c_3v0``  89.5       24.2         0.000        1.56        240      3.0    pass
``tt_wcs_m20c_2v2``  76.3       23.2         0.000        1.81        191      4.2    pass
``tt_wcs_p85c_3v6``  105.5      23.3         0.020        1.32        287      2.6    pass
``tt_bcs_p27c_3v0``  112.0      19.1         0.000        1.47        291      2.9    pass
``tt_bcs_m20c_2v2``  95.7       12.5         0.000        1.76        235      2.8    pass
``tt_bcs_p85c_3v6``  131.8      18.6         0.015        1.24        346      2.3    pass
===================  =========  ===========  ===========  ==========  =======  =====  ======

The bias current spans 76.3 to 131.8 nA over the crossings, set by the rppd
corner and the temperature. The lowest value lies just below the 77 nA of
the locked corners.

3.2 Bipolar array
-----------------

V_BE1 and ΔV_BE with unit 4 as Q1, the steered current IS, the drops of the
force switch and of a Q2 switch, and the overdrive of the Q1 mirror source
are listed below.

===================  =======  ========  =====  ========  =====  ======  =====  ======
Crossing             V_BE1 V  ΔV_BE mV  IS nA  Force µV  Q2 µV  V_ov V  CPU s  Result
===================  =======  ========  =====  ========  =====  ======  =====  ======
``ss_wcs_p85c_3v6``  0.5197   66.33     105.7  11.6      11.8   0.341   4.5    pass
``ff_bcs_m20c_2v2``  0.6730   46.06     95.4   14.3      12.2   0.260   4.6    pass
``tt_wcs_p27c_3v0``  0.6094   55.05     89.5   9.3       9.2    0.276   4.1    pass
``tt_wcs_m20c_2v2``  0.6798   46.06     76.3   13.5      11.0   0.233   4.4    pass
``tt_wcs_p85c_3v6``  0.5196   66.33     105.5  10.8      11.0   0.332   3.6    pass
``tt_bcs_p27c_3v0``  0.6013   55.04     112.0  11.6      11.4   0.314   3.8    pass
``tt_bcs_m20c_2v2``  0.6731   46.06     95.7   16.6      13.6   0.266   3.4    pass
``tt_bcs_p85c_3v6``  0.5098   66.32     131.8  13.5      13.8   0.379   3.3    pass
===================  =======  ========  =====  ========  =====  ======  =====  ======

ΔV_BE depends on temperature alone, to 0.01 mV. The mirror overdrive falls to
0.233 V at ``tt_wcs_m20c_2v2``, under the 0.25 V that the budget of the
mirror ratio assumes. That budget is a sizing rule, which no testbench holds
as a limit.

3.3 Capacitor bank
------------------

The effective capacitances and their ratio, the ramp offsets extrapolated
back to the opening edges, and the residue of C2 after 8 µs of reset are
listed below.

===================  =========  =========  ======  ===========  ===========  ==========  =====  ======
Crossing             C1_eff pF  C2_eff pF  α_eff   C1 offs. mV  C2 offs. mV  Residue µV  CPU s  Result
===================  =========  =========  ======  ===========  ===========  ==========  =====  ======
``ss_wcs_p85c_3v6``  11.024     101.73     9.2288  0.459        0.123        0.41        5.2    pass
``ff_bcs_m20c_2v2``  9.028      83.27      9.2240  0.485        0.155        0.79        5.9    pass
``tt_wcs_p27c_3v0``  11.021     101.71     9.2287  0.436        0.124        0.27        4.5    pass
``tt_wcs_m20c_2v2``  11.020     101.70     9.2287  0.509        0.132        16.36       5.4    pass
``tt_wcs_p85c_3v6``  11.024     101.74     9.2288  0.429        0.121        0.18        4.4    pass
``tt_bcs_p27c_3v0``  9.029      83.29      9.2240  0.440        0.146        0.02        4.8    pass
``tt_bcs_m20c_2v2``  9.028      83.27      9.2240  0.528        0.158        2.89        5.7    pass
``tt_bcs_p85c_3v6``  9.031      83.30      9.2241  0.433        0.142        0.01        5.2    pass
===================  =========  =========  ======  ===========  ===========  ==========  =====  ======

C1_eff moves by ±10% with the capacitor corner while α_eff stays within
9.224 to 9.229. The C2 residue after 8 µs reaches 16.4 µV at
``tt_wcs_m20c_2v2``, where the larger C2 meets the on-resistance of S2 at
−20 °C and 2.2 V. After 16 µs it is below 0.01 µV at every crossing.

3.4 Switches
------------

The largest distance of IS from V_BE1 while S3 breaks on entering and on
leaving V_C1, and the dips of V_BE2 at the sample and reset moves of the
multiplexer and below its Φ2 level, are listed below.

===================  ===========  ===========  =========  ========  ===========  =====  ======
Crossing             IS enter mV  IS leave mV  Sample mV  Reset mV  Below Φ2 mV  CPU s  Result
===================  ===========  ===========  =========  ========  ===========  =====  ======
``ss_wcs_p85c_3v6``  86.4         38.4         0.020      2.56      0.156        0.9    pass
``ff_bcs_m20c_2v2``  52.4         16.0         0.012      1.01      0.084        1.3    pass
``tt_wcs_p27c_3v0``  68.6         29.1         0.012      1.68      0.075        1.4    pass
``tt_wcs_m20c_2v2``  50.8         14.9         0.021      0.71      0.093        1.4    pass
``tt_wcs_p85c_3v6``  86.5         40.7         0.048      2.64      0.085        1.9    pass
``tt_bcs_p27c_3v0``  68.9         29.7         0.013      1.90      0.083        1.3    pass
``tt_bcs_m20c_2v2``  52.3         16.2         0.023      0.93      0.102        1.1    pass
``tt_bcs_p85c_3v6``  87.0         41.5         0.052      2.94      0.093        1.5    pass
``sf_typ_p27c_3v0``  67.1         28.4         0.034      1.72      0.029        1.2    pass
``sf_typ_m20c_2v2``  51.4         15.5         0.027      0.76      0.316        1.1    pass
``sf_typ_p85c_3v6``  85.8         40.1         0.032      2.70      0.038        1.2    pass
``fs_typ_p27c_3v0``  70.0         30.5         0.014      1.84      0.069        0.9    pass
``fs_typ_m20c_2v2``  52.5         16.5         0.012      0.87      0.040        1.1    pass
``fs_typ_p85c_3v6``  87.2         42.4         0.079      2.88      0.081        1.2    pass
===================  ===========  ===========  =========  ========  ===========  =====  ======

IS strays by at most 87.2 mV against 200 mV, and V_BE2 dips by at most
2.94 mV against 10 mV. Both grow with temperature and VDDA rather than with
the process.

3.5 Comparator
--------------

The V_BE1 level at the inputs, the delay from the input crossing to OUT on
the C2 ramp (1 mV/µs) and the C1 ramp (10 mV/µs) in each chopper state, and
the count of output edges are listed below.

===================  ==========  ============  ============  ============  ============  =====  =====  ======
Crossing             V_BE1 V     C2 chop 0 ns  C2 chop 1 ns  C1 chop 0 ns  C1 chop 1 ns  Edges  CPU s  Result
===================  ==========  ============  ============  ============  ============  =====  =====  ======
``ss_wcs_p85c_3v6``  0.5197      585.0         584.9         354.3         354.3         7      7.1    pass
``ff_bcs_m20c_2v2``  0.6730      472.2         472.2         349.5         349.6         7      9.0    pass
``tt_wcs_p27c_3v0``  0.6094      531.5         531.6         358.6         358.6         7      7.9    pass
``tt_wcs_m20c_2v2``  0.6798      493.6         493.6         357.5         357.5         7      7.4    pass
``tt_wcs_p85c_3v6``  0.5196      570.8         570.8         347.4         347.4         7      7.1    pass
``tt_bcs_p27c_3v0``  0.6013      530.8         530.8         356.8         356.8         7      6.9    pass
``tt_bcs_m20c_2v2``  0.6731      493.2         493.3         356.2         356.2         7      7.2    pass
``tt_bcs_p85c_3v6``  0.5098      568.5         568.5         343.9         343.9         7      6.2    pass
``sf_typ_p27c_3v0``  0.6045 (a)  533.0         533.0         344.9         344.9         7      7.5    pass
``sf_typ_m20c_2v2``  0.6755 (a)  497.6         497.5         347.6         347.6         7      6.9    pass
``sf_typ_p85c_3v6``  0.5134 (a)  562.2         562.2         326.4         326.4         7      6.2    pass
``fs_typ_p27c_3v0``  0.6045 (a)  527.5         527.4         369.6         369.6         7      7.3    pass
``fs_typ_m20c_2v2``  0.6755 (a)  488.4         488.3         365.1         365.1         7      7.1    pass
``fs_typ_p85c_3v6``  0.5134 (a)  571.7         571.7         362.3         362.3         7      7.4    pass
===================  ==========  ============  ============  ============  ============  =====  =====  ======

The C2 delay stays between 472 and 585 ns against 1 µs, and the chopper
states agree within 0.1 ns. Scaled inversely with the bias current of
table 3.1 at the same crossing, the longest C2 delay would be about 650 ns,
at ``tt_wcs_m20c_2v2`` (76.3 nA). This is an estimate, since no comparator
run here uses the real bias.

3.6 Level shifter
-----------------

The delays from IN to each output, and the VDDA current of one channel with
IN held high and low, are listed below. The channel holds no resistor,
capacitor or bipolar, so its ``tt_wcs`` and ``tt_bcs`` runs agree.

===================  ===========  ===========  ============  ============  ==========  =========  =====  ======
Crossing             OUT rise ns  OUT fall ns  OUTB fall ns  OUTB rise ns  IN high nA  IN low pA  CPU s  Result
===================  ===========  ===========  ============  ============  ==========  =========  =====  ======
``ss_wcs_p85c_3v6``  0.95         2.52         1.97          1.01          6.23        8.9        3.1    pass
``ff_bcs_m20c_2v2``  0.79         2.53         1.76          0.91          0.19        0.1        2.2    pass
``tt_wcs_p27c_3v0``  0.83         2.31         1.75          0.90          1.43        0.8        3.0    pass
``tt_wcs_m20c_2v2``  0.94         2.99         2.05          1.16          0.19        0.1        2.4    pass
``tt_wcs_p85c_3v6``  0.75         2.20         1.69          0.83          8.69        38.9       3.0    pass
``tt_bcs_p27c_3v0``  0.83         2.31         1.75          0.90          1.43        0.8        2.6    pass
``tt_bcs_m20c_2v2``  0.94         2.99         2.05          1.16          0.19        0.1        2.1    pass
``tt_bcs_p85c_3v6``  0.75         2.20         1.69          0.83          8.69        38.9       3.4    pass
``sf_typ_p27c_3v0``  0.79         2.48         1.80          1.03          1.95        1.2        2.4    pass
``sf_typ_m20c_2v2``  1.03         2.88         2.19          1.13          0.19        0.0        1.9    pass
``sf_typ_p85c_3v6``  0.75         2.36         1.73          0.93          10.12       38.5       2.1    pass
``fs_typ_p27c_3v0``  0.80         2.23         1.68          0.91          1.03        1.3        2.1    pass
``fs_typ_m20c_2v2``  1.08         2.85         2.12          1.08          0.20        0.2        2.2    pass
``fs_typ_p85c_3v6``  0.80         2.21         1.69          0.88          7.41        63.4       2.1    pass
===================  ===========  ===========  ============  ============  ==========  =========  =====  ======

The VDDA current with IN high grows from 1.4 nA at 27 °C to 10.1 nA at
``sf_typ_p85c_3v6``. Most of it is the release branch, the diode XM12 and
XM13 into HIGHB, which XM1 holds low while IN is high. Two operating points
of one channel at ``tt_wcs_p85c_3v6``, run apart from ``make crossings``,
show it: RELEASE sits 1.06 V below VDDA, and with XM13 a hundred times longer
the channel draws 0.91 nA instead of 8.71 nA. No limit holds this current at
85 °C, since the supply current row is taken at 27 °C.

4. Whole sensor
===============

The conversion deck ran at the two crossings of process against temperature
and supply through ``signoff sim signoff/tayra.toml conversion --schematic``,
with ``--corner slow --at temp=85 --at vdd=3.6 --at vddl=1.32`` and
``--corner fast --at temp=-20 --at vdd=2.2 --at vddl=1.08``, one core each,
and with the deck's own post-processing by ``python/measure.py``. The header
that the tool wrote for each run was checked for the models, the temperature
and both supplies, and its table for the schematic netlists. The figures of
the second chopped pair after the hold are listed below.

===================  ===========  =========  ========  =========  ==========  =====  ======
Crossing             Word counts  Pair duty  t_VBE µs  t_ΔVBE µs  Reading °C  CPU s  Result
===================  ===========  =========  ========  =========  ==========  =====  ======
``ss_wcs_p85c_3v6``  0.19         0.540381   54.70     64.32      83.64       162.2  fail
``ff_bcs_m20c_2v2``  0.33         0.386822   64.32     40.58      −17.75      241.3  fail
===================  ===========  =========  ========  =========  ==========  =====  ======

Both runs meet the conversion row (2.5 counts). The untrimmed reading is
1.4 °C low at 85 °C and 2.2 °C high at −20 °C. The switching figures of the
same runs are held by the project's own rows, as listed below.

===================  ===========  ============  ============  ================
Crossing             IS stray mV  V_BE2 dip mV  Bias kick mV  V_BE2 settle µV
===================  ===========  ============  ============  ================
Limit                200          10            1             20
``ss_wcs_p85c_3v6``  92.6         2.90          2.89          0.033
``ff_bcs_m20c_2v2``  61.0         1.48          1.49          0.043
===================  ===========  ============  ============  ================

Both runs fail on the ``bias_kick`` row alone, which stands open in
``signoff/pending`` for the same cause at the locked corners (2.33, 1.34 and
3.45 mV at tt, slow and fast). PB stays within 0.12 mV of VDDA and PC moves.
At ``ss_wcs_p85c_3v6`` the 2.89 mV lasts one time point, at the end of Φ4,
where S3 returns from V_C2 to V_BE2 and the multiplexer, the chopper and the
comparator output switch within one clock. The bench supply droops 2.7 mV
there, PB follows it through its 1 pF to VDDA, and PC, which has no
capacitance to VDDA, does not. Within 10 ns PC is back to 0.13 mV of its
level. Where S3 joins V_C1, IS falls from 0.50 V to 0 V under the cascode of
the steered output, and PC moves by −1.04 mV and recovers with a time
constant of about 1.7 µs. At ``ff_bcs_m20c_2v2`` the same two edges give the
largest moves, with IS falling from 0.68 V. These edge details were read from
the waveforms of the run before the DEM switches to V_BE2 were narrowed
(design failures, 2.14), which gave 2.83 and 1.42 mV. The bias cell is the
same in both.

With PC held by the stronger diode and 1.5 pF (design failures, 2.13 and
2.17), the two crossings were run again on the extracted core of commit
ce456bc, each by ``signoff sim signoff/tayra.toml conversion`` at the slow or
fast corner with its temperature, VDDA and VDDL set by ``--at``. The table
below gives their switching figures and the new rows.

===================  ===========  ============  ============  ==========  ===========
Crossing             IS stray mV  V_BE2 dip mV  Bias kick mV  Headroom V  Word counts
===================  ===========  ============  ============  ==========  ===========
Limit                200          10            1             0.3         2.5
``ss_wcs_p85c_3v6``  120.4        3.64          0.337         0.506       0.160
``ff_bcs_m20c_2v2``  84.4         6.28          0.227         0.378       0.449
===================  ===========  ============  ============  ==========  ===========

Both meet every row but the two ramp-start rows, which stand open at every
corner (C1 starts 63.2 and 48.3 ns early, C2 126.1 and 137.1 ns).

5. CPU time
===========

The whole ``make crossings`` took 675 s of CPU with two runs at once, on
cores shared with other work. Its parts are listed below.

========================  ====  =======  ============
Part                      Runs  CPU s    Per run s
========================  ====  =======  ============
``tayra_bias``            8     22.9     2.5 to 3.4
``tayra_bjt``             8     30.6     3.3 to 4.7
``tayra_capbank``         8     40.6     4.1 to 6.4
``tayra_switches``        14    18.8     0.9 to 2.2
``tayra_comparator``      14    120.8    7.0 to 10.5
``tayra_ls``              14    37.6     1.8 to 3.9
Whole sensor              2     403.5    162.2, 241.3
========================  ====  =======  ============

The two conversion runs took 12,572 and 18,428 accepted time points. The
target ends with a non-zero status while any run fails, after it has written
its tables.

6. Runs not made
================

The following were not run at the crossings:

- the bias, the bipolar array and the capacitor bank at sf and fs
- the other two pairings of temperature and supply (−20 °C with 3.6 V and
  85 °C with 2.2 V)
- the 2.1 V headroom case
- the comparator on the real bias (its kick testbenches), its offset, and its
  delay spread from 2.2 to 3.6 V at one temperature
- any mismatch draw
- the whole sensor at the tt, sf and fs crossings
- anything on the extracted cells, which the crossings do not use yet.
