tayra_comparator supply current, bias pin load and tail headroom
* ---------------------------------------------------------------------------
* tayra_comparator_current_tb.sp    supply current and bias pin load
* ---------------------------------------------------------------------------

.include ../../kit/tt.spice
.include ../../xschem/tayra_comparator.spice
.temp 27

.param vbe=0.60 vdda=3.0

* ---------------------------------------------------------------------------
* supplies, with the cell's own VDDA sensed apart from the stand-in
* ---------------------------------------------------------------------------
VDDA   SUPPLY  0      {vdda}
RDDA   SUPPLY  VDDA   10
VSENSE VDDA    CELLA  0
VDDL   LOGIC   0      1.2
RDDL   LOGIC   VDDL   10
VSS    VSS     0      0

* ---------------------------------------------------------------------------
* bias stand-in, bench only
* ---------------------------------------------------------------------------
IBIAS  BIASB  VSS  100n
XB1    PBC   BIASB VDDA VDDA sg13_hv_pmos w=2u   l=30u ng=1 m=1
XB2    BIASB BIASC PBC  VDDA sg13_hv_pmos w=2u   l=2u  ng=1 m=1
ICASC  BIASC  VSS  100n
XB3    BIASC BIASC VDDA VDDA sg13_hv_pmos w=0.5u l=10u ng=1 m=1
VPB    PB  BIASB  0
VPC    PC  BIASC  0

* ---------------------------------------------------------------------------
* inputs, one C1 ramp through the threshold and a chopper swap
* ---------------------------------------------------------------------------
VRAMP  RAMP  VSS  PWL(0 {vbe-0.3}  10u {vbe-0.3}  50u {vbe+0.1}  52u {vbe-0.3})
RMUX   RAMP  INP  10k
CINP   INP   VSS  0.2p
VBE1   BASE  VSS  {vbe}
RBE1   BASE  INN  260k
CINN   INN   VSS  0.5p
VCHOP  CHOP  VSS  PWL(0 0  60u 0  60.01u {vdda})
VCHOPB CHOPB VSS  PWL(0 {vdda}  60u {vdda}  60.01u 0)

* ---------------------------------------------------------------------------
* device under test
* ---------------------------------------------------------------------------
XDUT   CELLA VDDL VSS PB PC INP INN CHOP CHOPB OUT  tayra_comparator
CLOAD  OUT  VSS  10f

.control
  set num_threads=1
  save i(VSENSE) i(VDDL) v(OUT) v(PB) v(PC) i(VPB) i(VPC) v(xdut.TAIL) v(CELLA)

  * averages over a ramp, a crossing, a reset and a chopper swap
  tran 20n 80u
  rusage all
  meas tran supply_avg avg i(VSENSE) from=5u to=80u
  meas tran logic_avg avg i(VDDL) from=5u to=80u
  meas tran supply_quiet avg i(VSENSE) from=20u to=40u
  let supply_ua = supply_avg/1u
  let quiet_ua = supply_quiet/1u
  let logic_na = -logic_avg/1n
  echo "supply_current_ua = $&supply_ua"
  echo "supply_current_quiet_ua = $&quiet_ua"
  echo "vddl_current_na = $&logic_na"

  * headroom of the tail source at the crossing
  let tail_drop = v(CELLA) - v(xdut.TAIL)
  meas tran headroom find tail_drop at=50u
  echo "tail_headroom_v = $&headroom"

  * gate capacitance on PB and PC at 10 kHz
  op
  alter VPB acmag = 1
  ac lin 1 10k 10k
  let pb_ff = abs(imag(i(VPB)/v(PB)))/(2*pi*10k)/1f
  echo "pb_capacitance_ff = $&pb_ff"
  alter VPB acmag = 0
  alter VPC acmag = 1
  ac lin 1 10k 10k
  let pc_ff = abs(imag(i(VPC)/v(PC)))/(2*pi*10k)/1f
  echo "pc_capacitance_ff = $&pc_ff"
.endc
.end
