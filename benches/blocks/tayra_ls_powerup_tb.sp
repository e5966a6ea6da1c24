tayra_ls state while VDDL is absent, then VDDL ramped with IN low
* ---------------------------------------------------------------------------
* tayra_ls_powerup_tb.sp    defined state without the logic rail
* ---------------------------------------------------------------------------

.include ../../kit/tt.spice
.include ../../xschem/tayra_ls.spice
.include sg13g2_stdcell.spice
.temp 27

.param vdda=3.0 vddl=1.2

* ---------------------------------------------------------------------------
* supplies, VDDA first and VDDL after it, ramps set per run below
* ---------------------------------------------------------------------------
VDDA   SUPPLY  0     PWL(0 0  10u {vdda})
RDDA   SUPPLY  VDDA  10
VDDL   LOGIC   0     PWL(0 0  100u 0  110u {vddl})
RDDL   LOGIC   VDDL  10
VSS    VSS     0     0

* levels for the ramps below, read back in the control block
VLEVELA  LEVELA  0  {vdda}
VLEVELL  LEVELL  0  {vddl}

* ---------------------------------------------------------------------------
* driver held low, as the logic in reset
* ---------------------------------------------------------------------------
VDATA  DATA  VSS  0
XDRV   IN  DATA  VDDL VSS  sg13g2_buf_1

* ---------------------------------------------------------------------------
* device under test, switch gates as load
* ---------------------------------------------------------------------------
XDUT   VDDA VDDL VSS IN OUT OUTB  tayra_ls
COUT   OUT   VSS  100f
COUTB  OUTB  VSS  100f

.control
  set num_threads=1
  save v(OUT) v(OUTB) v(VDDA) i(VDDA) v(LEVELA) v(LEVELL)
  op
  let analog = v(LEVELA)
  let logic = v(LEVELL)
  set analog = "$&analog"
  set logic = "$&logic"
  destroy all

  * VDDA ramps of 1 us, 10 us and 1 ms, VDDL 100 us after VDDA is up
  foreach ramp 1u 10u 1m
    let up = $ramp
    let logic_start = up + 100u
    let logic_end = logic_start + 10u
    let stop = logic_end + 100u
    alter VDDA pwl = [ 0 0 $&up $analog ]
    alter VDDL pwl = [ 0 0 $&logic_start 0 $&logic_end $logic ]
    tran 10n $&stop
    meas tran out_max max v(OUT)
    meas tran outb_min min v(OUTB) from=$&up to=$&stop
    let absent_from = logic_start - 20u
    meas tran absent_supply avg i(VDDA) from=$&absent_from to=$&logic_start
    let present_from = stop - 20u
    meas tran present_supply avg i(VDDA) from=$&present_from to=$&stop
    let absent_pa = -absent_supply/1p
    let present_pa = -present_supply/1p
    echo "out_max_v_ramp$ramp = $&out_max"
    echo "outb_min_v_ramp$ramp = $&outb_min"
    echo "vdda_current_vddl_absent_pa_ramp$ramp = $&absent_pa"
    echo "vdda_current_vddl_present_pa_ramp$ramp = $&present_pa"
    destroy all
  end
.endc
.end
