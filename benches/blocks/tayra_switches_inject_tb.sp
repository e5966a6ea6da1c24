tayra_switches with tayra_capbank, reset switch injection
* ---------------------------------------------------------------------------
* tayra_switches_inject_tb.sp    S1 and S2 injection
* ---------------------------------------------------------------------------

.include ../../kit/tt.spice
.include ../../xschem/tayra_capbank.spice
.include ../../xschem/tayra_switches.spice

.param vdd = 3.0
.temp 27
.option vntol=10n

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
VSUP   SUP   0     {vdd}
RSUP   SUP   VDDA  10
VSS    VSS   0     0

* ---------------------------------------------------------------------------
* controls, 20 ns edges
* ---------------------------------------------------------------------------
* S1 opens at 5 us and S2 at 120 us while S3 feeds V_BE2, so each step is
* injection alone. C1 and C2 are charged afterwards to turn each step into a
* charge.
VST0   ST0   0  PWL(0 {vdd}  6u {vdd}  6.02u 0  66.1u 0  66.12u {vdd}
+                   122.1u {vdd}  122.12u 0  182u 0  182.02u {vdd})
VST1   ST1   0  PWL(0 0  6.1u 0  6.12u {vdd}  66u {vdd}  66.02u 0)
VST2   ST2   0  PWL(0 0  122u 0  122.02u {vdd}  182.1u {vdd}  182.12u 0)
VS1    S1    0  PWL(0 {vdd}  5u {vdd}  5.02u 0  110u 0  110.02u {vdd})
VS2    S2    0  PWL(0 {vdd}  120u {vdd}  120.02u 0)
VMUX   MUX   0  PWL(0 0  115u 0  115.02u {vdd})
VMUXB  MUXB  0  PWL(0 {vdd}  115u {vdd}  115.02u 0)

* ---------------------------------------------------------------------------
* steered current and V_BE2 stand-ins
* ---------------------------------------------------------------------------
* output resistance of the unit cascode at 100 nA (tt, 0.3 to 1.2 V) is 0.7
* to 10 Tohm, drain capacitance is an estimate
ISTEER VSS   ISRC  100n
ROUT   ISRC  VSS   1T
VIS    ISRC  IS    0
CDRAIN IS    VSS   5f

* self-heating is off because it stalls the step when S3 returns to V_BE2
* at 3.6 V, and 60 nW heats nothing
XQ2[7] VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2[6] VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2[5] VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2[4] VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2[3] VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2[2] VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2[1] VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2[0] VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0

* dump unit on its always-on leg, takes IS while S3 breaks
IDUMP  VSS   DUMP  25n
XQD    DUMP  DUMP  VSS VSS npn13G2 Nx=1 selft=0

* ---------------------------------------------------------------------------
* device under test
* ---------------------------------------------------------------------------
XCAP   VC1 VC2 VBE2 VSS  tayra_capbank
XSW    VDDA VSS IS VC1 VC2 VBE2 DUMP S1 S2 ST2 ST1 ST0 MUX MUXB VIN  tayra_switches

* comparator PMOS input gate
CCMP   VIN   VSS   20f

.control
  set num_threads=1
  save v(VC1) v(VC2) v(VBE2) i(VIS)
  tran 10n 190u 0 50n
  rusage all
  let vc2_diff = v(VC2)-v(VBE2)

  * capacitances from the charge intervals
  meas tran q1 integ i(VIS) from=10u to=60u
  meas tran v1a find v(VC1) at=10u
  meas tran v1b find v(VC1) at=60u
  let c1 = q1/(v1b-v1a)
  meas tran q2 integ i(VIS) from=130u to=175u
  meas tran v2a find vc2_diff at=130u
  meas tran v2b find vc2_diff at=175u
  let c2 = q2/(v2b-v2a)

  * S1 opening
  meas tran s1a find v(VC1) at=4.9u
  meas tran s1b find v(VC1) at=5.5u
  let step_s1_uv = (s1b-s1a)/1u
  let charge_s1_fc = (s1b-s1a)*c1/1f
  echo "step_s1_uv = $&step_s1_uv"
  echo "charge_s1_fc = $&charge_s1_fc"

  * S2 opening
  meas tran s2a find vc2_diff at=119.9u
  meas tran s2b find vc2_diff at=121u
  let step_s2_uv = (s2b-s2a)/1u
  let charge_s2_fc = (s2b-s2a)*c2/1f
  echo "step_s2_uv = $&step_s2_uv"
  echo "charge_s2_fc = $&charge_s2_fc"

.endc

.end
