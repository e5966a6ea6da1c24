tayra_bias start-up in the analog core: VDDA ramp, EN edges and a supply step
* ---------------------------------------------------------------------------
* startup.sp    bias start-up with every load on PB and PC
* ---------------------------------------------------------------------------

.include $ROOT/spice/tayra_analog.spice

* Steps of at most 10 ns: longer ones, or the trapezoidal rule, stalled the
* solver while VDDA passed 0.4 to 0.7 V and at some EN edges.

* ---------------------------------------------------------------------------
* Case settings, set by alterparam before each run
* ---------------------------------------------------------------------------

.param vfirst  = {vdd}
.param vsecond = {vdd}
.param tstep   = 1
.param ten     = 0
.param tedge   = 5u

* Bands of the final bias current, told apart by the corner's logic rail
* (1.08, 1.2 or 1.32 V). Each spans the corner's current from -20 to 85 degC
* with about 15% to spare.
.param band_low  = {vddl < 1.14 ? 65n  : (vddl > 1.26 ? 82n  : 73n)}
.param band_high = {vddl < 1.14 ? 120n : (vddl > 1.26 ? 150n : 135n)}
.csparam band_low  = {band_low}
.csparam band_high = {band_high}
.csparam vdd = {vdd}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

* VDDL is up before VDDA ramps, so EN is high through the ramp of case 1.
VBAT     BAT      0        PWL(0 0 10u 0 20u {vfirst} {tstep} {vfirst} {tstep+1u} {vsecond})
RBAT     BAT      VDDA     10
CBAT     VDDA     0        100p
VLOGIC   LOGIC    0        PWL(0 0 5u {vddl})
RLOGIC   LOGIC    VDDL     10
CLOGIC   VDDL     0        100p

* ---------------------------------------------------------------------------
* Control inputs in the reset state
* ---------------------------------------------------------------------------

* SEL[0] high makes unit 0 Q1; S1, S2 and ST[0] are active low, so every
* other input low closes S1 and S2 and puts S3 on V_BE2.
VENABLE  ENABLE_S 0        PWL(0 0 {ten} 0 {ten+tedge} {vddl})
RENABLE  ENABLE_S EN       1k
VSELECT  SELECT_S 0        PWL(0 0 5u {vddl})
RSELECT  SELECT_S SEL0     1k
VLOW     LOW_S    0        0
RLOW     LOW_S    LOW      1k

XSENSOR  VDDA VDDL 0 EN LOW LOW LOW LOW LOW LOW LOW LOW
+        LOW LOW LOW LOW LOW LOW LOW LOW SEL0 CMP
+        tayra_analog

* ---------------------------------------------------------------------------
* Measurement aids
* ---------------------------------------------------------------------------

* Replicas of R1 and RS in tayra_bias, with the same geometry, give their
* resistance at this corner and temperature.
IREF     0        REF1     100n
XRCORE   REF1     REF2     0        rppd w=1e-6 l=121e-6 m=1 b=19
XRSENSE  REF2     0        0        rppd w=0.5e-6 l=48e-6 m=1 b=1

* thermal voltage, to turn V_BE1 into the current delivered to Q1
BUT      UT       0        V = 8.617333e-5*(temper + 273.15)

.control
  set num_threads=1
  save v(xsensor.xbias.nr) v(xsensor.xbias.sus) v(xsensor.vbe1) v(REF1) v(REF2) v(UT)

  * ramp to vdd with EN high, EN at 2.2 V, EN at 3.6 V, step 3.6 to 2.2 V
  let first  = vector(4)
  let second = vector(4)
  let step   = vector(4)
  let enable = vector(4)
  let edge   = vector(4)
  let start  = vector(4)
  compose first  values $&vdd 2.2 3.6 3.6
  compose second values $&vdd 2.2 3.6 2.2
  compose step   values 1 1 1 80u
  compose enable values 0 50u 50u 0
  compose edge   values 5u 2n 2n 5u
  compose start  values 10u 50u 50u 80u

  let worst = 0
  let failed = 0
  let index = 0
  while index < 4
    let case = index + 1
    let value = first[index]
    alterparam vfirst = $&value
    let value = second[index]
    alterparam vsecond = $&value
    let value = step[index]
    alterparam tstep = $&value
    let value = enable[index]
    alterparam ten = $&value
    let value = edge[index]
    alterparam tedge = $&value
    reset

    let t0 = start[index]
    let tstop = t0 + 120u
    let tfinal = tstop - 10u
    tran 100n $&tstop 0 10n uic
    rusage all

    * core current through R1, delivered current from V_BE1, start-up branch
    let rcore = (v(REF1) - v(REF2))/100n
    let rsense = v(REF2)/100n
    let icore = v(xsensor.xbias.nr)/rcore
    let isu = v(xsensor.xbias.sus)/rsense
    meas tran icore_final avg icore from=$&tfinal to=$&tstop
    meas tran isu_final avg isu from=$&tfinal to=$&tstop
    meas tran vbe_final avg v(xsensor.vbe1) from=$&tfinal to=$&tstop
    let ibias_na = icore_final*1e9
    let startup_na = isu_final*1e9
    echo "case{$&case}_ibias_na = $&ibias_na"
    echo "case{$&case}_startup_branch_na = $&startup_na"

    if (icore_final > band_low) & (icore_final < band_high) & (abs(isu_final) < 1n)
      let error_core = abs(icore/icore_final - 1)
      let error_q1 = abs(exp((v(xsensor.vbe1) - vbe_final)/v(UT)) - 1)
      * the larger of the two errors
      let error = 0.5*(error_core + error_q1 + abs(error_core - error_q1))
      meas tran error_max max error from=$&t0 to=$&tstop
      if error_max > 0.05
        meas tran t_settle when error=0.05 cross=last from=$&t0 to=$&tstop
        let settle = (t_settle - t0)*1e6
      else
        let settle = 0
      end
      echo "case{$&case}_settle_us = $&settle"
      if settle > worst
        let worst = settle
      end
    else
      * one failed case fails the row, so the later cases are left out
      let failed = 1
      echo "case {$&case}: final bias current out of band or start-up branch still on"
      break
    end
    let index = index + 1
  end

  if failed = 0
    let settle_us = worst
    echo "settle_us = $&settle_us"
  else
    * a measure that cannot succeed voids the run, so the row fails
    meas tran rejected find v(xsensor.xbias.nr) at=1
    let rejected_na = rejected*1e9
  end
.endc
.end
