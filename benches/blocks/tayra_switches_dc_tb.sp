tayra_switches on-resistance and off leakage
* ---------------------------------------------------------------------------
* tayra_switches_dc_tb.sp    switch on-resistance and charge-phase leakage
* ---------------------------------------------------------------------------

.include ../../kit/tt.spice
.include ../../xschem/tayra_switches.spice

.param vdd = 3.0
.temp 27
.option abstol=1e-15

* ---------------------------------------------------------------------------
* on-resistance, 10 mV across one closed switch
* ---------------------------------------------------------------------------
* S1 sits at 0 V, every other switch at 0.8 V (V_BE at -20 C)
.param vn = 0.8
.param vd = 10m

VDDA   VDDA  0  {vdd}
VSS    VSS   0  0

* S1, VC1 to VSS
XS1    VDDA VSS N1 A1 N1 N1 N1  VDDA VSS  VSS VSS VSS   VDDA VSS  N1  tayra_switches
VA1    A1    0  {vd}
VN1    N1    0  0

* S2, VC2 to VBE2
XS2    VDDA VSS N2 N2 A2 B2 N2  VSS VDDA  VSS VSS VSS   VSS VDDA  N2  tayra_switches
VA2    A2    0  {vn+vd}
VB2    B2    0  {vn}
VN2    N2    0  {vn}

* S3, IS to VC1
XS3    VDDA VSS A3 B3 N3 N3 N3  VSS VSS   VSS VDDA VSS  VSS VDDA  N3  tayra_switches
VA3    A3    0  {vn+vd}
VB3    B3    0  {vn}
VN3    N3    0  {vn}

* multiplexer, VC1 to VIN
XM1    VDDA VSS N4 A4 N4 N4 N4  VSS VSS   VSS VSS VSS   VSS VDDA  B4  tayra_switches
VA4    A4    0  {vn+vd}
VB4    B4    0  {vn}
VN4    N4    0  {vn}

* multiplexer, VC2 to VIN
XM2    VDDA VSS N5 N5 A5 N5 N5  VSS VSS   VSS VSS VSS   VDDA VSS  B5  tayra_switches
VA5    A5    0  {vn+vd}
VB5    B5    0  {vn}
VN5    N5    0  {vn}

* dump, IS to DUMP with every S3 target open
XD1    VDDA VSS A8 N8 N8 N8 B8  VSS VSS   VSS VSS VSS   VSS VDDA  N8  tayra_switches
VA8    A8    0  {vn+vd}
VB8    B8    0  {vn}
VN8    N8    0  {vn}

* ---------------------------------------------------------------------------
* leakage out of the ramp node during each charge phase
* ---------------------------------------------------------------------------
* phi2, ramp node (IS, VC1, VIN) at 0.6 V, V_BE2 and VC2 at 0.55 V, DUMP
* 40 mV below V_BE1
XP2    VDDA VSS R6 R6 B6 B6 D6  VSS VDDA  VSS VDDA VSS  VSS VDDA  R6  tayra_switches
VR6    R6    0  0.6
VB6    B6    0  0.55
VD6    D6    0  0.56

* start of phi2, ramp node at 50 mV, where the dump switch sees most drain bias
XP3    VDDA VSS R9 R9 B9 B9 D9  VSS VDDA  VSS VDDA VSS  VSS VDDA  R9  tayra_switches
VR9    R9    0  50m
VB9    B9    0  0.55
VD9    D9    0  0.56

* phi4, ramp node (IS, VC2, VIN) at 0.61 V, V_BE2 at 0.55 V, VC1 at 0 V
XP4    VDDA VSS R7 VSS R7 B7 D7  VDDA VSS  VDDA VSS VSS VDDA VSS  R7  tayra_switches
VR7    R7    0  0.61
VB7    B7    0  0.55
VD7    D7    0  0.56

.control
  set num_threads=1
  op
  let ron_s1_kohm        = 10m/(-i(VA1))/1k
  let ron_s2_kohm        = 10m/(-i(VA2))/1k
  let ron_s3_kohm        = 10m/(-i(VA3))/1k
  let ron_mux1_kohm      = 10m/(-i(VA4))/1k
  let ron_mux2_kohm      = 10m/(-i(VA5))/1k
  let ron_dump_kohm      = 10m/(-i(VA8))/1k
  let leak_phi2_pa       = -i(VR6)/1p
  let leak_phi2_start_pa = -i(VR9)/1p
  let leak_phi4_pa       = -i(VR7)/1p
  echo "ron_s1_kohm = $&ron_s1_kohm"
  echo "ron_s2_kohm = $&ron_s2_kohm"
  echo "ron_s3_kohm = $&ron_s3_kohm"
  echo "ron_mux1_kohm = $&ron_mux1_kohm"
  echo "ron_mux2_kohm = $&ron_mux2_kohm"
  echo "ron_dump_kohm = $&ron_dump_kohm"
  echo "leak_phi2_pa = $&leak_phi2_pa"
  echo "leak_phi2_start_pa = $&leak_phi2_start_pa"
  echo "leak_phi4_pa = $&leak_phi4_pa"
.endc

.end
