tayra_capbank C2/C1 ratio over twenty mismatch draws
* ---------------------------------------------------------------------------
* tayra_capbank_mismatch_tb.sp    C2/C1 ratio spread, fixed seeds
* ---------------------------------------------------------------------------

* the bank holds capacitors only, so the mismatch library stands alone
.lib cornerCAP.lib cap_typ_mismatch
.include ../../xschem/tayra_capbank.spice

.temp 27

* 1 V ramps on each top plate, bottom plates held
VC1    VC1   0  PWL(0 0  1u 1)
VC2    VC2   0  PWL(0 0  1u 1)
VBE2   VBE2  0  0
VSS    VSS   0  0
XCAP   VC1 VC2 VBE2 VSS  tayra_capbank

.control
  set num_threads=1
  let runs  = 20
  let ratio = vector(runs)
  let seed  = 1
  while seed <= runs
    setseed $&seed
    mc_source
    save i(VC1) i(VC2)
    tran 10n 1u
    meas tran q1 integ i(VC1) from=0 to=1u
    meas tran q2 integ i(VC2) from=0 to=1u
    let ratio[seed-1] = q2/q1
    destroy all
    let seed = seed + 1
  end
  let ratio_mean  = mean(ratio)
  let ratio_sigma_pct = sqrt(mean((ratio-ratio_mean)^2))/ratio_mean*100
  echo "ratio_mean = $&ratio_mean"
  echo "ratio_sigma_pct = $&ratio_sigma_pct"
.endc

.end
