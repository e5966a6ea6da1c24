# tayra-duty

tayra-duty is a time-domain temperature sensor IP in IHP SG13G2 for the die-temperature monitor of
a wearable patch chip. It runs from the 2.2 to 3.6 V battery rail (VDDA) and takes its control
from logic on the 1.2 V rail (VDDL). One bias current of about 100 nA charges C1 = 10 pF up to
the base-emitter voltage V_BE1 of one npn13G2 unit, then charges C2 = 74/8 · C1 on top of the
other eight units until C2 has taken up ΔV_BE. A chopped comparator marks the end of each ramp,
and the logic counts both ramps on an 8 MHz clock. The duty

    duty = Σ t_ΔVBE / (Σ t_VBE + Σ t_ΔVBE)

summed over the two conversions of a chopped pair gives the pair word, which holds the last pair,
and summed over the nine pairs of a DEM cycle the DEM word. With matched units both duties are
proportional to absolute temperature. The reading of the IP is the DEM word (duty_dem). Each pair
uses one unit as Q1, so the kit's area mismatch moves a pair word from unit to unit, and only a
complete DEM cycle cancels it. The two-point trim and every reading use duty_dem, and the pair
word (duty) serves for test. The four-phase switching scheme follows the published
design (Tan, *Design Methodology and Implementation of Fully Passive RFID SoC with Temperature
Sensor*, section 3.2.2). Dynamic element matching over the nine bipolar units is added to it.

Every block is on transistors at the schematic level, and the whole sensor runs with its logic
at the typical, slow and fast corners. The switching was repaired after the review of the first
cut: S3 never leaves the current without a path, the multiplexer breaks before it makes, the
keep-alive is steered at its drain, the comparator runs on a local copy of the bias, and the bias
start-up holds in DC. The bipolar array, the switches and the capacitor bank are drawn in Magic
and pass DRC and LVS with rows of their own, and the whole-sensor rows run on their extraction.
After the review of the drawn core, PC is held by a stronger diode and 1.5 pF together, every
unit source of the mirrors keeps 0.3 V at the slow corner, and the benches measure where each
ramp starts against the edge that its count starts from. The ramps still start early, the
untrimmed spread still has seeds that stop in the solver, and both stay open. A first cut of
the real-number model carries the self-checking bench of the logic. Its agreement with the
transistors and the datasheet come next.

## 1. Block diagram

```
             VDDL (1.2 V)                      VDDA (2.2 to 3.6 V)
                 |                                     |
  clk ---> +------------+  18 controls  +----------+   |   +-------------+  PB, PC
  rst_n -> | tayra_ctrl |-------------->| tayra_ls |---+-->| tayra_bias  |---------+
  en ----> | (System-   |               |  x 18    |       +-------------+         |
           |  Verilog)  |               +----------+                               v
           |            |                    | EN S1 S2 ST KA MUX CHOP SEL  +-------------+
           |            |                    +----------------------------->| tayra_bjt   |
  duty <---|            |                                                   | 3x3 npn13G2 |
  duty_dem |            |                                                   | DEM, mirror |
  valid  <-|            |                                                   +-------------+
           |            |                                      VBE1 |  VBE2 |  IS |  DUMP |
           |            |      +------------------+   VIN   +----------------------------+
           |            |<-CMP-| tayra_comparator |<--------| tayra_switches  S1 S2 S3 mux|
           +------------+      | chopped, 2 stage |<-VBE1   +----------------------------+
                               +------------------+              VC1 |  VC2 |
                                                           +--------------------+
                                                           | tayra_capbank      |
                                                           | C1 8 x, C2 74 x    |
                                                           +--------------------+
```

## 2. Results

The table below gives each figure with its limit and the run that made it. Every figure of the
whole sensor comes from the extracted core: the three drawn cells as Magic extracts them (the
array through `make extracted`), the bias, comparator and level shifters from their xschem
schematics, the SPICE level above with estimated loads on the routes between blocks, which are
not drawn yet, and the logic under d_cosim. The rows of the drawn cells come from their own
extraction. None comes from a model. Two runs are named:

- "CI run" is `.ci/run` on a clean clone of commit e799809 with an empty HOME (`make check`,
  which runs `signoff run` on every configuration in `signoff/`). It ended with
  `check: 5 passed, 0 failed`. The CI run of 46cb03c gave the same figures for these rows.

A CI run leaves its figures in `build/signoff/NAME/spec/values.csv`.

| Figure | Condition | Value | Limit | Run |
|---|---|---|---|---|
| Pair word against edge-time duty | tt, 3.0 V, 27 °C | 0.24 counts | 2.5 counts | CI run |
| Pair word against edge-time duty | tt / slow / fast, at −20 and 85 °C | 0.23, 0.28 / 0.12, 0.34 / 1.00, 0.36 counts | 2.5 counts | CI run |
| Pair duty, second pair after the hold | tt, 3.0 V, −20 / 27 / 85 °C | 0.386339 / 0.456596 / 0.543431 | | CI run |
| IS from V_BE1 while S3 breaks (F2, V1) | tt / slow / fast | 103.5 / 85.3 / 119.0 mV | 200 mV | CI run |
| V_BE2 below its Φ2 level (F3) | tt / slow / fast | 5.13 / 6.23 / 3.59 mV | 10 mV | CI run |
| PB or PC against VDDA after an edge (F4, E1) | tt / slow / fast | 0.32 / 0.16 / 0.51 mV | 1 mV | CI run |
| V_BE2 over the last 2 µs of Φ3 (F4) | tt / slow / fast | 0.041 / 0.022 / 0.011 µV | 20 µV | CI run |
| Least source-to-drain voltage of the unit sources (E2) | tt / slow / fast | 0.434 / 0.348 / 0.548 V | at least 0.3 V | CI run |
| C1 ramp start against S1 opening, worst of the pair (E3) | tt / slow / fast | 49.1 / 87.1 / 38.9 ns early | 12 ns | CI run, open in `signoff/pending` |
| C2 ramp start against S2 opening, worst of the pair (E3) | tt / slow / fast | 126.0 / 140.0 / 122.7 ns early | 12 ns | CI run, open in `signoff/pending` |
| Error after the two-point trim at 0 and 70 °C | 12 points, −20 to 85 °C, 2.2 to 3.6 V, at tt / slow / fast, without mismatch, where the pair and DEM duties are equal | 0.151 / 0.145 / 0.169 °C | ±2.0 °C | CI run |
| Error after the two-point trim, schematics of the drawn cells | the same points, without mismatch, where the pair and DEM duties are equal | 0.143 / 0.127 / 0.154 °C | ±2.0 °C | `make trim-schematic` on 34d86b9; at fast over 11 of 12 points, as one stops at every step cap (design failures, 4.10) |
| Untrimmed reading, σ over seeds | tt, 3.0 V, 27 °C, one DEM cycle | no figure: 9 of 20 seeds stop; σ 0.553 °C over the 11 that ran | 1.0 °C | CI run, open (design failures, 1.18 and 3.6) |
| Supply sensitivity | tt / slow / fast, 27 °C, 2.2 / 3.0 / 3.6 V, without mismatch, where the pair and DEM duties are equal | 0.091 / 0.106 / 0.095 °C/V | 0.5 °C/V | CI run |
| Reading at 2.1 V against 2.2 V (F9) | slow, −20 °C | 0.004 °C | 0.5 °C | CI run |
| Reading shift under 40 kHz square ripple of ±50 mV (stretch) | tt / slow / fast, at one phase of the ripple (the square starts with the rail ramp); other phases give other shifts | 0.074 / 0.008 / 0.183 °C | 1 °C | CI run |
| VDDA current over a pair | tt, 3.0 V, 27 °C | 1.93 µA | 3 µA | CI run |
| VDDA current over a pair, own row at every corner | tt / slow / fast | 1.93 / 1.44 / 2.64 µA | 3 µA | CI run |
| Bias settling, worst of four cases | tt / slow / fast, −20 / 85 °C | 26.8 / 17.4, 31.2 / 24.0, 21.3 / 17.1 µs | 50 µs | CI run |
| C2/C1 of the drawn bank (`alpha`) | tt / slow / fast, extracted bank | 9.2393 / 9.2402 / 9.2381 | 9.20375 to 9.29625 | CI run |
| V_BE2 fall at a multiplexer move of the drawn switches | tt / slow / fast, extracted switches | 3.62 / 2.59 / 4.63 mV | 10 mV | CI run |
| V_BE1 after a DEM step of the drawn array | tt / slow / fast, extracted array | 0.1 / 0.1 / 0.6 µV | 20 µV | CI run |
| V_BE1 − V_BE2 after a 100 mV supply edge, selects on VDDA | tt / slow / fast, extracted array | 0.256 / 0.243 / 0.258 mV | 0.5 mV | CI run |

The current bench runs at slow and fast too, under the own row `supply_current_corners`; the
review of the drawn core read 2.38 µA at fast before the bias repair, and the CI run reads
2.64 µA there after it. The
schematic figures of the same CI benches, before the cells were extracted into the whole sensor,
were 0.143 / 0.129 / 0.158 °C after trim, σ 0.433 °C over 17 seeds, 77 / 60 / 94 mV of IS stray
and 2.3 / 1.3 / 3.3 mV of V_BE2 fall at tt / slow / fast (CI run of cb08a9d, with the wire loads
that the drawn cells then had in their place). The own rows of the repairs (F2, F3, F4, F9, E2,
E3 and E10) stand in `signoff/tayra.toml` beside the locked rows and are judged at tt, slow and
fast. Each drawn cell's configuration also runs the kit's DRC deck, which finds no error, and
LVS, which matches. Rows not met and parts not built yet are listed in `signoff/pending` with
their reasons. The crossed corners, which are not part of CI and ran on the schematic, are in
`doc/crossings.rst`, with the two whole-sensor crossings of the bias repair on the extracted core.

### 2.1 Reset test of the logic

The reset test runs the RTL of `tayra_ctrl` in Icarus Verilog (`tb/tayra_ctrl_reset_tb.sv`,
through `scripts/logic_bench.py`) from an unknown start. At time 0 the 8 MHz clock runs, rst_n and
en are unknown and cmp is undriven. rst_n falls 20 ns later, before the first rising edge, and is
held low for five clocks, with en still unknown for the first four. After the release, en stays low
for 32 clocks and is then raised. A stand-in for the comparator trips 150 clocks after S1 opens and
130 clocks after S2 opens, and leaves cmp undriven while bias_en is low, so the logic runs ten pairs
up to its first DEM word. en is then dropped for 32 clocks and raised again for 1,024 more. Every
output bit is read 1 ns after each clock edge from the start of reset, and the figure is the number
of bits found X or Z, summed over all edges. The bench fails when it compiles or runs with an error,
or when a clean run has not reached a pair word and a DEM word.

Reset is asserted before the first clock edge because Icarus takes the else branch of an `if` on an
unknown condition, which would load a register that lacks a reset with a known value and hide it.
The test judges outputs alone, so a register that the powered-down state clears before it can reach
an output (the phase, the DEM pointer and the comparator synchroniser) would pass without its reset.
A copy of the RTL with the reset of `duty` removed gives a count above zero in
`tests/test_logic_bench.py`. Icarus reads the RTL as written and notes that it ignores the `unique`
qualifier of the two case statements.

The table below gives the figure of the locked row `logic_reset`.

| Figure | Condition | Value | Limit | Run |
|---|---|---|---|---|
| Output bits unknown after reset (`logic.unknown_outputs`) | 22,659 clock edges, Icarus 13 | 0 | 0 | `signoff sim signoff/tayra.toml logic` on 806e66a |

The same bench carries the rows `logic_failures` and `logic_checked` of the self-checking bench
of section 2.2. `make reset-test` runs the reset test alone, in `build/logic/reset/`.

### 2.2 Real-number model and self-checking logic bench

The real-number model `tayra_model` (`model/tayra_model.sv`) stands for the analog core under
`tayra_ctrl`. The bias current follows a power of absolute temperature and settles with one time
constant once EN is high and VDDA is above 2.1 V. Each bipolar unit has V_BE(T, I) from the
bandgap form, and the units in parallel share one V_BE set by the sum of their saturation
currents, so the per-unit V_BE errors of a parameter give the DEM residue to second order. C1_eff
and C2_eff = α·C1_eff charge from the steered current only while S1 or S2 is open and S3 is on
them. The comparator compares the multiplexer's input with V_BE1, adds an input offset whose sign
CHOP reverses, and trips after a delay that depends on the ramp. An input can hold its output
high or low or add short glitches. While VDDL or VDDA is absent the model takes the level
shifters' defined state (EN low, S1 and S2 closed, S3 on V_BE2). This first cut has nominal
typical-corner parameters taken from the documents, and each parameter names its source. The
bench that sets them from block simulations at every corner, and the row `model_agreement`, are
not built yet.

The self-checking bench (`tb/tayra_logic_tb.sv`) runs fourteen lanes, each a `tayra_ctrl` with its
own model, on one 8 MHz clock for at most 48,000 clocks. Every conversion is recorded from the
switch edges and the comparator edge, as the transistor benches read it. Every pair word is
checked against the counts that the switch timing implies, against the edge-time duty of its pair
(2.5 counts), and for a settled bias at the start of its pair. Every DEM word is checked for nine
distinct SEL codes and against the edge-time duty of its nine pairs. The lanes are listed below.

| Lane | Case |
|---|---|
| nominal, −20 °C, 85 °C | one DEM cycle at each temperature |
| offset +5 mV, −5 mV | the summed counts of each pair land on the offset-free duty, the mean of the two duties misses it by more than 5·10⁻⁴ (R1) |
| mismatch | per-unit V_BE errors of up to ±2.5 mV; the pair words spread, the DEM word stays within 40 LSB of the nominal one |
| en toggled | en low for 32 clocks after the third pair word; duty_dem clears, and the next DEM word has nine distinct SEL codes (R10) |
| timeout | the comparator held low after the fourth pair word until fault rises; no word from that pair, and the next DEM word has nine distinct SEL codes (R10) |
| stuck high, stuck low, glitching | 8,000 clocks with a faulty comparator set fault and give no word; a healthy comparator then brings a word and clears fault (R11) |
| late VDDA, hold / pair | VDDA ramps in 10 µs, 240 or 4,800 clocks after en rose; no word before VDDA, and every word after it follows a discarded pair on a settled bias |
| power-up | VDDA with VDDL at 0, then VDDL under reset, then en; the core stays parked below 0.1 µA of VDDA until en (R12) |

The figures below come from the model, not from transistors. They were given by `make logic` on
2f9d839, with Icarus 13 and Verilator 5.046, and again by `signoff sim signoff/tayra.toml logic`
on 9d7d751, where the three rows of the logic read met, and in the CI run of 46cb03c.

| Figure | Value | Limit |
|---|---|---|
| Checks in Icarus / Verilator (`logic.checked` is the smaller) | 1,224 / 1,224 | at least 100 |
| Failed checks, summed over both (`logic.failures`) | 0 | 0 |
| DEM word at −20 / 27 / 85 °C, model | 25,524 / 30,000 / 35,537 | |

The Icarus run takes about 21 s of CPU and the Verilator build about 66 s of CPU on two jobs.
The planted fault `tests/faults/stuck_comparator_accepted.patch` keeps the timeout of a charge
phase but drops its rejection, so a comparator stuck low gives words, and the bench then counts
failures: on a copy of 9d7d751 with the patch applied, the logic bench printed 36 failures in
1,679 checks. `make logic` runs the whole logic bench by hand, in `build/logic/`.

## 3. Tools

The project needs `signoff`, the sign-off command of this workplace, installed on the machine. It
judges what the project builds and is not part of it. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the list
of open items, `signoff/pending`, and is not a sign-off.

The build also uses ngspice 45 with XSPICE and d_cosim, xschem, Verilator (through ngspice's
vlnggen), Icarus Verilog, Magic (which draws the cells from their scripts), KLayout (signoff's
DRC, and the layout pictures through the Python of `$PYTHON_EXE`), Python 3 with pip (the tests
install pytest), GNU make and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. The control
logic is routed by OpenROAD-flow-scripts with its Yosys and OpenROAD, from `$FLOW_HOME`.

## 4. Use

The project runs on a machine that has the tools of section 3 on its PATH and the IHP SG13G2
kit installed. Before the first command, set `PDK_ROOT` to the folder that holds
`ihp-sg13g2` (`/opt/pdk` on the project's machines) and make sure that `HOME` is a writable
folder, because xschem keeps its settings in `~/.xschem`. Nothing else needs to be set up: the
make targets build the netlists, the logic's d_cosim library, the layouts and their extraction
in `build/`, and `make test` installs pytest with pip when the machine lacks it.

    export PDK_ROOT=/opt/pdk

One command builds everything and runs one conversion of the whole sensor with its logic at the
typical corner (3.0 V, 27 °C) on the extracted core. It prints its progress while ngspice runs,
for about four minutes of one core, and ends with a table of the pair duty, the duty word, the
word's distance from the edge-time duty in clock counts, and the untrimmed reading on the
nominal line that it names. The run's files stay in `build/conversion/`.

    make conversion

One command runs the tests: the Python tests, then `signoff run` on every configuration in
`signoff/`, then the open items. CI calls it, through `.ci/run`, which also installs the Debian
and Python packages that the tests use. A whole run took from 26 minutes to over two hours on 8
cores, depending on the machine (section 4.1).

    make check

`make test` runs the Python tests alone. `make blocks` runs the block testbenches of
`benches/blocks/` at the typical corner. `make layout` draws the three cells into
`build/layout/` from their Magic scripts, and `make extracted` writes their extracted netlists:
the array's is Magic's with the schematic's `selft=0` on each npn13G2 and the shorted dummy units
left out, by `scripts/array_netlist.py`, and the sign-off simulates it. `make trim-schematic`
runs the trim bench at tt, slow and fast on the schematics of the drawn cells, for comparison
with the extracted figures (not part of CI). `make pictures` redraws their PNG views in `doc/`
from those GDS files with `scripts/layout_png.py`. `make crossings` runs each block's shortest
testbench, and the whole sensor, at the crossed corners that the specification's ranges allow
(not part of CI); its results are in `doc/crossings.rst`.

### 4.1 CPU time

One chopped pair of the whole sensor with its logic has a budget of 20 s of CPU. The table below
gives what one pair costs, with the commit and the core that each run simulated.

| Run | Commit, core | Condition | CPU time | Time points | Rejected |
|---|---|---|---|---|---|
| One phase-driven pair, `reltol=1e-4`, gear, `maxord=1` | first cut (d56c16a), schematic | tt, 3.0 V, 27 °C | about 300 s | 16,693 | 7,957 |
| Conversion bench, 1.05 ms run with the logic | first cut (d56c16a), schematic | slow, 2.2 V, −20 °C | 968 s for the run | | |
| Second pair of the conversion bench | repairs (24f7cc0), schematic | tt, 3.0 V, 27 °C | about 54 s | 4,191 accepted | about 720 |
| Second pair of the conversion bench | repairs (24f7cc0), schematic | slow, 2.2 V, −20 °C | about 56 s | 5,000 accepted | about 670 |
| Conversion bench, 750 µs run, by `make conversion` | 6bfa638, extracted | tt, 3.0 V, 27 °C | 267 s for the run, under a load of nine runs on 8 cores | 12,614 accepted | 2,190 |
| Conversion bench, ended 10 µs after its strobe, by `make conversion` | 6c0b997, extracted | tt, 3.0 V, 27 °C | 67 s for the run, alone on the machine of its CI run | 11,123 accepted | 1,940 |

The first-cut figures come from the review of the first cut (tt) and from `signoff sim
signoff/tayra.toml conversion --corner slow --at temp=-20` on that cut. The repaired figures come
from the conversion deck run on its own at each corner with the kit's default tolerances,
`method=gear` and steps of at most 100 ns: 160 s for the 750 µs run at tt (12,519 accepted and
2,143 rejected points) and 181 s for the 1.1 ms run at slow (16,044 and 2,143). The pair's share is
apportioned by its accepted time points, about a third of the run. A control edge now costs about
65 time points instead of about 1,000. On the schematic a trim point at tt, 27 °C, 3.0 V took
127 s with steps of up to 200 ns and 126 s with 100 ns (sweep point run on its own). On the
extracted core of 9439684 the cap sets more of the cost: 7,263 of the conversion deck's 12,614
accepted points at tt, 27 °C lie at the 100 ns cap, along the ramps, and about 4,000 lie below 1 ns
at the control edges. Caps of 200, 300 and 500 ns took 171, 162 and 156 s of CPU against 191 s
and moved the pair duty by 0.9, 1.8 and 4.0·10⁻⁵ (runs side by side on 8 cores); the cap stays at
100 ns, because larger steps stop more runs (design failures, 1.16). A relaxed truncation error (`set xtrtol=7`, steps of up to 250 ns) halves the cost of a
short run but stops most DEM cycles of the mismatch bench and moves a pair's duty by up to 2.8·10⁻⁴
at fast (design failures, 3.3 and 3.5). The pair misses its budget and stands in `signoff/pending`
(`cpu_budget`).

`.ci/run` prints its wall time, the CPU time of all its children and the core count. The table
below gives the clean-clone CI runs, each ending with `check: 5 passed, 0 failed` but the first.
All but the last are over the 45 minutes and 3.5 hours of the budget. The last ran the same
benches on a faster machine and is inside both.

| Commit | Core simulated | Wall time on 8 cores | CPU time | Verdict |
|---|---|---|---|---|
| a9f64cf | schematic | 5,331 s | 40,177 s (11.2 hours) | SIGNOFF FAIL on the untrimmed spread, then not listed |
| cb08a9d | schematic | 4,282 s | 32,203 s (8.9 hours) | passed |
| 34d86b9 | extracted | 4,897 s | 35,034 s (9.7 hours) | passed |
| 203337e | extracted | 4,625 s | 33,176 s (9.2 hours) | passed |
| ce456bc | extracted | stopped after 47 minutes, its runner changed back | | none |
| dbb856e | extracted | not ended 53 minutes in, on a machine about 1.6 times slower | | not seen |
| 9439684 | extracted | over CI's 7,200 s, three drawn blocks still to run | | none |
| e799809 | extracted | 5,445 s, on a machine about 1.6 times slower | 38,311 s (10.6 hours) | passed |
| 46cb03c | extracted, with the logic and flow benches | 5,247 s, on the same machine | 37,898 s (10.5 hours) | passed |
| 6c0b997 | extracted, with the logic and flow benches | 1,569 s, on a faster machine | 11,564 s (3.2 hours) | passed |

The same decks cost more CPU under CI's load than on their own: the conversion deck at tt took
225 s there against 160 s alone, and one mismatch seed 1,300 s against 636 s. The twenty
mismatch seeds, each a 3.2 ms DEM cycle, take the largest share, and several of them run more
than once after a solver stop (design failures, 1.16). On the machine of the last two runs a seed
took 2,099 s and the conversion deck at tt 396 s under CI's load, for the same time points, so
a whole run there needed over two hours, and the landing of 9439684 passed CI's 120 minutes.
Since e799809 every whole-sensor run ends 10 µs after the strobe of the word that its bench
measures, and the mismatch bench runs each seed once (design failures, 3.6). The first part of
the run of e799809 shared the machine with other work. Its sign-off of the whole sensor took
4,575 s for the rows and 707 s for the planted faults, which the startup bench's early end of a
failed run has cut to 333 s in the run of 46cb03c, which also ran the logic bench, the routed
flow and the planted logic fault, and took 4,769 s for the rows.

## 5. Routed control logic

The control logic `tayra_ctrl` is synthesised, placed and routed by the stock
OpenROAD-flow-scripts of `$FLOW_HOME` on the ihp-sg13g2 platform, from `flow/config.mk` and
`flow/constraint.sdc`. The flow repairs and times both Liberty corners of the platform together
(slow, 1.08 V and 125 °C, and fast, 1.32 V and −40 °C) on the 8 MHz clock, with every cell and
net delay derated by 0.95 early and 1.05 late (`set_timing_derate`). The inputs and outputs are
given 25 ns, a fifth of the period, outside the block. Its work, reports and layout stay in
`build/flow/`, and nothing is written into the flow's own folder.

    make flow

`scripts/flow.py` runs the flow from synthesis to the KLayout DRC of the final GDS on two cores,
then reads the final reports and prints the three figures below. It exits with an error when
the flow fails or a report is missing or cannot be read. The sign-off runs it as the command
bench `flow`. The global density and 800 µm coverage rules of the minimal DRC deck are printed
apart and not counted, because they judge a whole chip after its fill (14 of them fail on the
bare block).

The figures come from the routed layout of the logic, timed on the platform's Liberty files; no
transistor simulation is involved. The table below gives the figures of `signoff sim signoff/tayra.toml flow` on commit 282eb3a,
which took 5.3 minutes of wall time and 7.9 minutes of CPU. `make flow` on the same commit with
an empty `HOME` gave the same figures in 8.4 minutes of wall time, on a machine with a load of
about 17 on its 8 cores. The CI run of 46cb03c gave the same three figures.

| Figure | Value | Limit |
|---|---|---|
| Worst setup slack, slow and fast corners, 5% derate | 96.13 ns (slow) | at least 0 |
| Worst hold slack, slow and fast corners, 5% derate | 0.123 ns (fast) | at least 0 |
| Routing, DRC and antenna violations | 0 | 0 |

## 6. Contents

The table below lists where each part of the IP lies.

| Path | Contents |
|---|---|
| `xschem/` | leaf cells and their symbols |
| `layout/` | Magic scripts that draw `tayra_bjt`, `tayra_switches` and `tayra_capbank` |
| `spice/tayra_analog.spice` | the analog core with its eighteen level shifters and wire loads |
| `rtl/` | the conversion control and its d_cosim wrapper |
| `benches/` | sign-off decks, the runner that repeats a deck after a solver stop, the sweep bench for trim, supply, ripple and headroom, block testbenches and shared includes |
| `python/tayra/` | edge reading, pair duties, switching figures, readings, the two-point trim and the repeated solver runs |
| `model/` | the real-number model of the analog core |
| `tb/` | the reset testbench and the self-checking testbench of the logic |
| `tests/` | pytest tests, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the whole sensor and of each drawn cell, the locked limits and the open items |
| `doc/` | the design review table, the design failures, the crossed corners and the layout pictures |
| `flow/` | the ORFS configuration, constraints, routing tracks and corner slack report of the control logic |
| `scripts/` | kit headers, the check script, the logic bench, the flow bench of the control logic, the crossed-corner runs, the array's netlist for simulation and the layout pictures |
