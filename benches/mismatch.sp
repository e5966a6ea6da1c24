tayra-duty mismatch, hold, discarded pair and one DEM cycle under one seed
* ---------------------------------------------------------------------------
* mismatch.sp    untrimmed reading over one DEM cycle
* ---------------------------------------------------------------------------

.include $ROOT/spice/tayra_analog.spice
.include $ROOT/benches/common/logic_drive.spice
.include $ROOT/benches/common/sensor_drive.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

VBAT     BAT      0        PWL(0 0 10u {vdd})
RBAT     BAT      VDDA     10
CBAT     VDDA     0        100p
VLOGIC   LOGIC    0        PWL(0 0 5u {vddl})
RLOGIC   LOGIC    VDDL     10
CLOGIC   VDDL     0        100p

.control
  set num_threads=1
  save v(xsensor.s1_h) v(xsensor.s2_h) v(cmp) v(valid_dem) v(word_dem)

  * hold, the discarded pair and nine pairs, and the DEM word
  tran 100n 3.2m 0 100n uic
  rusage all

  let s1        = v(xsensor.s1_h)
  let s2        = v(xsensor.s2_h)
  let cmp       = v(cmp)
  let valid_dem = v(valid_dem)
  let word_dem  = v(word_dem)
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  wrdata mismatch.txt s1 s2 cmp valid_dem word_dem
.endc
.end
