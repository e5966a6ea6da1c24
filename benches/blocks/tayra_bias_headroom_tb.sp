tayra_bias current at 2.1 V against 2.2 V, slow corner, -20 degC
* ---------------------------------------------------------------------------
* tayra_bias_headroom_tb.sp    bias current at the bottom of VDDA
* ---------------------------------------------------------------------------

.include ../../kit/ss.spice
.include ../../xschem/tayra_bias.spice
.temp -20

* supply, 10 us ramp to 2.2 V, then a slow slope to 2.1 V
VSUP  VSRC  0     PWL(0 0  10u 2.2  150u 2.2  250u 2.1  400u 2.1)
RSUP  VSRC  VDDA  100
VSS   VSS   0     0
BEN   EN    0     V = v(VDDA)

* device under test
XBIAS VDDA VSS EN PB PC  tayra_bias

* unit sources into V_BE at -20 degC, and into the comparator tail
XU1   A1    PB    VDDA  VDDA  sg13_hv_pmos w=2u l=30u ng=1 m=1
XU1C  O1    PC    A1    VDDA  sg13_hv_pmos w=2u l=2u  ng=1 m=1
VO1   O1    0     0.75
XU2   A2    PB    VDDA  VDDA  sg13_hv_pmos w=2u l=30u ng=1 m=6
XU2C  O2    PC    A2    VDDA  sg13_hv_pmos w=2u l=2u  ng=1 m=6
VO2   O2    0     1.45

* rest of the mirror gates
XU3   A3    PB    VDDA  VDDA  sg13_hv_pmos w=2u l=30u ng=1 m=5
XU3C  O3    PC    A3    VDDA  sg13_hv_pmos w=2u l=2u  ng=1 m=5
VO3   O3    0     0.6
CPB   PB    VSS   100f
CPC   PC    VSS   100f

.control
  set num_threads=1
  save i(VO1) i(VO2) v(PB) v(PC) v(A1) v(VDDA)
  tran 100n 400u
  rusage all

  meas tran unit_22 avg i(VO1) from=140u to=150u
  meas tran unit_21 avg i(VO1) from=390u to=400u
  meas tran tail_22 avg i(VO2) from=140u to=150u
  meas tran tail_21 avg i(VO2) from=390u to=400u
  meas tran a1_21 avg v(A1) from=390u to=400u
  meas tran vdda_21 avg v(VDDA) from=390u to=400u
  let unit_na = unit_22*1e9
  let unit_change_pct = (unit_21/unit_22 - 1)*100
  let tail_change_pct = (tail_21/tail_22 - 1)*100
  let source_vsd_v = vdda_21 - a1_21
  echo "unit_na = $&unit_na"
  echo "unit_change_pct = $&unit_change_pct"
  echo "tail_change_pct = $&tail_change_pct"
  echo "source_vsd_v = $&source_vsd_v"
.endc
.end
