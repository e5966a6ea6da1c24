tayra_bias start-up, current over temperature, supply and power-down
* ---------------------------------------------------------------------------
* tayra_bias_tran_tb.sp    bias start-up, current and power-down
* ---------------------------------------------------------------------------

.include ../../kit/tt.spice
.include ../../xschem/tayra_bias.spice

.param vdd = 3.0

* supplies, 10 us ramp then 10 us slopes to 2.2 V and 3.6 V
VSUP  VSRC  0     PWL(0 0  10u {vdd}  150u {vdd}  160u 2.2  200u 2.2  210u 3.6)
RSUP  VSRC  VDDA  100
VSS   VSS   0     0

* the cell's own VDDA current, sensed apart from the loads
VSENSE VDDA CELLA 0

* EN follows VDDA and falls at 250 us
VENC  ENC   0     PWL(0 1  250u 1  250.1u 0)
BEN   EN    0     V = v(VDDA)*v(ENC)

* device under test
XBIAS CELLA VSS EN PB PC  tayra_bias

* unit sources, one at 0.8 V and one at 0.3 V for compliance
XU1   A1    PB    VDDA  VDDA  sg13_hv_pmos w=2u l=30u ng=1 m=1
XU1C  O1    PC    A1    VDDA  sg13_hv_pmos w=2u l=2u  ng=1 m=1
VO1   O1    0     0.8
XU2   A2    PB    VDDA  VDDA  sg13_hv_pmos w=2u l=30u ng=1 m=1
XU2C  O2    PC    A2    VDDA  sg13_hv_pmos w=2u l=2u  ng=1 m=1
VO2   O2    0     0.3

* rest of the mirror gates and the comparator tail
XU3   A3    PB    VDDA  VDDA  sg13_hv_pmos w=2u l=30u ng=1 m=2
XU3C  O3    PC    A3    VDDA  sg13_hv_pmos w=2u l=2u  ng=1 m=2
VO3   O3    0     0.6
CPB   PB    VSS   100f
CPC   PC    VSS   100f

.control
  set num_threads=1
  save i(VO1) i(VO2) i(VSUP) i(VSENSE) v(xbias.sus) v(xbias.su) v(PB) v(PC) v(VDDA)

  foreach tc -20 27 85
    set temp = $tc
    tran 50n 300u
    rusage all

    meas tran ibias find i(VO1) at=149u
    let deviation = abs(i(VO1) - ibias)/ibias
    meas tran t_settle when deviation=0.05 cross=last from=0 to=149u
    let settle_us = t_settle*1e6
    meas tran i03 find i(VO2) at=149u
    meas tran i22 find i(VO1) at=199u
    meas tran i36 find i(VO1) at=249u
    meas tran vsus find v(xbias.sus) at=149u
    meas tran vsu find v(xbias.su) at=149u
    meas tran isup find i(VSUP) at=149u
    meas tran icell find i(VSENSE) at=149u
    meas tran icell_off find i(VSENSE) at=299u
    meas tran isup_off find i(VSUP) at=299u
    meas tran vpb_off find v(PB) at=299u
    meas tran vpc_off find v(PC) at=299u

    * The cell's own current is two core branches, the PC leg of two
    * branches and the start-up bleed, so the rest estimates the bleed.
    let ibias_na = ibias*1e9
    let compliance_pct = (i03 - ibias)/ibias*100
    let supply_pct_per_v = (i36 - i22)/ibias/1.4*100
    let istartup_na = vsus/50k*1e9
    let su_v = vsu
    let icell_na = icell*1e9
    let ibleed_na = (icell - 4*ibias)*1e9
    let isupply_na = -isup*1e9
    let ioff_na = -isup_off*1e9
    let icell_off_na = icell_off*1e9
    let pb_off_v = v(VDDA)[length(v(VDDA))-1] - vpb_off
    let pc_off_v = v(VDDA)[length(v(VDDA))-1] - vpc_off
    echo "temp_c = $tc"
    echo "ibias_na = $&ibias_na"
    echo "settle_us = $&settle_us"
    echo "compliance_pct = $&compliance_pct"
    echo "supply_pct_per_v = $&supply_pct_per_v"
    echo "istartup_na = $&istartup_na"
    echo "su_v = $&su_v"
    echo "icell_na = $&icell_na"
    echo "ibleed_na = $&ibleed_na"
    echo "isupply_na = $&isupply_na"
    echo "ipowerdown_na = $&ioff_na"
    echo "icell_powerdown_na = $&icell_off_na"
    echo "pb_below_vdda_off_v = $&pb_off_v"
    echo "pc_below_vdda_off_v = $&pc_off_v"
  end
.endc
.end
