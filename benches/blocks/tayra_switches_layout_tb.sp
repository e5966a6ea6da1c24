tayra_switches V_BE2 at the multiplexer moves and IS in the S3 breaks, one conversion
* ---------------------------------------------------------------------------
* tayra_switches_layout_tb.sp    V_BE2 dip and IS stray of the drawn switches
* ---------------------------------------------------------------------------

* The netlist paths are relative to this deck, so the deck runs in its own
* folder by hand, and under signoff, which puts the extracted switches in
* place of the schematic. The capacitor bank stays a schematic here.
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../../build/xschem/tayra_capbank.spice
.include ../../build/xschem/tayra_switches.spice

.param vdd = 3.0

* ---------------------------------------------------------------------------
* start of each state of tayra_ctrl
* ---------------------------------------------------------------------------

* The charge phases are set from a short first run, so that each ends
* where the comparator and the synchroniser would end it.
.param clock             = 125n
.param rise              = 1n
.param fall              = 2n
.param lag               = 5n
.param charge_c1_length  = 70u
.param charge_c2_length  = 50u

.param first_reset       = 12u
.param enter_c1_break    = 32u
.param enter_c1_steer    = {enter_c1_break + clock}
.param charge_c1         = {enter_c1_steer + clock}
.param leave_c1_break    = {charge_c1 + charge_c1_length}
.param sample            = {leave_c1_break + clock}
.param enter_c2_both     = {sample + 128*clock}
.param enter_c2_steer    = {enter_c2_both + clock}
.param charge_c2         = {enter_c2_steer + clock}
.param leave_c2_short    = {charge_c2 + charge_c2_length}
.param reset             = {leave_c2_short + clock}
.param stop              = {reset + 10u}

.csparam clock           = {clock}
.csparam enter_c1_break  = {enter_c1_break}
.csparam enter_c1_steer  = {enter_c1_steer}
.csparam charge_c1       = {charge_c1}
.csparam leave_c1_break  = {leave_c1_break}
.csparam sample          = {sample}
.csparam reset           = {reset}
.csparam stop            = {stop}

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------

VSUP   SUP   0     PWL(0 0  10u {vdd})
RSUP   SUP   VDDA  10
VSS    VSS   0     0

* ---------------------------------------------------------------------------
* controls at VDDA, through the output resistance of a level shifter
* ---------------------------------------------------------------------------

* Rising edges start on the clock, falling edges 5 ns later and slower, as
* tayra_ls gives them. Every control is low while VDDA ramps.
VS1    DS1   0  PWL(0 0  {first_reset} 0  {first_reset+rise} {vdd}
+                   {charge_c1+lag} {vdd}  {charge_c1+lag+fall} 0
+                   {sample} 0  {sample+rise} {vdd})
VS2    DS2   0  PWL(0 0  {first_reset} 0  {first_reset+rise} {vdd}
+                   {charge_c2+lag} {vdd}  {charge_c2+lag+fall} 0
+                   {leave_c2_short} 0  {leave_c2_short+rise} {vdd})
VST0   DST0  0  PWL(0 0  {first_reset} 0  {first_reset+rise} {vdd}
+                   {enter_c1_break+lag} {vdd}  {enter_c1_break+lag+fall} 0
+                   {sample} 0  {sample+rise} {vdd}
+                   {enter_c2_steer+lag} {vdd}  {enter_c2_steer+lag+fall} 0
+                   {reset} 0  {reset+rise} {vdd})
VST1   DST1  0  PWL(0 0  {enter_c1_steer} 0  {enter_c1_steer+rise} {vdd}
+                   {leave_c1_break+lag} {vdd}  {leave_c1_break+lag+fall} 0)
VST2   DST2  0  PWL(0 0  {enter_c2_both} 0  {enter_c2_both+rise} {vdd}
+                   {reset+lag} {vdd}  {reset+lag+fall} 0)
VMUX   DMUX  0  PWL(0 0  {sample} 0  {sample+rise} {vdd}
+                   {reset+lag} {vdd}  {reset+lag+fall} 0)
VMUXB  DMUXB 0  PWL(0 0  {first_reset} 0  {first_reset+rise} {vdd}
+                   {sample+lag} {vdd}  {sample+lag+fall} 0
+                   {reset} 0  {reset+rise} {vdd})

RS1    DS1   S1    2k
RS2    DS2   S2    2k
RST0   DST0  ST0   2k
RST1   DST1  ST1   2k
RST2   DST2  ST2   2k
RMUX   DMUX  MUX   2k
RMUXB  DMUXB MUXB  2k

* ---------------------------------------------------------------------------
* steered current from a copy of the array's cascoded mirror
* ---------------------------------------------------------------------------

* references follow VDDA up so that PB and PC stay within the rails
IPB    PB    VSS   PWL(0 0  5u 0  10u 100n)
IPC    PC    VSS   PWL(0 0  5u 0  10u 25n)
XMPB   PB    PB    VDDA  VDDA  sg13_hv_pmos w=2u   l=30u ng=1 m=1
XMPC   PC    PC    VDDA  VDDA  sg13_hv_pmos w=0.5u l=60u ng=1 m=1
XMI    MID   PB    VDDA  VDDA  sg13_hv_pmos w=2u   l=30u ng=1 m=1
XMIC   IS    PC    MID   VDDA  sg13_hv_pmos w=2u   l=2u  ng=1 m=1

* ---------------------------------------------------------------------------
* bipolar stand-ins, self-heating off as in tayra_bjt
* ---------------------------------------------------------------------------

* V_BE1 reference unit at the full current
IBE1   VSS   VBE1  100n
XQ1    VBE1  VBE1  VSS   VSS  npn13G2 Nx=1 selft=0

* Q2 as eight units in parallel, with the keep-alive during Phi2
IKA    VSS   VBE2  PWL(0 0  {enter_c1_break} 0  {enter_c1_break+rise} 25n
+                        {sample+lag} 25n  {sample+lag+fall} 0)
XQ2    VBE2  VBE2  VSS   VSS  npn13G2 Nx=1 selft=0 m=8

* dump unit on its always-on leg
IDUMP  VSS   DUMP  25n
XQD    DUMP  DUMP  VSS   VSS  npn13G2 Nx=1 selft=0

* ---------------------------------------------------------------------------
* device under test and its loads
* ---------------------------------------------------------------------------

XCAP   VC1 VC2 VBE2 VSS  tayra_capbank
XSW    VDDA VSS IS VC1 VC2 VBE2 DUMP S1 S2 ST2 ST1 ST0 MUX MUXB VIN  tayra_switches

* comparator input, chopper junction and PMOS gate
CCMP   VIN   VSS   20f

* wiring between the blocks, as in tayra_analog
CWIS   IS    VSS   15f
CWBE1  VBE1  VSS   40f
CWBE2  VBE2  VSS   40f
CWVC1  VC1   VSS   20f
CWVC2  VC2   VSS   20f
CWVIN  VIN   VSS   15f
CWDUMP DUMP  VSS   20f

.control
  set num_threads=1

  * -------------------------------------------------------------------------
  * short run: V_BE1 level and the C1 slope
  * -------------------------------------------------------------------------
  save v(VBE1) v(VBE2) v(VC1)
  let short_stop = charge_c1 + 6u
  tran 10n $&short_stop 0 1u uic
  rusage all

  let level_be1 = 1e9
  let level_be2 = 1e9
  let ramp_a = 1e9
  let ramp_b = 1e9
  let t_level = enter_c1_break - 10n
  let t_a = charge_c1 + 3u
  let t_b = charge_c1 + 6u - 10n
  meas tran level_be1 find v(VBE1) at=$&t_level
  meas tran level_be2 find v(VBE2) at=$&t_level
  meas tran ramp_a find v(VC1) at=$&t_a
  meas tran ramp_b find v(VC1) at=$&t_b
  if level_be1 = 1e9 or level_be2 = 1e9 or ramp_a = 1e9 or ramp_b = 1e9
    echo "error: a measure of the short run failed"
    quit 1
  end
  if level_be1 < 0.3 or level_be2 < 0.3 or ramp_b le ramp_a
    echo "error: no V_BE levels or no C1 ramp in the short run"
    quit 1
  end

  * comparator about 0.5 us late, then two synchroniser clocks
  let slope_c1 = (ramp_b - ramp_a)/(t_b - t_a)
  let slope_c2 = slope_c1*8/74
  let cross_c1 = t_a + (level_be1 - ramp_a)/slope_c1 - charge_c1
  let cross_c2 = (level_be1 - level_be2)/slope_c2
  let length_c1 = (ceil((cross_c1 + 0.5u)/clock) + 2)*clock
  let length_c2 = (ceil((cross_c2 + 0.5u)/clock) + 2)*clock
  alterparam charge_c1_length = $&length_c1
  alterparam charge_c2_length = $&length_c2
  reset

  * -------------------------------------------------------------------------
  * one conversion and the next reset phase
  * -------------------------------------------------------------------------
  save v(IS) v(VBE1) v(VBE2) v(XSW.GATE0) v(XSW.GATE1)
  tran 10n $&stop 0 1u uic
  rusage all

  let enter_closed = 1e9
  let leave_closed = 1e9
  let is_enter = 1e9
  let is_leave = 1e9
  let level_sample = 1e9
  let low_sample = 1e9
  let level_reset = 1e9
  let low_reset = 1e9

  * IS against V_BE1 from the opening of one S3 target until the gate of
  * the next one starts to rise
  meas tran enter_closed when v(XSW.GATE1)=0.3 rise=1 td=$&enter_c1_steer
  meas tran leave_closed when v(XSW.GATE0)=0.3 rise=1 td=$&sample
  if enter_closed = 1e9 or leave_closed = 1e9
    echo "error: an S3 target did not close after its break"
    quit 1
  end
  let is_offset = abs(v(IS) - v(VBE1))
  meas tran is_enter max is_offset from=$&enter_c1_break to=$&enter_closed
  meas tran is_leave max is_offset from=$&leave_c1_break to=$&leave_closed

  * V_BE2 just before each move of the multiplexer, and its lowest point
  * over the 2 us after it
  let t_before = sample - 1n
  let t_after = sample + 2u
  meas tran level_sample find v(VBE2) at=$&t_before
  meas tran low_sample min v(VBE2) from=$&sample to=$&t_after
  let t_before = reset - 1n
  let t_after = reset + 2u
  meas tran level_reset find v(VBE2) at=$&t_before
  meas tran low_reset min v(VBE2) from=$&reset to=$&t_after

  if is_enter = 1e9 or is_leave = 1e9 or level_sample = 1e9 or low_sample = 1e9
    echo "error: a measure of the conversion failed"
    quit 1
  end
  if level_reset = 1e9 or low_reset = 1e9
    echo "error: a measure of the conversion failed"
    quit 1
  end

  * -------------------------------------------------------------------------
  * figures
  * -------------------------------------------------------------------------
  let vbe2_dip_mv = (level_sample - low_sample)/1m
  if level_reset - low_reset > level_sample - low_sample
    let vbe2_dip_mv = (level_reset - low_reset)/1m
  end
  let is_stray_mv = is_enter/1m
  if is_leave > is_enter
    let is_stray_mv = is_leave/1m
  end
  echo "vbe2_dip_mv = $&vbe2_dip_mv"
  echo "is_stray_mv = $&is_stray_mv"
.endc

.end
