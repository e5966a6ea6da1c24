tayra_bjt alpha sweep, two-point trim residual per C2 unit count
* ---------------------------------------------------------------------------
* tayra_bjt_alpha_tb.sp    trim residual against the C2 unit count
* ---------------------------------------------------------------------------

.include ../../kit/tt.spice
.include ../../xschem/tayra_bias.spice
.include ../../xschem/tayra_bjt.spice

.param vdd = 3.0

* supplies
VSUP  VDDA  0     {vdd}
VSS   VSS   0     0

* bias, EN high
XBIAS VDDA VSS VDDA PB PC  tayra_bias

* A DC sweep can land on the zero-current state of the beta multiplier, so
* the running state is given as a starting guess.
.nodeset v(PB)={vdd-1.0} v(PC)={vdd-1.1} v(xbias.ng)=0.45 v(xbias.su)=0
.nodeset v(VBE1)=0.65 v(VBE2)=0.6

* array, unit 4 as Q1, keep-alive off as during the C2 ramp
XBJT  VDDA VSS PB PC VSS
+     VSS VSS VSS VSS VDDA VSS VSS VSS VSS
+     VDDA VDDA VDDA VDDA VSS VDDA VDDA VDDA VDDA
+     VBE1 VBE2 IS DUMP  tayra_bjt
VIS   IS    VBE2  0

.control
  set num_threads=1
  save v(VBE1) v(VBE2) i(VIS)
  dc temp -20 85 1

  let tc = vector(106) - 20
  let dvbe = v(VBE1) - v(VBE2)
  let is_min_na = vecmin(i(VIS))*1e9
  let is_max_na = vecmax(i(VIS))*1e9
  echo "is_min_na = $&is_min_na"
  echo "is_max_na = $&is_max_na"

  * candidate alpha = N2/8, C1 being eight 1.25 pF units
  let best_n2 = 0
  let best_residual = 1e9
  let n2 = 70
  while n2 <= 80
    let alpha = n2/8
    let duty = alpha*dvbe/(v(VBE1) + alpha*dvbe)
    let slope = 70/(duty[90] - duty[20])
    let residual = vecmax(abs((duty - duty[20])*slope - tc))
    echo "residual_c_n2_$&n2 = $&residual"
    if residual < best_residual
      let best_residual = residual
      let best_n2 = n2
    end
    let n2 = n2 + 1
  end

  echo "best_n2 = $&best_n2"
  echo "best_residual_c = $&best_residual"
.endc
.end
