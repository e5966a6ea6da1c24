tayra_bias start-up with its real loads, VDDA ramp and EN edges
* ---------------------------------------------------------------------------
* startup.sp    bias start-up from a VDDA ramp and EN edges
* ---------------------------------------------------------------------------

VSS    VSS    0      0

* ---------------------------------------------------------------------------
* Case 1: 10 us VDDA ramp to vdd, EN high
* ---------------------------------------------------------------------------

VSUP1  SRC1   0      PWL(0 0  10u {vdd})
RSUP1  SRC1   VDDA1  100
XBIAS1 VDDA1 VSS VDDA1 PB1 PC1  tayra_bias
CPB1   PB1    VSS    100f
CPC1   PC1    VSS    100f
XBJT1  VDDA1 VSS PB1 PC1 VSS
+      VSS VSS VSS VSS VSS VSS VSS VSS VDDA1
+      VDDA1 VDDA1 VDDA1 VDDA1 VDDA1 VDDA1 VDDA1 VDDA1 VSS
+      VBE11 VBE21 IS1  tayra_bjt
RIS1   IS1    VBE21  200k
CBE11  VBE11  VSS    200f

* ---------------------------------------------------------------------------
* Case 2: VDDA up to 2.2 V first, EN rises at 50 us
* ---------------------------------------------------------------------------

VSUP2  SRC2   0      PWL(0 0  10u 2.2)
RSUP2  SRC2   VDDA2  100
VEN2   EN2    0      PWL(0 0  50u 0  50.05u 2.2)
XBIAS2 VDDA2 VSS EN2 PB2 PC2  tayra_bias
CPB2   PB2    VSS    100f
CPC2   PC2    VSS    100f
XBJT2  VDDA2 VSS PB2 PC2 VSS
+      VSS VSS VSS VSS VSS VSS VSS VSS VDDA2
+      VDDA2 VDDA2 VDDA2 VDDA2 VDDA2 VDDA2 VDDA2 VDDA2 VSS
+      VBE12 VBE22 IS2  tayra_bjt
RIS2   IS2    VBE22  200k
CBE12  VBE12  VSS    200f

* ---------------------------------------------------------------------------
* Case 3: VDDA up to 3.6 V first, EN rises at 50 us
* ---------------------------------------------------------------------------

VSUP3  SRC3   0      PWL(0 0  10u 3.6)
RSUP3  SRC3   VDDA3  100
VEN3   EN3    0      PWL(0 0  50u 0  50.05u 3.6)
XBIAS3 VDDA3 VSS EN3 PB3 PC3  tayra_bias
CPB3   PB3    VSS    100f
CPC3   PC3    VSS    100f
XBJT3  VDDA3 VSS PB3 PC3 VSS
+      VSS VSS VSS VSS VSS VSS VSS VSS VDDA3
+      VDDA3 VDDA3 VDDA3 VDDA3 VDDA3 VDDA3 VDDA3 VDDA3 VSS
+      VBE13 VBE23 IS3  tayra_bjt
RIS3   IS3    VBE23  200k
CBE13  VBE13  VSS    200f

.control
  set num_threads=1
  save v(IS1) v(VBE21) v(xbias1.sus)
  save v(IS2) v(VBE22) v(xbias2.sus)
  save v(IS3) v(VBE23) v(xbias3.sus)

  * every case starts from all nodes at zero, since the operating point of
  * unbiased npn13G2 units does not converge
  tran 100n 350u uic

  * band over corners and -20 to 85 C is 77 to 133 nA, so 60 to 170 nA is
  * accepted and a bias stuck at zero is not
  let band_low = 60n
  let band_high = 170n
  let startup_max = 1n

  * case 1
  let ibias_1 = (v(IS1) - v(VBE21))/200k
  let isu_1 = v(xbias1.sus)/50k
  meas tran ifinal_1 avg ibias_1 from=300u-10u to=300u
  meas tran isufinal_1 avg isu_1 from=300u-10u to=300u
  let ibias_na = ifinal_1*1e9
  let startup_na = isufinal_1*1e9
  echo "case1_ibias_na = $&ibias_na"
  echo "case1_startup_branch_na = $&startup_na"
  if (ifinal_1 > band_low) & (ifinal_1 < band_high) & (isufinal_1 < startup_max)
    let deviation_1 = abs(ibias_1 - ifinal_1)/ifinal_1
    meas tran tsettle_1 when deviation_1=0.05 cross=last from=0 to=300u
    let settle_us = (tsettle_1 - 0)*1e6
    echo "settle_us = $&settle_us"
  else
    * out of band or start-up still on, so a measure that cannot succeed voids the run
    meas tran rejected_1 find ibias_1 at=1
    let rejected = rejected_1
  end

  * case 2
  let ibias_2 = (v(IS2) - v(VBE22))/200k
  let isu_2 = v(xbias2.sus)/50k
  meas tran ifinal_2 avg ibias_2 from=350u-10u to=350u
  meas tran isufinal_2 avg isu_2 from=350u-10u to=350u
  let ibias_na = ifinal_2*1e9
  let startup_na = isufinal_2*1e9
  echo "case2_ibias_na = $&ibias_na"
  echo "case2_startup_branch_na = $&startup_na"
  if (ifinal_2 > band_low) & (ifinal_2 < band_high) & (isufinal_2 < startup_max)
    let deviation_2 = abs(ibias_2 - ifinal_2)/ifinal_2
    meas tran tsettle_2 when deviation_2=0.05 cross=last from=50u to=350u
    let settle_us = (tsettle_2 - 50u)*1e6
    echo "settle_us = $&settle_us"
  else
    * out of band or start-up still on, so a measure that cannot succeed voids the run
    meas tran rejected_2 find ibias_2 at=1
    let rejected = rejected_2
  end

  * case 3
  let ibias_3 = (v(IS3) - v(VBE23))/200k
  let isu_3 = v(xbias3.sus)/50k
  meas tran ifinal_3 avg ibias_3 from=350u-10u to=350u
  meas tran isufinal_3 avg isu_3 from=350u-10u to=350u
  let ibias_na = ifinal_3*1e9
  let startup_na = isufinal_3*1e9
  echo "case3_ibias_na = $&ibias_na"
  echo "case3_startup_branch_na = $&startup_na"
  if (ifinal_3 > band_low) & (ifinal_3 < band_high) & (isufinal_3 < startup_max)
    let deviation_3 = abs(ibias_3 - ifinal_3)/ifinal_3
    meas tran tsettle_3 when deviation_3=0.05 cross=last from=50u to=350u
    let settle_us = (tsettle_3 - 50u)*1e6
    echo "settle_us = $&settle_us"
  else
    * out of band or start-up still on, so a measure that cannot succeed voids the run
    meas tran rejected_3 find ibias_3 at=1
    let rejected = rejected_3
  end
.endc
.end
