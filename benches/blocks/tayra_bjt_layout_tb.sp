tayra_bjt V_BE1 settling after each DEM step, and a supply step
* ---------------------------------------------------------------------------
* tayra_bjt_layout_tb.sp    V_BE1 settling after the DEM steps, and the
*                           kick of a supply step between V_BE1 and V_BE2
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
* again at the end of the slot, where it has settled. Then the supply takes
* one period of the ripple row's square: up 100 mV in 1 us, and down again
* half a period of 40 kHz later.
.param rise    = 1n
.param fall    = 2n
.param lag     = 5n
.param first   = 40u
.param slot    = 20u
.param reading = 4u
.param bump    = {first + 9*slot + 5u}
.param edge    = 1u
.param half    = 12.5u
.param stop    = {bump + 2*half}

.csparam first   = {first}
.csparam slot    = {slot}
.csparam reading = {reading}
.csparam bump    = {bump}
.csparam half    = {half}
.csparam stop    = {stop}

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------

VSUP   SUP   0     PWL(0 0  10u {vdd}  {bump} {vdd}  {bump+edge} {vdd+0.1}
+                         {bump+half} {vdd+0.1}  {bump+half+edge} {vdd})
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
* tayra_ls gives them. The logic levels below are scaled to VDDA, so a high
* select rides on the supply as a level shifter's output does, in the ramp
* and in the supply step.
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

VSEL0  LSEL0  0  PWL(0 0  {t0} 0  {t0+rise} {vdd}  {t1+lag} {vdd}  {t1+lag+fall} 0)
VSEL1  LSEL1  0  PWL(0 0  {t1} 0  {t1+rise} {vdd}  {t2+lag} {vdd}  {t2+lag+fall} 0)
VSEL2  LSEL2  0  PWL(0 0  {t2} 0  {t2+rise} {vdd}  {t3+lag} {vdd}  {t3+lag+fall} 0)
VSEL3  LSEL3  0  PWL(0 0  {t3} 0  {t3+rise} {vdd}  {t4+lag} {vdd}  {t4+lag+fall} 0)
VSEL4  LSEL4  0  PWL(0 0  {t4} 0  {t4+rise} {vdd}  {t5+lag} {vdd}  {t5+lag+fall} 0)
VSEL5  LSEL5  0  PWL(0 0  {t5} 0  {t5+rise} {vdd}  {t6+lag} {vdd}  {t6+lag+fall} 0)
VSEL6  LSEL6  0  PWL(0 0  {t6} 0  {t6+rise} {vdd}  {t7+lag} {vdd}  {t7+lag+fall} 0)
VSEL7  LSEL7  0  PWL(0 0  {t7} 0  {t7+rise} {vdd}  {t8+lag} {vdd}  {t8+lag+fall} 0)
VSEL8  LSEL8  0  PWL(0 0  10u {vdd}  {t0+lag} {vdd}  {t0+lag+fall} 0
+                    {t8} 0  {t8+rise} {vdd})

VSELB0 LSELB0 0  PWL(0 0  10u {vdd}  {t0+lag} {vdd}  {t0+lag+fall} 0
+                    {t1} 0  {t1+rise} {vdd})
VSELB1 LSELB1 0  PWL(0 0  10u {vdd}  {t1+lag} {vdd}  {t1+lag+fall} 0
+                    {t2} 0  {t2+rise} {vdd})
VSELB2 LSELB2 0  PWL(0 0  10u {vdd}  {t2+lag} {vdd}  {t2+lag+fall} 0
+                    {t3} 0  {t3+rise} {vdd})
VSELB3 LSELB3 0  PWL(0 0  10u {vdd}  {t3+lag} {vdd}  {t3+lag+fall} 0
+                    {t4} 0  {t4+rise} {vdd})
VSELB4 LSELB4 0  PWL(0 0  10u {vdd}  {t4+lag} {vdd}  {t4+lag+fall} 0
+                    {t5} 0  {t5+rise} {vdd})
VSELB5 LSELB5 0  PWL(0 0  10u {vdd}  {t5+lag} {vdd}  {t5+lag+fall} 0
+                    {t6} 0  {t6+rise} {vdd})
VSELB6 LSELB6 0  PWL(0 0  10u {vdd}  {t6+lag} {vdd}  {t6+lag+fall} 0
+                    {t7} 0  {t7+rise} {vdd})
VSELB7 LSELB7 0  PWL(0 0  10u {vdd}  {t7+lag} {vdd}  {t7+lag+fall} 0
+                    {t8} 0  {t8+rise} {vdd})
VSELB8 LSELB8 0  PWL(0 0  {t0} 0  {t0+rise} {vdd}  {t8+lag} {vdd}  {t8+lag+fall} 0)

BSEL0   DSEL0  0  V = v(LSEL0)*v(VDDA)/{vdd}
BSEL1   DSEL1  0  V = v(LSEL1)*v(VDDA)/{vdd}
BSEL2   DSEL2  0  V = v(LSEL2)*v(VDDA)/{vdd}
BSEL3   DSEL3  0  V = v(LSEL3)*v(VDDA)/{vdd}
BSEL4   DSEL4  0  V = v(LSEL4)*v(VDDA)/{vdd}
BSEL5   DSEL5  0  V = v(LSEL5)*v(VDDA)/{vdd}
BSEL6   DSEL6  0  V = v(LSEL6)*v(VDDA)/{vdd}
BSEL7   DSEL7  0  V = v(LSEL7)*v(VDDA)/{vdd}
BSEL8   DSEL8  0  V = v(LSEL8)*v(VDDA)/{vdd}
BSELB0  DSELB0 0  V = v(LSELB0)*v(VDDA)/{vdd}
BSELB1  DSELB1 0  V = v(LSELB1)*v(VDDA)/{vdd}
BSELB2  DSELB2 0  V = v(LSELB2)*v(VDDA)/{vdd}
BSELB3  DSELB3 0  V = v(LSELB3)*v(VDDA)/{vdd}
BSELB4  DSELB4 0  V = v(LSELB4)*v(VDDA)/{vdd}
BSELB5  DSELB5 0  V = v(LSELB5)*v(VDDA)/{vdd}
BSELB6  DSELB6 0  V = v(LSELB6)*v(VDDA)/{vdd}
BSELB7  DSELB7 0  V = v(LSELB7)*v(VDDA)/{vdd}
BSELB8  DSELB8 0  V = v(LSELB8)*v(VDDA)/{vdd}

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

* loads of the blocks around the array: the routes of tayra_analog, the
* comparator's gate on V_BE1, and on V_BE2 the bottom plates of C2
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
  * supply step: V_BE1 - V_BE2 against its level before each edge
  * -------------------------------------------------------------------------
  let dvbe_wave = v(VBE1) - v(VBE2)
  let kick_mv = 0
  let edge_at = bump
  let edges = 0
  while edges < 2
    let t_before = edge_at - 10n
    let t_after = edge_at + half - 10n
    let before = 1e9
    let high = 1e9
    let low = 1e9
    meas tran before find dvbe_wave at=$&t_before
    meas tran high max dvbe_wave from=$&edge_at to=$&t_after
    meas tran low min dvbe_wave from=$&edge_at to=$&t_after
    if before = 1e9 or high = 1e9 or low = 1e9
      echo "error: a measure of supply edge $&edges failed"
      quit 1
    end
    let move_mv = max(abs(high - before), abs(before - low))/1m
    if move_mv > kick_mv
      let kick_mv = move_mv
    end
    echo "supply edge $&edges: V_BE1 - V_BE2 moves $&move_mv mV"
    let edge_at = edge_at + half
    let edges = edges + 1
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
  echo "supply_kick_mv = $&kick_mv"
.endc

.end
