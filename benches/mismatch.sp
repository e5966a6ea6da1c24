tayra-duty mismatch, hold and one DEM cycle under one seed
* ---------------------------------------------------------------------------
* mismatch.sp    untrimmed reading over one DEM cycle
* ---------------------------------------------------------------------------

.include $ROOT/spice/tayra_analog.spice
.include $ROOT/benches/common/phase_drive.spice
.include $ROOT/benches/common/sensor_sweep.spice

VBAT     BAT      0        {vdd}
RBAT     BAT      VDDA     10
CBAT     VDDA     0        100p
VLOGIC   LOGIC    0        {vddl}
RLOGIC   LOGIC    VDDL     10
CLOGIC   VDDL     0        100p
XSWEEP   VDDA VDDL 0 CMP_BUF tayra_sweep_dem

* second-order integration stalls at the comparator trip
.option maxord=1

.control
  set num_threads=1
  save v(xsweep.xsensor.s1_h) v(xsweep.xsensor.s2_h) v(cmp_buf)
  tran 100n 4228u 0 1u
  let s1  = v(xsweep.xsensor.s1_h)
  let s2  = v(xsweep.xsensor.s2_h)
  let cmp = v(cmp_buf)
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  wrdata mismatch.txt s1 s2 cmp
.endc
.end
