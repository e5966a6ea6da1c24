* ---------------------------------------------------------------------------
* sensor_drive.spice    clock, reset, enable, logic and sensor
* ---------------------------------------------------------------------------

* The deck supplies VDDA and VDDL. Every bench runs the sensor under its
* logic from a rail ramp with uic: the npn13G2 units have no operating point
* at zero current, and a fallback to a transient operating point would
* leave the logic's latches in no defined state.

* ---------------------------------------------------------------------------
* Clock, reset and enable
* ---------------------------------------------------------------------------

* The 8 MHz clock reaches only the logic, so it is made in the digital
* domain; an analog clock source forces every edge into the analog solver.
* It is held off while the rails ramp, because a d_cosim event in the first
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
