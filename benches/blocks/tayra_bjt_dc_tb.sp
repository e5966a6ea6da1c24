tayra_bjt with tayra_bias, V_BE1, dV_BE and switch drops
* ---------------------------------------------------------------------------
* tayra_bjt_dc_tb.sp    array operating point with the real bias
* ---------------------------------------------------------------------------

.include ../../kit/tt.spice
.include ../../xschem/tayra_bias.spice
.include ../../xschem/tayra_bjt.spice

.param vdd = 3.0

* supplies
VSUP  VSRC  0     PWL(0 0  10u {vdd})
RSUP  VSRC  VDDA  100
VSS   VSS   0     0

* VBIC at near-zero current stalls the gear step during the supply ramp, so the
* charge tolerance is tightened
.option maxord=1

* bias, EN high
XBIAS VDDA VSS VDDA PB PC  tayra_bias
CPB   PB    VSS   100f
CPC   PC    VSS   100f

* array, unit 4 selected, keep-alive off as in the C2 ramp
VSEL  SELH  0     PWL(0 0  10u {vdd})
XBJT  VDDA VSS PB PC VSS
+     VSS VSS VSS VSS SELH VSS VSS VSS VSS
+     SELH SELH SELH SELH VSS SELH SELH SELH SELH
+     VBE1 VBE2 IS DUMP  tayra_bjt
VIS   IS    VBE2  0
CBE1  VBE1  VSS   200f

* second array, keep-alive on, VBE2 and IS held, for the keep-alive current and compliance
XKA   VDDA VSS PB PC SELH
+     VSS VSS VSS VSS SELH VSS VSS VSS VSS
+     VSS VSS VSS VSS VSS VSS VSS VSS VSS
+     VBE1K VBE2K ISK DUMPK  tayra_bjt
VKA   VBE2K 0     0.6
VISK  ISK   0     0.8

.control
  set num_threads=1
  save v(VBE1) v(VBE2) i(VIS) i(VKA) i(VISK) v(xbjt.f1) v(xbjt.u[4]) v(xbjt.u[0]) v(PB) v(PC)
  + @n.xbjt.xmq1.nsg13_hv_pmos[vth] @n.xbjt.xmq1.nsg13_hv_pmos[vgs] @n.xbjt.xmq1.nsg13_hv_pmos[vdss]
  + @n.xbjt.xmq1.nsg13_hv_pmos[vds]

  foreach tc -20 27 85
    set temp = $tc
    tran 100n 150u 0 100n uic
    meas tran vbe1 find v(VBE1) at=149u
    meas tran vbe2 find v(VBE2) at=149u
    meas tran is find i(VIS) at=149u
    meas tran ika find i(VKA) at=149u
    meas tran isk find i(VISK) at=149u
    meas tran vforce find v(xbjt.f1) at=149u
    meas tran vunit find v(xbjt.u[4]) at=149u
    meas tran vunit0 find v(xbjt.u[0]) at=149u
    meas tran vth find @n.xbjt.xmq1.nsg13_hv_pmos[vth] at=149u
    meas tran vgs find @n.xbjt.xmq1.nsg13_hv_pmos[vgs] at=149u
    meas tran vdss find @n.xbjt.xmq1.nsg13_hv_pmos[vdss] at=149u
    meas tran vds find @n.xbjt.xmq1.nsg13_hv_pmos[vds] at=149u
    let dvbe_mv = (vbe1 - vbe2)*1e3
    let force_drop_uv = (vforce - vunit)*1e6
    let sense_drop_uv = (vbe1 - vunit)*1e6
    let q2_drop_uv = (vbe2 - vunit0)*1e6
    let is_na = is*1e9
    let ka_na = ika*1e9
    let isk_na = isk*1e9
    let vov = abs(vgs) - abs(vth)
    echo "temp_c = $tc"
    echo "vbe1_v = $&vbe1"
    echo "dvbe_mv = $&dvbe_mv"
    echo "is_na = $&is_na"
    echo "is_at_0v8_na = $&isk_na"
    echo "keepalive_na = $&ka_na"
    echo "force_drop_uv = $&force_drop_uv"
    echo "sense_drop_uv = $&sense_drop_uv"
    echo "q2_drop_uv = $&q2_drop_uv"
    echo "mirror_vov_v = $&vov"
  end
.endc
.end
