tayra_ls delays, static current and loss of VDDL at the slow corner, kit buffer driver
* ---------------------------------------------------------------------------
* tayra_ls_slow_tb.sp    level shifter at the slow corner
* ---------------------------------------------------------------------------

.include ../../kit/ss.spice
.include ../../xschem/tayra_ls.spice
.include sg13g2_stdcell.spice

* The header's reltol=1e-4 and maxord=1 are not needed by this circuit.
.option reltol=1e-3 maxord=2

.param vdda=2.2 vddl=1.08

* ---------------------------------------------------------------------------
* Supplies; VDDL is removed at 200 us with IN high
* ---------------------------------------------------------------------------

VDDA   SUPPLY  0     {vdda}
RDDA   SUPPLY  VDDA  10
CDDA   VDDA    0     100p
VDDL   LOGIC   0     PWL(0 {vddl}  200u {vddl}  210u 0)
RDDL   LOGIC   VDDL  10
CDDL   VDDL    0     100p
VSS    VSS     0     0

* ---------------------------------------------------------------------------
* Driver, a kit buffer on VDDL: eight edges, then IN high from 85 us
* ---------------------------------------------------------------------------

VDATA  DATA  VSS  PWL(0 0  5u 0  5.005u {vddl}  15u {vddl}  15.005u 0  25u 0  25.005u {vddl}
+                     35u {vddl}  35.005u 0  45u 0  45.005u {vddl}  55u {vddl}  55.005u 0
+                     65u 0  65.005u {vddl}  75u {vddl}  75.005u 0  85u 0  85.005u {vddl})
XDRV   IN  DATA  VDDL VSS  sg13g2_buf_1

* ---------------------------------------------------------------------------
* Device under test, switch gates as load
* ---------------------------------------------------------------------------

XDUT   VDDA VDDL VSS IN OUT OUTB  tayra_ls
COUT   OUT   VSS  100f
COUTB  OUTB  VSS  100f

.control
  set num_threads=1
  set failed = 0

  * cases: temperature, VDDA, VDDL and the label of their figures
  set temps  = ( -20      -20      85       85       )
  set supps  = ( 2.1      3.6      2.2      3.6      )
  set logics = ( 1.08     1.08     1.08     1.08     )
  set labels = ( m20c_2v1 m20c_3v6 p85c_2v2 p85c_3v6 )

  let index = 0
  foreach tc $temps
    let index = index + 1
    set supply = $supps[$&index]
    set logic = $logics[$&index]
    set case = $labels[$&index]
    alterparam vdda = $supply
    alterparam vddl = $logic
    reset
    set temp = $tc
    save v(IN) v(OUT) v(OUTB) i(VDDA)
    tran 1n 300u 0 1u
    rusage all
    if time[length(time)-1] lt 299u
      echo "error: case $case stopped early"
      set failed = 1
    end

    * first rising and falling input edge
    let half_logic = $logic / 2
    let half = $supply / 2
    let in_rise = 0
    let in_fall = 0
    let out_rise = 0
    let out_fall = 0
    let outb_rise = 0
    let outb_fall = 0
    meas tran in_rise  when v(IN)=half_logic rise=1
    meas tran in_fall  when v(IN)=half_logic fall=1
    meas tran out_rise when v(OUT)=half rise=1
    meas tran out_fall when v(OUT)=half fall=1
    meas tran outb_fall when v(OUTB)=half fall=1
    meas tran outb_rise when v(OUTB)=half rise=1
    if out_rise le in_rise or out_fall le in_fall or outb_fall le in_rise or outb_rise le in_fall
      echo "error: case $case misses an output edge"
      set failed = 1
    end
    let delay_rise = (out_rise - in_rise)/1n
    let delay_fall = (out_fall - in_fall)/1n
    let overlap_rise = (outb_fall - out_rise)/1n
    let overlap_fall = (out_fall - outb_rise)/1n
    echo "delay_out_rise_ns_$case = $&delay_rise"
    echo "delay_out_fall_ns_$case = $&delay_fall"
    echo "overlap_in_rise_ns_$case = $&overlap_rise"
    echo "overlap_in_fall_ns_$case = $&overlap_fall"

    * time points within 1 us of an edge, less those of the microsecond before it
    let extra = 0
    foreach edge 5u 15u 25u 35u 45u 55u 65u 75u
      let after = (time ge $edge) and (time lt $edge + 1u)
      let before = (time ge $edge - 1u) and (time lt $edge)
      let extra = extra + (mean(after) - mean(before)) * length(time)
    end
    let per_edge = extra/8
    echo "timepoints_per_edge_$case = $&per_edge"

    * VDDA current with IN high, and the fall to OUT low once VDDL is gone
    meas tran high_supply avg i(VDDA) from=150u to=199u
    let release = 0
    meas tran release when v(OUT)=half fall=1 from=190u
    meas tran out_end find v(OUT) at=300u
    if release le 0 or out_end gt 0.1
      echo "error: case $case stays high without VDDL"
      set failed = 1
    end
    let high_pa = -high_supply/1p
    let release_us = (release - 200u)/1u
    echo "vdda_current_in_high_pa_$case = $&high_pa"
    echo "out_fall_after_vddl_starts_falling_us_$case = $&release_us"
    destroy all
  end

  if $failed ne 0
    quit 1
  end
.endc
.end
