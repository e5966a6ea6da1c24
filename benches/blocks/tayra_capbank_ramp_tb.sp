tayra_capbank and tayra_switches, four-phase ramps and effective capacitances
* ---------------------------------------------------------------------------
* tayra_capbank_ramp_tb.sp    C1 and C2 ramps through the switches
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
* phase controls, 20 ns edges
* ---------------------------------------------------------------------------
* phi1 0-10 us, phi2 10-94 us, phi3 94-110 us, phi4 110-170 us, phi1 170-186 us
VST0   ST0   0  PWL(0 {vdd}  10u {vdd}  10.02u 0  94.1u 0  94.12u {vdd}
+                   110.1u {vdd}  110.12u 0  170.1u 0  170.12u {vdd})
VST1   ST1   0  PWL(0 0  10.1u 0  10.12u {vdd}  94u {vdd}  94.02u 0)
VST2   ST2   0  PWL(0 0  110u 0  110.02u {vdd}  170.2u {vdd}  170.22u 0)
VS1    S1    0  PWL(0 {vdd}  10.2u {vdd}  10.22u 0  94.2u 0  94.22u {vdd})
VS2    S2    0  PWL(0 {vdd}  110.2u {vdd}  110.22u 0  170u 0  170.02u {vdd})
VMUX   MUX   0  PWL(0 0  94.3u 0  94.32u {vdd}  170.3u {vdd}  170.32u 0)
VMUXB  MUXB  0  PWL(0 {vdd}  94.3u {vdd}  94.32u 0  170.3u 0  170.32u {vdd})

* ---------------------------------------------------------------------------
* steered current and V_BE2 stand-ins
* ---------------------------------------------------------------------------
* output resistance of the unit cascode at 100 nA (tt, 0.3 to 1.2 V) is 0.7
* to 10 Tohm, drain capacitance is an estimate
ISTEER VSS   ISRC  100n
ROUT   ISRC  VSS   1T
VIS    ISRC  IS    0
CDRAIN IS    VSS   5f

* the real source saturates at VDDA while S3 breaks before it makes
DCLAMP IS    VDDA  DCLAMP
.model DCLAMP D(is=1e-18)

* keep-alive feeds Q2 during phi2 only
IKEEP  VSS   VBE2  PWL(0 0  10u 0  10.02u 25n  94u 25n  94.02u 0)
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

* ---------------------------------------------------------------------------
* device under test
* ---------------------------------------------------------------------------
XCAP   VC1 VC2 VBE2 VSS  tayra_capbank
XSW    VDDA VSS IS VC1 VC2 VBE2 DUMP S1 S2 ST2 ST1 ST0 MUX MUXB VIN  tayra_switches

* dump unit on its always-on leg
IDUMP  VSS   DUMP  25n
XQD    DUMP  DUMP  VSS VSS npn13G2 Nx=1 selft=0

* comparator PMOS input gate
CCMP   VIN   VSS   20f

.control
  set num_threads=1
  save v(VC1) v(VC2) v(VBE2) v(VIN) i(VIS)
  tran 10n 186.5u 0 50n

  * C1 from the phi2 ramp
  meas tran t1a when v(VC1)=0.1 rise=1
  meas tran t1b when v(VC1)=0.7 rise=1
  meas tran q1 integ i(VIS) from=t1a to=t1b
  let c1_eff_pf = q1/0.6/1p
  echo "c1_eff_pf = $&c1_eff_pf"

  * C2 from the phi4 ramp, across its plates
  let vc2_diff = v(VC2)-v(VBE2)
  meas tran v2a find vc2_diff at=115u
  meas tran v2b find vc2_diff at=165u
  meas tran q2 integ i(VIS) from=115u to=165u
  let c2_eff_pf = q2/(v2b-v2a)/1p
  echo "c2_eff_pf = $&c2_eff_pf"
  let alpha_eff = c2_eff_pf/c1_eff_pf
  echo "alpha_eff = $&alpha_eff"

  * charge phase start, ramp extrapolated back to the opening edge
  meas tran v1c find v(VC1) at=11.21u
  meas tran v1d find v(VC1) at=12.21u
  let offset_c1_mv = (2*v1c-v1d)/1m
  echo "offset_c1_mv = $&offset_c1_mv"
  meas tran v2c find v(VC2) at=111.21u
  meas tran v2d find v(VC2) at=112.21u
  meas tran vbe2c find v(VBE2) at=111.21u
  let offset_c2_mv = (2*v2c-v2d-vbe2c)/1m
  echo "offset_c2_mv = $&offset_c2_mv"

  * reset residue, S1 closes at 94.2 us and S2 at 170 us
  meas tran v1peak find v(VC1) at=94u
  let vc1_start_mv = v1peak/1m
  echo "vc1_start_mv = $&vc1_start_mv"
  meas tran r1a find v(VC1) at=102.21u
  meas tran r1b find v(VC1) at=110.19u
  let residue_c1_8us_uv = r1a/1u
  let residue_c1_16us_uv = r1b/1u
  echo "residue_c1_8us_uv = $&residue_c1_8us_uv"
  echo "residue_c1_16us_uv = $&residue_c1_16us_uv"
  meas tran v2peak find vc2_diff at=170u
  let vc2_start_mv = v2peak/1m
  echo "vc2_start_mv = $&vc2_start_mv"
  meas tran r2a find vc2_diff at=178.01u
  meas tran r2b find vc2_diff at=186.01u
  let residue_c2_8us_uv = r2a/1u
  let residue_c2_16us_uv = r2b/1u
  echo "residue_c2_8us_uv = $&residue_c2_8us_uv"
  echo "residue_c2_16us_uv = $&residue_c2_16us_uv"
.endc

.end
