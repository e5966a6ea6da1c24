tayra_ls delays and settled supply current, kit buffer driver
* ---------------------------------------------------------------------------
* tayra_ls_delay_tb.sp    level shifter delays and static current
* ---------------------------------------------------------------------------

.include ../../kit/tt.spice
.include ../../xschem/tayra_ls.spice
.include sg13g2_stdcell.spice
.temp 27

.param vdda=3.0 vddl=1.2

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
VDDA   SUPPLY  0     {vdda}
RDDA   SUPPLY  VDDA  10
VDDL   LOGIC   0     {vddl}
RDDL   LOGIC   VDDL  10
VSS    VSS     0     0

* ---------------------------------------------------------------------------
* driver, a kit buffer on VDDL with 1 ns edges at its input
* ---------------------------------------------------------------------------
VDATA  DATA  VSS  PULSE(0 {vddl} 2u 1n 1n 4u 10u)
XDRV   IN  DATA  VDDL VSS  sg13g2_buf_1

* ---------------------------------------------------------------------------
* device under test, switch gates as load
* ---------------------------------------------------------------------------
XDUT   VDDA VDDL VSS IN OUT OUTB  tayra_ls
COUT   OUT   VSS  100f
COUTB  OUTB  VSS  100f

.control
  set num_threads=1
  save v(IN) v(OUT) v(OUTB) v(VDDA) v(VDDL) i(VDDA) i(VDDL)
  tran 0.2n 10u
  let half_logic = 0.5 * v(VDDL)
  let half = 0.5 * v(VDDA)
  meas tran in_rise  when v(IN)=half_logic rise=1
  meas tran in_fall  when v(IN)=half_logic fall=1
  meas tran out_rise when v(OUT)=half rise=1
  meas tran out_fall when v(OUT)=half fall=1
  meas tran outb_fall when v(OUTB)=half fall=1
  meas tran outb_rise when v(OUTB)=half rise=1
  let delay_out_rise = (out_rise - in_rise)/1n
  let delay_out_fall = (out_fall - in_fall)/1n
  let delay_outb_fall = (outb_fall - in_rise)/1n
  let delay_outb_rise = (outb_rise - in_fall)/1n
  echo "delay_out_rise_ns = $&delay_out_rise"
  echo "delay_out_fall_ns = $&delay_out_fall"
  echo "delay_outb_fall_ns = $&delay_outb_fall"
  echo "delay_outb_rise_ns = $&delay_outb_rise"

  * settled current, last microsecond of each state
  meas tran high_supply avg i(VDDA) from=5u to=6u
  meas tran low_supply avg i(VDDA) from=9u to=10u
  meas tran high_logic avg i(VDDL) from=5u to=6u
  meas tran low_logic avg i(VDDL) from=9u to=10u
  let static_high_pa = -high_supply/1p
  let static_low_pa = -low_supply/1p
  let logic_high_pa = -high_logic/1p
  let logic_low_pa = -low_logic/1p
  echo "static_vdda_in_high_pa = $&static_high_pa"
  echo "static_vdda_in_low_pa = $&static_low_pa"
  echo "static_vddl_in_high_pa = $&logic_high_pa"
  echo "static_vddl_in_low_pa = $&logic_low_pa"
.endc
.end
