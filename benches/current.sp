tayra-duty supply current, whole sensor with its logic over one pair
* ---------------------------------------------------------------------------
* current.sp    VDDA current over the pair after the hold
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

* The measured pair ends near 1 ms at 2.2 V and -20 degC.
.param tstop = {vdd < 2.6 ? 1.1m : 0.75m}
.csparam tstop = {tstop}

.control
  set num_threads=1
  save v(xsensor.s1_h) v(xsensor.s2_h) v(cmp) v(valid) v(word) i(vbat)
  tran 100n $&tstop 0 100n uic
  rusage all

  * the measured pair runs from the third C1 phase to the fifth, after the
  * pair that the logic discards
  meas tran pair_start when v(xsensor.s1_h)=1.0 fall=3
  meas tran pair_end   when v(xsensor.s1_h)=1.0 fall=5
  meas tran current    avg i(vbat) from=pair_start to=pair_end
  let iavg_ua = -current * 1e6
  let pair_us = (pair_end - pair_start) * 1e6
  echo "pair_us = $&pair_us"
  echo "iavg_ua = $&iavg_ua"

  * the pair's word against its edges
  let s1    = v(xsensor.s1_h)
  let s2    = v(xsensor.s2_h)
  let cmp   = v(cmp)
  let valid = v(valid)
  let word  = v(word)
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  wrdata current.txt s1 s2 cmp valid word
.endc
.end
