tayra_comparator kicks on PB and PC, delay and current on the real bias, typical corner
* ---------------------------------------------------------------------------
* tayra_comparator_kick_tb.sp    bias-line kicks and delay, typical corner
* ---------------------------------------------------------------------------

.include ../../kit/tt.spice
.include ../../xschem/tayra_bias.spice
.include ../../xschem/tayra_comparator.spice
.include ../../xschem/tayra_ls.spice

* The header's reltol=1e-4 and maxord=1 are not needed by this circuit.
.option reltol=1e-3 maxord=2

.param vdda=3.0 vddl=1.2 vbe=0.6045

* ---------------------------------------------------------------------------
* Supplies, as in the sensor benches
* ---------------------------------------------------------------------------

VBAT     BAT      0        {vdda}
RBAT     BAT      VDDA     10
CBAT     VDDA     0        100p
VLOGIC   LOGIC    0        {vddl}
RLOGIC   LOGIC    VDDL     10
CLOGIC   VDDL     0        100p
VSS      VSS      0        0

* ---------------------------------------------------------------------------
* Bias with the other gates on PB and PC
* ---------------------------------------------------------------------------

XBIAS    VDDA VSS VDDA PB PC  tayra_bias

* the array's mirror legs: Q1 and steered outputs, keep-alive
XLEG1    LEG1     PB       VDDA     VDDA  sg13_hv_pmos w=2u l=30u ng=1 m=2
XLEG1C   DRAIN    PC       LEG1     VDDA  sg13_hv_pmos w=2u l=2u  ng=1 m=2
XLEG2    LEG2     PB       VDDA     VDDA  sg13_hv_pmos w=1u l=60u ng=1 m=1
XLEG2C   DRAIN    PC       LEG2     VDDA  sg13_hv_pmos w=1u l=2u  ng=1 m=1
VDRAIN   DRAIN    0        0.6
CWPB     PB       VSS      60f
CWPC     PC       VSS      60f

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------

* V_BE1 node: a diode at 100 nA behind its select switch
VBE1     BASE     VSS      {vbe}
RBE1     BASE     INN      260k
CINN     INN      VSS      0.2p

* C2 ramp at 1 mV/us with CHOP low, C1 ramp at 10 mV/us with CHOP high, then
* both again in the other chopper state. INP steps back as S1 or S2 closes.
VRAMP    RAMP     VSS      PWL(
+   0     {vbe-0.025}    5u   {vbe-0.025}   40u   {vbe+0.010}
+  42u    {vbe-0.300}   50u   {vbe-0.300}   90u   {vbe+0.100}
+  92u    {vbe-0.025}   95u   {vbe-0.025}  130u   {vbe+0.010}
+ 132u    {vbe-0.300}  140u   {vbe-0.300}  180u   {vbe+0.100}
+ 182u    {vbe-0.025} )
RMUX     RAMP     INP      10k
CINP     INP      VSS      0.2p

* CHOP from its level-shifter channel. The channel input is driven through
* 2 kOhm, not from a kit buffer: the buffer's internal node stalled the step
* at some input edges.
VCHD     CHD      VSS      PWL(0 0  45u 0  45.005u {vddl}  135u {vddl}  135.005u 0)
RCHD     CHD      CHL      2k
CCHL     CHL      VSS      5f
XLSCHOP  VDDA VDDL VSS CHL CHOP CHOPB  tayra_ls
CWCHOP   CHOP     VSS      10f
CWCHOPB  CHOPB    VSS      10f

* ---------------------------------------------------------------------------
* Device under test, with its own supply sensed
* ---------------------------------------------------------------------------

VSENSE   VDDA     CMPA     0
XDUT     CMPA VDDL VSS PB PC INP INN CHOP CHOPB OUT  tayra_comparator
CWOUT    OUT      VSS      10f

.control
  set num_threads=1
  set failed = 0

  * cases: temperature, VDDA, V_BE and the label of their figures
  set temps  = ( 27     -20      -20      85      85     )
  set supps  = ( 3.0    2.2      3.6      2.2     3.6    )
  set vbes   = ( 0.6045 0.6755   0.6755   0.5134  0.5134 )
  set labels = ( p27c_3v0 m20c_2v2 m20c_3v6 p85c_2v2 p85c_3v6 )

  let index = 0
  foreach tc $temps
    let index = index + 1
    set supply = $supps[$&index]
    set level = $vbes[$&index]
    set case = $labels[$&index]
    alterparam vdda = $supply
    alterparam vbe = $level
    reset
    set temp = $tc
    save v(INP) v(INN) v(OUT) v(PB) v(PC) v(VDDA) v(VDDL) i(VSENSE)
    tran 5n 190u 0 5n
    rusage all
    if time[length(time)-1] lt 189u
      echo "error: case $case stopped early"
      set failed = 1
    end

    * delay from the input crossing to OUT at half VDDL; a missed edge
    * leaves a zero and fails the run
    let diff = v(INP) - v(INN)
    let half = 0.5 * mean(v(VDDL))
    let x1 = 0
    let x2 = 0
    let x3 = 0
    let x4 = 0
    let e1 = 0
    let e2 = 0
    let e3 = 0
    let e4 = 0
    let f1 = 0
    let f2 = 0
    let f3 = 0
    let f4 = 0
    meas tran x1 when diff=0 rise=1
    meas tran x2 when diff=0 rise=2
    meas tran x3 when diff=0 rise=3
    meas tran x4 when diff=0 rise=4
    meas tran e1 when v(OUT)=half rise=1
    meas tran e2 when v(OUT)=half rise=2
    meas tran e3 when v(OUT)=half rise=3
    meas tran e4 when v(OUT)=half rise=4
    meas tran f1 when v(OUT)=half fall=1
    meas tran f2 when v(OUT)=half fall=2
    meas tran f3 when v(OUT)=half fall=3
    meas tran f4 when v(OUT)=half fall=4
    if x4 le 0 or e4 lt x4 or f4 le e4
      echo "error: case $case missed a crossing or an output edge"
      set failed = 1
    end
    let c2_chop0 = (e1 - x1)/1n
    let c1_chop1 = (e2 - x2)/1n
    let c2_chop1 = (e3 - x3)/1n
    let c1_chop0 = (e4 - x4)/1n
    echo "delay_c2_chop0_ns_$case = $&c2_chop0"
    echo "delay_c2_chop1_ns_$case = $&c2_chop1"
    echo "delay_c1_chop0_ns_$case = $&c1_chop0"
    echo "delay_c1_chop1_ns_$case = $&c1_chop1"
    set c2_{$&index} = "$&c2_chop0"

    * comparator supply current, output low and ramp running
    meas tran supply avg i(VSENSE) from=10u to=25u
    let supply_ua = supply/1u
    echo "supply_current_ua_$case = $&supply_ua"

    * largest move of VDDA-PB and VDDA-PC within 4.5 us of a trip or a
    * release, and of a chopper edge
    let vsg_pb = v(VDDA) - v(PB)
    let vsg_pc = v(VDDA) - v(PC)
    let move_pb = 0
    let move_pc = 0
    foreach event e1 e2 e3 e4 f1 f2 f3 f4 45u 135u
      let start = $event - 100n
      let stop = $event + 4.5u
      meas tran pb0 find vsg_pb at=$&start
      meas tran pc0 find vsg_pc at=$&start
      meas tran pbhi max vsg_pb from=$&start to=$&stop
      meas tran pblo min vsg_pb from=$&start to=$&stop
      meas tran pchi max vsg_pc from=$&start to=$&stop
      meas tran pclo min vsg_pc from=$&start to=$&stop
      let up = (pbhi - pb0)/1m
      let down = (pb0 - pblo)/1m
      if up gt move_pb
        let move_pb = up
      end
      if down gt move_pb
        let move_pb = down
      end
      let up = (pchi - pc0)/1m
      let down = (pc0 - pclo)/1m
      if up gt move_pc
        let move_pc = up
      end
      if down gt move_pc
        let move_pc = down
      end
      if $event eq f4
        echo "pb_move_trip_mv_$case = $&move_pb"
        echo "pc_move_trip_mv_$case = $&move_pc"
        let move_pb = 0
        let move_pc = 0
      end
    end
    echo "pb_move_chop_mv_$case = $&move_pb"
    echo "pc_move_chop_mv_$case = $&move_pc"
    destroy all
  end

  * delay spread of the C2 ramp from 2.2 to 3.6 V
  let spread_cold = $c2_2 - $c2_3
  let spread_hot = $c2_4 - $c2_5
  echo "delay_c2_spread_ns_m20c = $&spread_cold"
  echo "delay_c2_spread_ns_p85c = $&spread_hot"

  if $failed ne 0
    quit 1
  end
.endc
.end
