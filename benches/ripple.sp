tayra-duty supply ripple, clean pair and pair under 40 kHz square ripple
* ---------------------------------------------------------------------------
* ripple.sp    one pair clean and under square supply ripple
* ---------------------------------------------------------------------------

.include $ROOT/spice/tayra_analog.spice
.include $ROOT/benches/common/phase_drive.spice
.include $ROOT/benches/common/sensor_sweep.spice

.param ripple=0

* 50 mV amplitude, 40 kHz, 1 us edges
VBAT     BAT      0        PULSE({vdd-ripple} {vdd+ripple} 0 1u 1u 11.5u 25u)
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
  wrdata ripple_clean.txt s1 s2 cmp

  alterparam ripple=0.05
  reset
  tran 100n 534u 0 1u
  let s1  = v(xsweep.xsensor.s1_h)
  let s2  = v(xsweep.xsensor.s2_h)
  let cmp = v(cmp_buf)
  wrdata ripple_square.txt s1 s2 cmp
.endc
.end
