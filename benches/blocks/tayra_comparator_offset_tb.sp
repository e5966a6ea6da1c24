tayra_comparator offset in each chopper state, fixed mismatch seeds
* ---------------------------------------------------------------------------
* tayra_comparator_offset_tb.sp    offset sign change with CHOP
* ---------------------------------------------------------------------------

* mismatch variant of the hv library in place of the plain kit header
.lib cornerMOShv.lib mos_tt_mismatch
.option reltol=1e-4 method=gear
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
VINN   INN    VSS  {vbe}
VDIFF  INP    INN  0
VCHOP  CHOP   VSS  0
VCHOPB CHOPB  VSS  3.0

* ---------------------------------------------------------------------------
* device under test
* ---------------------------------------------------------------------------
XDUT   VDDA VDDL VSS PB PC INP INN CHOP CHOPB OUT  tayra_comparator
CLOAD  OUT  VSS  10f

.control
  set num_threads=1
  save v(OUT)
  foreach seed 1 2 3 4 5
    setseed $seed
    mc_source
    alter VCHOP dc = 0
    alter VCHOPB dc = 3.0
    dc VDIFF -30m 30m 0.05m
    meas dc trip0 when v(OUT)=0.6 rise=1
    set first = "$&trip0"
    alter VCHOP dc = 3.0
    alter VCHOPB dc = 0
    dc VDIFF -30m 30m 0.05m
    meas dc trip1 when v(OUT)=0.6 rise=1
    let offset0 = $first/1m
    let offset1 = trip1/1m
    let residue = (offset0 + offset1)/2
    echo "offset_chop0_mv_seed$seed = $&offset0"
    echo "offset_chop1_mv_seed$seed = $&offset1"
    echo "offset_mean_mv_seed$seed = $&residue"
  end
.endc
.end
