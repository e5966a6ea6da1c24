tayra_comparator delay on the C1 and C2 ramps, both chopper states
* ---------------------------------------------------------------------------
* tayra_comparator_delay_tb.sp    comparator delay against supply and chop
* ---------------------------------------------------------------------------

.include ../../kit/tt.spice
.include ../../xschem/tayra_comparator.spice
.temp 27

.param vbe=0.60

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
VDDA  SUPPLY  0     3.0
RDDA  SUPPLY  VDDA  10
VDDL  LOGIC   0     1.2
RDDL  LOGIC   VDDL  10
VSS   VSS     0     0

* ---------------------------------------------------------------------------
* bias stand-in, bench only
* ---------------------------------------------------------------------------
IBIAS  PB  VSS  100n
XB1    PBC PB  VDDA VDDA sg13_hv_pmos w=2u   l=30u ng=1 m=1
XB2    PB  PC  PBC  VDDA sg13_hv_pmos w=2u   l=2u  ng=1 m=1
ICASC  PC  VSS  100n
XB3    PC  PC  VDDA VDDA sg13_hv_pmos w=0.5u l=10u ng=1 m=1

* ---------------------------------------------------------------------------
* inputs
* ---------------------------------------------------------------------------
* C2 ramp at 1 mV/us, then the C1 ramp at 10 mV/us, each with CHOP low and high.
* INP returns to its start between ramps, as when S1 or S2 closes.
VRAMP  RAMP  VSS  PWL(
+   0     {vbe-0.040}   10u  {vbe-0.040}   70u  {vbe+0.020}
+   72u   {vbe-0.040}   90u  {vbe-0.040}  150u  {vbe+0.020}
+  152u   {vbe-0.300}  170u  {vbe-0.300}  210u  {vbe+0.100}
+  212u   {vbe-0.300}  230u  {vbe-0.300}  270u  {vbe+0.100} )
RMUX   RAMP  INP  10k
CINP   INP   VSS  0.2p
VBE1   BASE  VSS  {vbe}
RBE1   BASE  INN  260k
CINN   INN   VSS  0.5p

* chopper from a level-shifter channel, 10 ns edges
VCHOP   CHOP   VSS  PWL(0 0  80u 0  80.01u 3.0  160u 3.0  160.01u 0  220u 0  220.01u 3.0)
VCHOPB  CHOPB  VSS  PWL(0 3.0 80u 3.0 80.01u 0  160u 0  160.01u 3.0  220u 3.0  220.01u 0)

* ---------------------------------------------------------------------------
* device under test, logic input and wire as load
* ---------------------------------------------------------------------------
XDUT   VDDA VDDL VSS PB PC INP INN CHOP CHOPB OUT  tayra_comparator
CLOAD  OUT  VSS  10f

.control
  set num_threads=1
  save v(INP) v(INN) v(OUT)
  set labels = ( v2v2 v3v6 )
  let index = 0
  foreach vdda 2.2 3.6
    let index = index + 1
    set label = $labels[$&index]
    alter VDDA dc = $vdda
    alter VCHOP pwl = [ 0 0  80u 0  80.01u $vdda  160u $vdda  160.01u 0  220u 0  220.01u $vdda ]
    alter VCHOPB pwl = [ 0 $vdda 80u $vdda 80.01u 0  160u 0  160.01u $vdda  220u $vdda  220.01u 0 ]
    tran 20n 272u
    rusage all
    let diff = v(INP) - v(INN)
    meas tran cross1 when diff=0 rise=1
    meas tran cross2 when diff=0 rise=2
    meas tran cross3 when diff=0 rise=3
    meas tran cross4 when diff=0 rise=4
    meas tran edge1 when v(OUT)=0.6 rise=1
    meas tran edge2 when v(OUT)=0.6 rise=2
    meas tran edge3 when v(OUT)=0.6 rise=3
    meas tran edge4 when v(OUT)=0.6 rise=4
    let c2_chop0 = (edge1 - cross1)/1n
    let c2_chop1 = (edge2 - cross2)/1n
    let c1_chop0 = (edge3 - cross3)/1n
    let c1_chop1 = (edge4 - cross4)/1n
    echo "delay_c2_chop0_ns_$label = $&c2_chop0"
    echo "delay_c2_chop1_ns_$label = $&c2_chop1"
    echo "delay_c1_chop0_ns_$label = $&c1_chop0"
    echo "delay_c1_chop1_ns_$label = $&c1_chop1"

    * one clean edge a crossing, seven in all (the last ramp ends high)
    let high = v(OUT) gt 0.6
    let points = length(high)
    let later = high[1,points-1]
    let earlier = high[0,points-2]
    let edges = mean(abs(later - earlier)) * (points - 1)
    echo "output_edges_$label = $&edges"
    destroy all
  end
.endc
.end
