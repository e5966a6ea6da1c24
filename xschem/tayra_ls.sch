v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tayra_ls.sch    level shifter, 1.2 V logic to VDDA
------------------------------------------------------------} -420 -620 0 0 0.4 0.4 {}
C {iopin.sym} -380 -440 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -380 -410 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -380 -380 0 0 {name=p3 lab=VSS}
C {ipin.sym} -380 -350 0 0 {name=p4 lab=IN}
C {opin.sym} -380 -320 0 0 {name=p5 lab=OUT}
C {opin.sym} -380 -290 0 0 {name=p6 lab=OUTB}
T {pull-down from the 1.2 V side} -100 -455 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -360 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -390 0 1 {name=l1 lab=HIGHB}
C {lab_pin.sym} -80 -360 0 0 {name=l2 lab=IN}
C {lab_pin.sym} -40 -330 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -40 -360 0 1 {name=l4 lab=VSS}
T {wins against M3 at VDDL 1.08 V} -20 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -360 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -390 0 1 {name=l5 lab=HIGH}
C {lab_pin.sym} 300 -360 0 0 {name=l6 lab=VDDL}
C {lab_pin.sym} 340 -330 0 1 {name=l7 lab=IN}
C {lab_pin.sym} 340 -360 0 1 {name=l8 lab=VSS}
T {driven from its source, no inverter} 360 -315 0 0 0.2 0.2 {}
T {cross-coupled load and keeper} -100 -195 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -100 0 0 {name=M3 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -130 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} -80 -100 0 0 {name=l10 lab=HIGH}
C {lab_pin.sym} -40 -70 0 1 {name=l11 lab=HIGHB}
C {lab_pin.sym} -40 -100 0 1 {name=l12 lab=VDDA}
T {weak, lost to M1 at slow corner} -20 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -100 0 0 {name=M4 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 300 -100 0 0 {name=l14 lab=HIGHB}
C {lab_pin.sym} 340 -70 0 1 {name=l15 lab=HIGH}
C {lab_pin.sym} 340 -100 0 1 {name=l16 lab=VDDA}
T {weak, lost to M2 at slow corner} 360 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l17 lab=HIGH}
C {lab_pin.sym} 680 -100 0 0 {name=l18 lab=HIGHB}
C {lab_pin.sym} 720 -70 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 720 -100 0 1 {name=l20 lab=VSS}
T {holds HIGH low without VDDL} 740 -55 0 0 0.2 0.2 {}
T {power-up bias} -100 65 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 160 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 130 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} -80 160 0 0 {name=l22 lab=HIGHB}
C {lab_pin.sym} -40 190 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} -40 160 0 1 {name=l24 lab=VDDA}
T {gate cap lifts HIGHB with VDDA} -20 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 160 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 130 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 300 160 0 0 {name=l26 lab=HIGH}
C {lab_pin.sym} 340 190 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 340 160 0 1 {name=l28 lab=VSS}
T {gate cap holds HIGH at VSS} 360 205 0 0 0.2 0.2 {}
T {output drivers} -100 325 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 420 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 390 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} -80 420 0 0 {name=l30 lab=HIGHB}
C {lab_pin.sym} -40 450 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} -40 420 0 1 {name=l32 lab=VDDA}
T {100 fF in a few ns} -20 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 420 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 390 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 300 420 0 0 {name=l34 lab=HIGHB}
C {lab_pin.sym} 340 450 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 340 420 0 1 {name=l36 lab=VSS}
T {100 fF in a few ns} 360 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 420 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 390 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 680 420 0 0 {name=l38 lab=HIGH}
C {lab_pin.sym} 720 450 0 1 {name=l39 lab=OUTB}
C {lab_pin.sym} 720 420 0 1 {name=l40 lab=VDDA}
T {100 fF in a few ns} 740 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 420 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 390 0 1 {name=l41 lab=OUTB}
C {lab_pin.sym} 1060 420 0 0 {name=l42 lab=HIGH}
C {lab_pin.sym} 1100 450 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1100 420 0 1 {name=l44 lab=VSS}
T {100 fF in a few ns} 1120 465 0 0 0.2 0.2 {}
