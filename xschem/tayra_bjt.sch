v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tayra_bjt.sch    npn13G2 array, DEM switches and mirror
------------------------------------------------------------} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=PC}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=KA}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=SEL[8:0]}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=SELB[8:0]}
C {opin.sym} -400 -190 0 0 {name=p8 lab=VBE1}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VBE2}
C {opin.sym} -400 -130 0 0 {name=p10 lab=IS}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=DUMP}
T {npn13G2 units, unit k at array site k} -80 -110 0 0 0 0.3 0.3 {}
T {selft=0: 70 nW heats a unit by 0.2 mK, and the thermal node stalls the solver cold} -80 -85 0 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q[8:0] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=U[8:0]}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=U[8:0]}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {separate instances, own area draw} 70 40 0 0 0.2 0.2 {}
T {DEM select switches} -80 150 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MF[8:0] l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=F1}
C {lab_pin.sym} -20 260 0 0 {name=l6 lab=SEL[8:0]}
C {lab_pin.sym} 20 290 0 1 {name=l7 lab=U[8:0]}
C {lab_pin.sym} 20 260 0 1 {name=l8 lab=VSS}
T {forces Q1 current into unit k} 70 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=MS[8:0] l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l9 lab=VBE1}
C {lab_pin.sym} 400 260 0 0 {name=l10 lab=SEL[8:0]}
C {lab_pin.sym} 440 290 0 1 {name=l11 lab=U[8:0]}
C {lab_pin.sym} 440 260 0 1 {name=l12 lab=VSS}
T {currentless sense of V_BE1} 490 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=MB[8:0] l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l13 lab=VBE2}
C {lab_pin.sym} 820 260 0 0 {name=l14 lab=SELB[8:0]}
C {lab_pin.sym} 860 290 0 1 {name=l15 lab=U[8:0]}
C {lab_pin.sym} 860 260 0 1 {name=l16 lab=VSS}
T {eight of them match MF's gate area: VDDA steps kick V_BE1 and V_BE2 alike} 910 300 0 0 0.2 0.2 {}
T {Q1 and steered outputs} -80 410 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MQ1 l=30u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} -20 520 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 20 550 0 1 {name=l19 lab=A1}
C {lab_pin.sym} 20 520 0 1 {name=l20 lab=VDDA}
T {unit source, W*L 60 um2} 70 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MQ1C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l21 lab=A1}
C {lab_pin.sym} 400 520 0 0 {name=l22 lab=PC}
C {lab_pin.sym} 440 550 0 1 {name=l23 lab=F1}
C {lab_pin.sym} 440 520 0 1 {name=l24 lab=VDDA}
T {unit cascode} 490 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=MI l=30u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 820 520 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 860 550 0 1 {name=l27 lab=A2}
C {lab_pin.sym} 860 520 0 1 {name=l28 lab=VDDA}
T {unit source, W*L 60 um2} 910 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=MIC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l29 lab=A2}
C {lab_pin.sym} 1240 520 0 0 {name=l30 lab=PC}
C {lab_pin.sym} 1280 550 0 1 {name=l31 lab=IS}
C {lab_pin.sym} 1280 520 0 1 {name=l32 lab=VDDA}
T {unit cascode} 1330 560 0 0 0.2 0.2 {}
T {keep-alive, always on, steered at its drain} -80 670 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MK l=30u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} -20 780 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 20 810 0 1 {name=l35 lab=A4}
C {lab_pin.sym} 20 780 0 1 {name=l36 lab=VDDA}
T {unit source, 100 nA: Q2 keeps the current of Phi3} 70 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 780 0 0 {name=MKC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l37 lab=A4}
C {lab_pin.sym} 400 780 0 0 {name=l38 lab=PC}
C {lab_pin.sym} 440 810 0 1 {name=l39 lab=KD}
C {lab_pin.sym} 440 780 0 1 {name=l40 lab=VDDA}
T {cascode} 490 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 780 0 0 {name=MKV l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l41 lab=KD}
C {lab_pin.sym} 820 780 0 0 {name=l42 lab=KA}
C {lab_pin.sym} 860 810 0 1 {name=l43 lab=VBE2}
C {lab_pin.sym} 860 780 0 1 {name=l44 lab=VSS}
T {to V_BE2 in Phi2, minimum for least injection} 910 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 780 0 0 {name=MKD l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l45 lab=KD}
C {lab_pin.sym} 1240 780 0 0 {name=l46 lab=KAB}
C {lab_pin.sym} 1280 810 0 1 {name=l47 lab=DUMP}
C {lab_pin.sym} 1280 780 0 1 {name=l48 lab=VSS}
T {to the dump otherwise} 1330 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 780 0 0 {name=MKP l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 1660 780 0 0 {name=l50 lab=KA}
C {lab_pin.sym} 1700 810 0 1 {name=l51 lab=KAB}
C {lab_pin.sym} 1700 780 0 1 {name=l52 lab=VDDA}
T {KA inverter} 1750 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 780 0 0 {name=MKN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l53 lab=KAB}
C {lab_pin.sym} 2080 780 0 0 {name=l54 lab=KA}
C {lab_pin.sym} 2120 810 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2120 780 0 1 {name=l56 lab=VSS}
T {KA inverter} 2170 820 0 0 0.2 0.2 {}
T {dump, held near V_BE for S3 and the keep-alive} -80 930 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MD l=30u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} -20 1040 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 20 1070 0 1 {name=l59 lab=A5}
C {lab_pin.sym} 20 1040 0 1 {name=l60 lab=VDDA}
T {standing 25 nA, as the keep-alive} 70 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1040 0 0 {name=MDC l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l61 lab=A5}
C {lab_pin.sym} 400 1040 0 0 {name=l62 lab=PC}
C {lab_pin.sym} 440 1070 0 1 {name=l63 lab=DUMP}
C {lab_pin.sym} 440 1040 0 1 {name=l64 lab=VDDA}
T {cascode} 490 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 1040 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 860 1010 0 1 {name=l65 lab=DUMP}
C {lab_pin.sym} 820 1040 0 0 {name=l66 lab=DUMP}
C {lab_pin.sym} 860 1070 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 860 1040 0 1 {name=l68 lab=VSS}
T {one unit: 25 to 150 nA sits within 50 mV of V_BE1} 910 1080 0 0 0.2 0.2 {}
T {V_BE1 reservoir} -80 1190 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CR
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l69 lab=VBE1}
C {lab_pin.sym} 0 1330 0 1 {name=l70 lab=VSS}
T {1 pF takes the comparator's kickback: 1.4 fC moves V_BE1 by 1.4 mV, not by 30} 30 1340 0 0 0.2 0.2 {}
