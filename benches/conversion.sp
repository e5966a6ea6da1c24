tayra-duty conversion, whole sensor with its logic, hold and two pairs
* ---------------------------------------------------------------------------
* conversion.sp    whole sensor and logic, hold and two pairs
* ---------------------------------------------------------------------------

.include $ROOT/spice/tayra_analog.spice
.include $ROOT/benches/common/logic_drive.spice

* ---------------------------------------------------------------------------
* Supplies, clock, reset and enable
* ---------------------------------------------------------------------------

* Both rails ramp from zero, because the npn13G2 units have no operating
* point at zero current; the run starts from uic.

VBAT     BAT      0        PWL(0 0 10u {vdd})
RBAT     BAT      VDDA     10
CBAT     VDDA     0        100p
VLOGIC   LOGIC    0        PWL(0 0 5u {vddl})
RLOGIC   LOGIC    VDDL     10
CLOGIC   VDDL     0        100p

* The 8 MHz clock reaches only the logic, so it is made in the digital
* domain. An analog clock source forces every edge into the analog solver:
* 22,106 time points against 199 in 100 us of a test run.
* The clock is held off while the rails ramp: a d_cosim event in the first
* nanoseconds of the ramp aborted ngspice.
VCONTROL CONTROL  0        1
ACLOCK   CONTROL  CLOCK_FREE clock_8mhz
.model clock_8mhz d_osc(cntl_array=[0 1] freq_array=[8e6 8e6] duty_cycle=0.5
+        init_phase=0 rise_delay=1n fall_delay=1n)
VGATE    GATE_S   0        PWL(0 0 11u 0 11.002u 1)
AGATE    [GATE_S] [CLOCK_ON] gate_bridge
.model gate_bridge adc_bridge(in_low=0.3 in_high=0.7)
ACLOCKON [CLOCK_FREE CLOCK_ON] CLOCK clock_gate
.model clock_gate d_and(rise_delay=1n fall_delay=1n)
VRESET   RESET_S  0        PWL(0 0 12u 0 12.002u {vddl})
RRESET   RESET_S  RESET_N  1k
VENABLE  ENABLE_S 0        PWL(0 0 15u 0 15.002u {vddl})
RENABLE  ENABLE_S ENABLE   1k

* ---------------------------------------------------------------------------
* Logic and sensor
* ---------------------------------------------------------------------------

XLOGIC   VDDL 0 CLOCK RESET_N ENABLE CMP
+        EN S1 S2 ST2 ST1 ST0 KA MUX CHOP SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+        VALID WORD VALID_DEM WORD_DEM FAULT
+        tayra_logic_drive

XSENSOR  VDDA VDDL 0 EN S1 S2 ST2 ST1 ST0 KA MUX CHOP
+        SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 CMP
+        tayra_analog

* Runs end at a fixed time, long enough for the second pair's word at the
* slowest corner: ending them at the strobe with a stop condition once
* corrupted ngspice's heap.
.param tstop = {vdd < 2.6 ? 1.05m : 0.75m}
.csparam tstop = {tstop}

.control
  set num_threads=1
  save v(xsensor.s1_h) v(xsensor.s2_h) v(cmp) v(valid) v(word) v(xsensor.vbe2)
  tran 100n $&tstop 0 1u uic

  let s1    = v(xsensor.s1_h)
  let s2    = v(xsensor.s2_h)
  let cmp   = v(cmp)
  let valid = v(valid)
  let word  = v(word)
  let vbe2  = v(xsensor.vbe2)
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  wrdata conversion.txt s1 s2 cmp valid word vbe2

.endc
.end
