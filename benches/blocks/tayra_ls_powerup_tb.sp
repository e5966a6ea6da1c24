tayra_ls state while VDDL is absent, VDDL ramped with IN low, and VDDL lost with IN high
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
VDATA  DATA  VSS  PWL(0 0  1 0)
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
    rusage all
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

  * VDDL removed while IN is high: the channel must fall to OUT low
  alter VDDA pwl = [ 0 0 10u $analog ]
  alter VDDL pwl = [ 0 0 20u 0 30u $logic 100u $logic 110u 0 ]
  alter VDATA pwl = [ 0 0 40u 0 40.005u $logic ]
  save v(OUT) v(OUTB) v(VDDA) i(VDDA)
  tran 10n 300u 0 1u
  rusage all
  let half = $analog / 2
  meas tran out_up find v(OUT) at=99u
  meas tran up_supply avg i(VDDA) from=60u to=99u
  let release = 0
  meas tran release when v(OUT)=half fall=1 from=100u
  meas tran out_end find v(OUT) at=300u
  meas tran outb_end find v(OUTB) at=300u
  meas tran lost_supply avg i(VDDA) from=200u to=300u
  if out_up lt half or release le 0
    echo "error: the channel was not high with VDDL up, or did not fall without it"
    quit 1
  end
  let up_pa = -up_supply/1p
  let release_us = (release - 100u)/1u
  let lost_pa = -lost_supply/1p
  echo "vdda_current_vddl_up_in_high_pa = $&up_pa"
  echo "out_fall_after_vddl_starts_falling_us = $&release_us"
  echo "out_after_vddl_lost_v = $&out_end"
  echo "outb_after_vddl_lost_v = $&outb_end"
  echo "vdda_current_vddl_lost_pa = $&lost_pa"
.endc
.end
