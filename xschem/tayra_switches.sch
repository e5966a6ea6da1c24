v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------
tayra_switches.sch    S1, S2, S3 steering and ramp multiplexer
---------------------------------------------------------------------} -420 -460 0 0 0.3 0.3 {}
T {ports} -420 -320 0 0 0.3 0.3 {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -255 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -230 0 0 {name=p3 lab=IS}
C {iopin.sym} -400 -205 0 0 {name=p4 lab=VC1}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VC2}
C {iopin.sym} -400 -155 0 0 {name=p6 lab=VBE2}
C {ipin.sym} -400 -130 0 0 {name=p7 lab=S1}
C {ipin.sym} -400 -105 0 0 {name=p8 lab=S2}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=ST[2:0]}
C {ipin.sym} -400 -55 0 0 {name=p10 lab=MUX}
C {ipin.sym} -400 -30 0 0 {name=p11 lab=MUXB}
C {iopin.sym} -400 -5 0 0 {name=p12 lab=VIN}
T {reset switches} -20 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=M1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VC1}
C {lab_pin.sym} -20 -60 0 1 {name=l2 lab=S1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VSS}
T {S1, minimum for least injection, 6 kohm} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=VC2}
C {lab_pin.sym} -20 60 0 1 {name=l6 lab=S2}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=VBE2}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=VSS}
T {S2, 4 kohm at 0.8 V for C2 reset in 16 us} 60 50 0 0 0.2 0.2 {}
T {S3 steering} 500 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -60 0 0 {name=M3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -90 0 1 {name=l9 lab=IS}
C {lab_pin.sym} 500 -60 0 1 {name=l10 lab=ST[0]}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=VBE2}
C {lab_pin.sym} 540 -60 0 1 {name=l12 lab=VSS}
T {S3 to V_BE2, minimum} 580 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 60 0 0 {name=M4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l13 lab=IS}
C {lab_pin.sym} 500 60 0 1 {name=l14 lab=ST[1]}
C {lab_pin.sym} 540 90 0 1 {name=l15 lab=VC1}
C {lab_pin.sym} 540 60 0 1 {name=l16 lab=VSS}
T {S3 to C1, minimum width adds least to C1} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 180 0 0 {name=M5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 150 0 1 {name=l17 lab=IS}
C {lab_pin.sym} 500 180 0 1 {name=l18 lab=ST[2]}
C {lab_pin.sym} 540 210 0 1 {name=l19 lab=VC2}
C {lab_pin.sym} 540 180 0 1 {name=l20 lab=VSS}
T {S3 to C2, minimum} 580 170 0 0 0.2 0.2 {}
T {ramp multiplexer} -20 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=M6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l21 lab=VC1}
C {lab_pin.sym} -20 320 0 1 {name=l22 lab=MUXB}
C {lab_pin.sym} 20 350 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 20 320 0 1 {name=l24 lab=VSS}
T {C1 path, drives one gate only} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=M7 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l25 lab=VC1}
C {lab_pin.sym} -20 440 0 1 {name=l26 lab=MUX}
C {lab_pin.sym} 20 470 0 1 {name=l27 lab=VIN}
C {lab_pin.sym} 20 440 0 1 {name=l28 lab=VDDA}
T {C1 path, covers nodes above 1 V} 60 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 320 0 0 {name=M8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l29 lab=VC2}
C {lab_pin.sym} 500 320 0 1 {name=l30 lab=MUX}
C {lab_pin.sym} 540 350 0 1 {name=l31 lab=VIN}
C {lab_pin.sym} 540 320 0 1 {name=l32 lab=VSS}
T {C2 path, drives one gate only} 580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 440 0 0 {name=M9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l33 lab=VC2}
C {lab_pin.sym} 500 440 0 1 {name=l34 lab=MUXB}
C {lab_pin.sym} 540 470 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 540 440 0 1 {name=l36 lab=VDDA}
T {C2 path, covers nodes above 1 V} 580 430 0 0 0.2 0.2 {}
