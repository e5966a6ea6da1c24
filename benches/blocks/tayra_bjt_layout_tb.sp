tayra_bjt V_BE1 settling after each DEM step, all nine selections
* ---------------------------------------------------------------------------
* tayra_bjt_layout_tb.sp    V_BE1 settling after the DEM steps
* ---------------------------------------------------------------------------

* The netlist path is relative to this deck, so the deck runs in its own
* folder by hand, and under signoff, which puts the extracted block in place
* of the schematic.
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../../build/xschem/tayra_bjt.spice

.param vdd = 3.0

* Steps are held to 100 ns and gear integrates. With 1 us steps gear put a
* false 0.7 mV overshoot on V_BE1 after each step, and trapezoidal steps a
* ringing of 5 uV, both larger than the settling error to be measured.
.option method=gear

* ---------------------------------------------------------------------------
* DEM timing
* ---------------------------------------------------------------------------

* Unit 8 serves as Q1 from the supply ramp on, then each unit in turn from
* the first step. V_BE1 is read half a reset phase after each step, and
* again at the end of the slot, where it has settled.
.param rise    = 1n
.param fall    = 2n
.param lag     = 5n
.param first   = 40u
.param slot    = 20u
.param reading = 4u
.param stop    = {first + 9*slot}

.csparam first   = {first}
.csparam slot    = {slot}
.csparam reading = {reading}
.csparam stop    = {stop}

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------

VSUP   SUP   0     PWL(0 0  10u {vdd})
RSUP   SUP   VDDA  10
VSS    VSS   0     0

* ---------------------------------------------------------------------------
* bias lines from a copy of the reference branch
* ---------------------------------------------------------------------------

* references follow VDDA up so that PB and PC stay within the rails
IPB    PB    VSS   PWL(0 0  5u 0  10u 100n)
IPC    PC    VSS   PWL(0 0  5u 0  10u 25n)
XMPB   PB    PB    VDDA  VDDA  sg13_hv_pmos w=2u   l=30u ng=1 m=1
XMPC   PC    PC    VDDA  VDDA  sg13_hv_pmos w=0.5u l=60u ng=1 m=1

* ---------------------------------------------------------------------------
* selection, through the output resistance of a level shifter
* ---------------------------------------------------------------------------

* Rising edges start on the step, falling edges 5 ns later and slower, as
* tayra_ls gives them. Both polarities follow VDDA up during the ramp.
.param t0 = {first}
.param t1 = {first + slot}
.param t2 = {first + 2*slot}
.param t3 = {first + 3*slot}
.param t4 = {first + 4*slot}
.param t5 = {first + 5*slot}
.param t6 = {first + 6*slot}
.param t7 = {first + 7*slot}
.param t8 = {first + 8*slot}
.param t9 = {first + 9*slot}

VSEL0  DSEL0  0  PWL(0 0  {t0} 0  {t0+rise} {vdd}  {t1+lag} {vdd}  {t1+lag+fall} 0)
VSEL1  DSEL1  0  PWL(0 0  {t1} 0  {t1+rise} {vdd}  {t2+lag} {vdd}  {t2+lag+fall} 0)
VSEL2  DSEL2  0  PWL(0 0  {t2} 0  {t2+rise} {vdd}  {t3+lag} {vdd}  {t3+lag+fall} 0)
VSEL3  DSEL3  0  PWL(0 0  {t3} 0  {t3+rise} {vdd}  {t4+lag} {vdd}  {t4+lag+fall} 0)
VSEL4  DSEL4  0  PWL(0 0  {t4} 0  {t4+rise} {vdd}  {t5+lag} {vdd}  {t5+lag+fall} 0)
VSEL5  DSEL5  0  PWL(0 0  {t5} 0  {t5+rise} {vdd}  {t6+lag} {vdd}  {t6+lag+fall} 0)
VSEL6  DSEL6  0  PWL(0 0  {t6} 0  {t6+rise} {vdd}  {t7+lag} {vdd}  {t7+lag+fall} 0)
VSEL7  DSEL7  0  PWL(0 0  {t7} 0  {t7+rise} {vdd}  {t8+lag} {vdd}  {t8+lag+fall} 0)
VSEL8  DSEL8  0  PWL(0 0  10u {vdd}  {t0+lag} {vdd}  {t0+lag+fall} 0
+                    {t8} 0  {t8+rise} {vdd})

VSELB0 DSELB0 0  PWL(0 0  10u {vdd}  {t0+lag} {vdd}  {t0+lag+fall} 0
+                    {t1} 0  {t1+rise} {vdd})
VSELB1 DSELB1 0  PWL(0 0  10u {vdd}  {t1+lag} {vdd}  {t1+lag+fall} 0
+                    {t2} 0  {t2+rise} {vdd})
VSELB2 DSELB2 0  PWL(0 0  10u {vdd}  {t2+lag} {vdd}  {t2+lag+fall} 0
+                    {t3} 0  {t3+rise} {vdd})
VSELB3 DSELB3 0  PWL(0 0  10u {vdd}  {t3+lag} {vdd}  {t3+lag+fall} 0
+                    {t4} 0  {t4+rise} {vdd})
VSELB4 DSELB4 0  PWL(0 0  10u {vdd}  {t4+lag} {vdd}  {t4+lag+fall} 0
+                    {t5} 0  {t5+rise} {vdd})
VSELB5 DSELB5 0  PWL(0 0  10u {vdd}  {t5+lag} {vdd}  {t5+lag+fall} 0
+                    {t6} 0  {t6+rise} {vdd})
VSELB6 DSELB6 0  PWL(0 0  10u {vdd}  {t6+lag} {vdd}  {t6+lag+fall} 0
+                    {t7} 0  {t7+rise} {vdd})
VSELB7 DSELB7 0  PWL(0 0  10u {vdd}  {t7+lag} {vdd}  {t7+lag+fall} 0
+                    {t8} 0  {t8+rise} {vdd})
VSELB8 DSELB8 0  PWL(0 0  {t0} 0  {t0+rise} {vdd}  {t8+lag} {vdd}  {t8+lag+fall} 0)

RSEL0  DSEL0  SEL0   2k
RSEL1  DSEL1  SEL1   2k
RSEL2  DSEL2  SEL2   2k
RSEL3  DSEL3  SEL3   2k
RSEL4  DSEL4  SEL4   2k
RSEL5  DSEL5  SEL5   2k
RSEL6  DSEL6  SEL6   2k
RSEL7  DSEL7  SEL7   2k
RSEL8  DSEL8  SEL8   2k
RSELB0 DSELB0 SELB0  2k
RSELB1 DSELB1 SELB1  2k
RSELB2 DSELB2 SELB2  2k
RSELB3 DSELB3 SELB3  2k
RSELB4 DSELB4 SELB4  2k
RSELB5 DSELB5 SELB5  2k
RSELB6 DSELB6 SELB6  2k
RSELB7 DSELB7 SELB7  2k
RSELB8 DSELB8 SELB8  2k

* ---------------------------------------------------------------------------
* device under test, as in the reset phase
* ---------------------------------------------------------------------------

* S3 steers IS into V_BE2 and the keep-alive runs into the dump.
XBJT   VDDA VSS PB PC VSS
+      SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+      SELB8 SELB7 SELB6 SELB5 SELB4 SELB3 SELB2 SELB1 SELB0
+      VBE1 VBE2 IS DUMP  tayra_bjt
VIS    IS    VBE2  0

* wire loads as in tayra_analog, comparator gate on V_BE1
CWPB   PB    VSS   60f
CWPC   PC    VSS   60f
CWBE1  VBE1  VSS   40f
CCMP   VBE1  VSS   20f
CWBE2  VBE2  VSS   500f
CWIS   IS    VSS   15f
CWDUMP DUMP  VSS   20f

.control
  set num_threads=1
  save v(VBE1) v(VBE2)
  tran 20n $&stop 0 100n uic
  rusage all

  * -------------------------------------------------------------------------
  * V_BE1 after each step against its settled value
  * -------------------------------------------------------------------------
  let settle_uv = 0
  let dvbe_low = 1e9
  let dvbe_high = -1e9
  let dvbe_sum = 0
  let step = 0
  while step < 9
    let t_read = first + step*slot + reading
    let t_end = first + (step + 1)*slot - 10n
    let early = 1e9
    let late = 1e9
    let late_be2 = 1e9
    meas tran early find v(VBE1) at=$&t_read
    meas tran late find v(VBE1) at=$&t_end
    meas tran late_be2 find v(VBE2) at=$&t_end
    if early = 1e9 or late = 1e9 or late_be2 = 1e9
      echo "error: a measure of step $&step failed"
      quit 1
    end
    if late < 0.3 or late_be2 < 0.3
      echo "error: no V_BE levels at step $&step"
      quit 1
    end
    let error_uv = abs(early - late)/1u
    if error_uv > settle_uv
      let settle_uv = error_uv
    end
    let dvbe = late - late_be2
    let dvbe_sum = dvbe_sum + dvbe
    if dvbe < dvbe_low
      let dvbe_low = dvbe
    end
    if dvbe > dvbe_high
      let dvbe_high = dvbe
    end
    echo "step $&step: V_BE1 $&late V, off by $&error_uv uV at $&reading s"
    let step = step + 1
  end

  * -------------------------------------------------------------------------
  * figures
  * -------------------------------------------------------------------------
  let vbe1_v = late
  let dvbe_mv = dvbe_sum/9/1m
  let dvbe_spread_uv = (dvbe_high - dvbe_low)/1u
  echo "vbe1_settle_uv = $&settle_uv"
  echo "vbe1_v = $&vbe1_v"
  echo "dvbe_mv = $&dvbe_mv"
  echo "dvbe_spread_uv = $&dvbe_spread_uv"
.endc

.end
