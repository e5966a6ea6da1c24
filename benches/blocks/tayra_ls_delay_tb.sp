tayra_ls delays, skew, settled supply current and solver cost of an edge, kit buffer driver
* ---------------------------------------------------------------------------
* tayra_ls_delay_tb.sp    level shifter delays, static current, cost per edge
* ---------------------------------------------------------------------------

.include ../../kit/tt.spice
.include ../../xschem/tayra_ls.spice
.include sg13g2_stdcell.spice
.temp 27

.param vdda=3.0 vddl=1.2

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

VDDA   SUPPLY  0     {vdda}
RDDA   SUPPLY  VDDA  10
CDDA   VDDA    0     100p
VDDL   LOGIC   0     {vddl}
RDDL   LOGIC   VDDL  10
CDDL   VDDL    0     100p
VSS    VSS     0     0

* ---------------------------------------------------------------------------
* Driver, a kit buffer on VDDL with the 5 ns edges of the logic bridges
* ---------------------------------------------------------------------------

VDATA  DATA  VSS  PWL(0 0  5u 0  5.005u {vddl}  15u {vddl}  15.005u 0  25u 0  25.005u {vddl}
+                     35u {vddl}  35.005u 0  45u 0  45.005u {vddl}  55u {vddl}  55.005u 0
+                     65u 0  65.005u {vddl}  75u {vddl}  75.005u 0)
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

  * eight edges, first with the header's solver options, then with the
  * defaults; the figures without a suffix come from the second run
  set settings = ( header default )
  foreach run 1 2
    set setting = $settings[$run]
    if $run eq 2
      option reltol=1e-3
      option maxord=2
    end
    save v(IN) v(OUT) v(OUTB) i(VDDA) i(VDDL) v(VDDA) v(VDDL)
    tran 1n 85u 0 1u
    rusage all
    if time[length(time)-1] lt 84u
      echo "error: the $setting run stopped early"
      set failed = 1
    end

    * time points within 1 us of an edge, less those of the microsecond before it
    let extra = 0
    foreach edge 5u 15u 25u 35u 45u 55u 65u 75u
      let after = (time ge $edge) and (time lt $edge + 1u)
      let before = (time ge $edge - 1u) and (time lt $edge)
      let extra = extra + (mean(after) - mean(before)) * length(time)
    end
    let per_edge = extra/8
    echo "timepoints_per_edge_$setting = $&per_edge"
  end

  let half_logic = 0.5 * mean(v(VDDL))
  let half = 0.5 * mean(v(VDDA))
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
    echo "error: an output edge is missing"
    set failed = 1
  end
  let delay_out_rise = (out_rise - in_rise)/1n
  let delay_out_fall = (out_fall - in_fall)/1n
  let delay_outb_fall = (outb_fall - in_rise)/1n
  let delay_outb_rise = (outb_rise - in_fall)/1n
  let skew_rise = (outb_fall - out_rise)/1n
  let skew_fall = (out_fall - outb_rise)/1n
  echo "delay_out_rise_ns = $&delay_out_rise"
  echo "delay_out_fall_ns = $&delay_out_fall"
  echo "delay_outb_fall_ns = $&delay_outb_fall"
  echo "delay_outb_rise_ns = $&delay_outb_rise"

  * the rising output leads, so both outputs are briefly high together
  echo "overlap_in_rise_ns = $&skew_rise"
  echo "overlap_in_fall_ns = $&skew_fall"

  * settled current, from 5 us after an edge to the next
  meas tran high_supply avg i(VDDA) from=10u to=14.9u
  meas tran low_supply avg i(VDDA) from=20u to=24.9u
  meas tran high_logic avg i(VDDL) from=10u to=14.9u
  meas tran low_logic avg i(VDDL) from=20u to=24.9u
  let static_high_pa = -high_supply/1p
  let static_low_pa = -low_supply/1p
  let logic_high_pa = -high_logic/1p
  let logic_low_pa = -low_logic/1p
  echo "static_vdda_in_high_pa = $&static_high_pa"
  echo "static_vdda_in_low_pa = $&static_low_pa"
  echo "static_vddl_in_high_pa = $&logic_high_pa"
  echo "static_vddl_in_low_pa = $&logic_low_pa"

  if $failed ne 0
    quit 1
  end
.endc
.end
