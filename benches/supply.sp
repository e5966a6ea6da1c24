tayra-duty supply sensitivity, one pair at 2.2, 3.0 and 3.6 V
* ---------------------------------------------------------------------------
* supply.sp    one pair at three supplies, fixed phase sequence
* ---------------------------------------------------------------------------

.include $ROOT/spice/tayra_analog.spice
.include $ROOT/benches/common/phase_drive.spice
.include $ROOT/benches/common/sensor_sweep.spice

.param supply=2.2

VBAT     BAT      0        {supply}
RBAT     BAT      VDDA     10
CBAT     VDDA     0        100p
VLOGIC   LOGIC    0        {vddl}
RLOGIC   LOGIC    VDDL     10
CLOGIC   VDDL     0        100p
XSWEEP   VDDA VDDL 0 CMP_BUF tayra_sweep_pair

* second-order integration stalls at the comparator trip
.option maxord=1

.control
  set num_threads=1
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  save v(xsweep.xsensor.s1_h) v(xsweep.xsensor.s2_h) v(cmp_buf)

  tran 100n 534u 0 1u
  let s1  = v(xsweep.xsensor.s1_h)
  let s2  = v(xsweep.xsensor.s2_h)
  let cmp = v(cmp_buf)
  wrdata supply_2v2.txt s1 s2 cmp

  alterparam supply=3.0
  reset
  tran 100n 534u 0 1u
  let s1  = v(xsweep.xsensor.s1_h)
  let s2  = v(xsweep.xsensor.s2_h)
  let cmp = v(cmp_buf)
  wrdata supply_3v0.txt s1 s2 cmp

  alterparam supply=3.6
  reset
  tran 100n 534u 0 1u
  let s1  = v(xsweep.xsensor.s1_h)
  let s2  = v(xsweep.xsensor.s2_h)
  let cmp = v(cmp_buf)
  wrdata supply_3v6.txt s1 s2 cmp
.endc
.end
