tayra_capbank C2/C1 ratio from the charge of one ramp on each capacitor
* ---------------------------------------------------------------------------
* tayra_capbank_ratio_tb.sp    C2/C1 ratio, one ramp each
* ---------------------------------------------------------------------------

* The netlist path is relative to this deck, so the deck runs in its own
* folder under `make blocks` and under signoff, which replaces the cell
* with the extracted one.
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/tayra_capbank.spice

* ---------------------------------------------------------------------------
* drives, 1 kohm source impedance and 100 ns edges
* ---------------------------------------------------------------------------

* C1 charges 0 to 0.6 V while C2 is held, as in Phi2, then returns to 0 V
* and holds while C2 charges 0.1 V on top of V_BE2, as in Phi4.
VDRIVE1  DRIVE1  0       PWL(0 0      1u 0      1.1u 0.6   4u 0.6   4.1u 0)
VDRIVE2  DRIVE2  0       PWL(0 0.55   5u 0.55   5.1u 0.65)
VBIAS    BIAS    0       0.55
RDRIVE1  DRIVE1  VC1     1k
RDRIVE2  DRIVE2  VC2     1k
RBIAS    BIAS    VBE2    1k
VSS      VSS     0       0

* device under test
XCAP     VC1 VC2 VBE2 VSS  tayra_capbank

.control
  set num_threads=1
  save v(VC1) v(VC2) v(VBE2) i(VDRIVE1) i(VDRIVE2)
  tran 2n 8u
  rusage all

  * C1 over the first ramp, settled at both ends
  meas tran q1 integ i(VDRIVE1) from=0.5u to=3.9u
  meas tran v1a find v(VC1) at=0.5u
  meas tran v1b find v(VC1) at=3.9u

  * C2 across its plates over the second ramp
  let across = v(VC2)-v(VBE2)
  meas tran q2 integ i(VDRIVE2) from=4.5u to=7.9u
  meas tran v2a find across at=4.5u
  meas tran v2b find across at=7.9u

  let c1_pf = -q1/(v1b-v1a)/1p
  let c2_pf = -q2/(v2b-v2a)/1p
  let alpha = c2_pf/c1_pf
  echo "c1_pf = $&c1_pf"
  echo "c2_pf = $&c2_pf"
  echo "alpha = $&alpha"
.endc

.end
