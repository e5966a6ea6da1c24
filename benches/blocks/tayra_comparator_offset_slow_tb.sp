tayra_comparator offset at 2.1 and 2.2 V, slow corner, -20 C, fixed mismatch seeds
* ---------------------------------------------------------------------------
* tayra_comparator_offset_slow_tb.sp    offset against VDDA at the headroom corner
* ---------------------------------------------------------------------------

* slow corner with the mismatch variant of the hv library
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss_mismatch
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include ../../xschem/tayra_bias.spice
.include ../../xschem/tayra_comparator.spice
.temp -20

* V_BE is highest when cold
.param vbe=0.72

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

VBAT     BAT      0        2.2
RBAT     BAT      VDDA     10
VLOGIC   VDDL     0        1.08
VSS      VSS      0        0

* ---------------------------------------------------------------------------
* Bias with the other gates on PB and PC
* ---------------------------------------------------------------------------

XBIAS    VDDA VSS VDDA PB PC  tayra_bias
XLEG1    LEG1     PB       VDDA     VDDA  sg13_hv_pmos w=2u l=30u ng=1 m=2
XLEG1C   DRAIN    PC       LEG1     VDDA  sg13_hv_pmos w=2u l=2u  ng=1 m=2
XLEG2    LEG2     PB       VDDA     VDDA  sg13_hv_pmos w=1u l=60u ng=1 m=1
XLEG2C   DRAIN    PC       LEG2     VDDA  sg13_hv_pmos w=1u l=2u  ng=1 m=1
VDRAIN   DRAIN    0        0.6

* ---------------------------------------------------------------------------
* Inputs and device under test
* ---------------------------------------------------------------------------

VINN     INN      VSS      {vbe}
VDIFF    INP      INN      0
VCHOP    CHOP     VSS      0
VCHOPB   CHOPB    VSS      2.2
XDUT     VDDA VDDL VSS PB PC INP INN CHOP CHOPB OUT  tayra_comparator

* the bias keeps its running state through each sweep
.nodeset v(PB)=1.2 v(PC)=1.1

.control
  set num_threads=1
  set failed = 0
  save v(OUT)
  foreach seed 1 2 3 4 5
    setseed $seed
    mc_source
    let index = 0
    foreach supply 2.1 2.2
      let index = index + 1
      alter VBAT dc = $supply
      alter VCHOPB dc = $supply
      alter VCHOP dc = 0
      dc VDIFF -30m 30m 0.05m
      let trip0 = 1
      meas dc trip0 when v(OUT)=0.54 rise=1
      set first = "$&trip0"
      alter VCHOP dc = $supply
      alter VCHOPB dc = 0
      dc VDIFF -30m 30m 0.05m
      let trip1 = 1
      meas dc trip1 when v(OUT)=0.54 rise=1
      if $first ge 1 or trip1 ge 1
        echo "error: seed $seed at $supply V has no trip within 30 mV"
        set failed = 1
      end
      let offset0 = $first/1m
      let offset1 = trip1/1m
      set chop0_{$&index} = "$&offset0"
      set chop1_{$&index} = "$&offset1"
    end
    let change0 = $chop0_1 - $chop0_2
    let change1 = $chop1_1 - $chop1_2
    echo "offset_chop0_mv_seed{$seed}_2v2 = $chop0_2"
    echo "offset_chop1_mv_seed{$seed}_2v2 = $chop1_2"
    echo "offset_change_2v1_chop0_mv_seed$seed = $&change0"
    echo "offset_change_2v1_chop1_mv_seed$seed = $&change1"
  end
  if $failed ne 0
    quit 1
  end
.endc
.end
