tayra-duty conversion, whole sensor with its logic, hold and two pairs
* ---------------------------------------------------------------------------
* conversion.sp    whole sensor and logic, hold and two pairs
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

* Runs end at a fixed time, long enough for the second pair's word at the
* slowest corner: ending them at the strobe with a stop condition once
* corrupted ngspice's heap.
.param tstop = {vdd < 2.6 ? 1.1m : 0.75m}
.csparam tstop = {tstop}

.control
  set num_threads=1
  save v(xsensor.s1_h) v(xsensor.s2_h) v(cmp) v(valid) v(word)
  save v(xsensor.is) v(xsensor.vbe1) v(xsensor.vbe2) v(xsensor.pb) v(xsensor.pc) v(vdda)
  save v(xsensor.st0_h) v(xsensor.st1_h) v(xsensor.st2_h) v(xsensor.ka_h)
  save v(xsensor.mux_h) v(xsensor.chop_h)
  save v(xsensor.vc1) v(xsensor.vc2)
  * drains of the unit sources MQ1, MI, MK, MD (the array's labels A1, A2,
  * A4, A5, in its extraction and its schematic) and MP1, MP2 of the bias
  save v(xsensor.xbjt.a1) v(xsensor.xbjt.a2) v(xsensor.xbjt.a4) v(xsensor.xbjt.a5)
  save v(xsensor.xbias.na1) v(xsensor.xbias.na2)

  * Steps of at most 100 ns carry Newton through the comparator trips
  tran 100n $&tstop 0 100n uic
  rusage all

  let s1    = v(xsensor.s1_h)
  let s2    = v(xsensor.s2_h)
  let cmp   = v(cmp)
  let valid = v(valid)
  let word  = v(word)
  let is    = v(xsensor.is)
  let vbe1  = v(xsensor.vbe1)
  let vbe2  = v(xsensor.vbe2)
  let pb    = v(xsensor.pb)
  let pc    = v(xsensor.pc)
  let st0   = v(xsensor.st0_h)
  let st1   = v(xsensor.st1_h)
  let st2   = v(xsensor.st2_h)
  let ka    = v(xsensor.ka_h)
  let mux   = v(xsensor.mux_h)
  let chop  = v(xsensor.chop_h)
  let vc1   = v(xsensor.vc1)
  let vc2   = v(xsensor.vc2)
  let supply = v(vdda)
  let sd_q1 = v(vdda) - v(xsensor.xbjt.a1)
  let sd_i  = v(vdda) - v(xsensor.xbjt.a2)
  let sd_k  = v(vdda) - v(xsensor.xbjt.a4)
  let sd_d  = v(vdda) - v(xsensor.xbjt.a5)
  let sd_p1 = v(vdda) - v(xsensor.xbias.na1)
  let sd_p2 = v(vdda) - v(xsensor.xbias.na2)
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  wrdata conversion.txt s1 s2 cmp valid word is vbe1 vbe2 pb pc supply st0 st1 st2 ka mux chop vc1 vc2 sd_q1 sd_i sd_k sd_d sd_p1 sd_p2
.endc
.end
