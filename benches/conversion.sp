tayra-duty conversion, whole sensor with its logic, hold and two pairs
* ---------------------------------------------------------------------------
* conversion.sp    whole sensor and logic, hold and two pairs
* ---------------------------------------------------------------------------

.include $ROOT/spice/tayra_analog.spice
.include $ROOT/benches/common/logic_drive.spice

* ---------------------------------------------------------------------------
* Supplies, clock, reset and enable
* ---------------------------------------------------------------------------

VBAT     BAT      0        {vdd}
RBAT     BAT      VDDA     10
CBAT     VDDA     0        100p
VLOGIC   LOGIC    0        {vddl}
RLOGIC   LOGIC    VDDL     10
CLOGIC   VDDL     0        100p

VCLOCK   CLOCK_S  0        PULSE(0 {vddl} 0 1n 1n 61.5n 125n)
RCLOCK   CLOCK_S  CLOCK    50
CCLOCK   CLOCK    0        20f
VRESET   RESET_S  0        PWL(0 0 1u 0 1.002u {vddl})
RRESET   RESET_S  RESET_N  1k
VENABLE  ENABLE_S 0        PWL(0 0 2u 0 2.002u {vddl})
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

* strobe delayed past the word's settling, to end the run
RLATE    VALID    VALID_LATE 100k
CLATE    VALID_LATE 0      1p

.control
  set num_threads=1
  save v(xsensor.s1_h) v(xsensor.s2_h) v(cmp) v(valid) v(word) v(xsensor.vbe2) v(valid_late)
  stop when v(valid_late) > 0.6
  tran 20n 1.2m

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
