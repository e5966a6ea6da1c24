* ---------------------------------------------------------------------------
* sensor_sweep.spice    sensor under the fixed phase sequence
* ---------------------------------------------------------------------------

* The comparator output drives a kit 1.2 V buffer, its logic load. Benches
* name the instance XSWEEP, start at an operating point with the bias on and
* take the switch drives as v(xsweep.xsensor.s1_h) and v(xsweep.xsensor.s2_h).

* bias and array guesses, so the operating point finds the running state
.nodeset v(xsweep.xsensor.pb)={vdd-1.0} v(xsweep.xsensor.pc)={vdd-1.1}
+        v(xsweep.xsensor.xbias.ng)=0.45 v(xsweep.xsensor.xbias.su)=0
+        v(xsweep.xsensor.vbe1)=0.65 v(xsweep.xsensor.vbe2)=0.6

.subckt tayra_sweep_pair VDDA VDDL VSS CMP_BUF
XDRIVE   VSS EN S1 S2 ST2 ST1 ST0 KA MUX CHOP SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+        tayra_phase_pair
XSENSOR  VDDA VDDL VSS EN S1 S2 ST2 ST1 ST0 KA MUX CHOP
+        SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 CMP
+        tayra_analog
XBCMP    CMP_BUF CMP VDDL VSS sg13g2_buf_1
.ends tayra_sweep_pair

.subckt tayra_sweep_dem VDDA VDDL VSS CMP_BUF
XDRIVE   VSS EN S1 S2 ST2 ST1 ST0 KA MUX CHOP SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+        tayra_phase_dem
XSENSOR  VDDA VDDL VSS EN S1 S2 ST2 ST1 ST0 KA MUX CHOP
+        SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 CMP
+        tayra_analog
XBCMP    CMP_BUF CMP VDDL VSS sg13g2_buf_1
.ends tayra_sweep_dem
