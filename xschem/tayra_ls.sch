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
T {beats M3 3 to 1 at VDDL 1.08 V} -20 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -360 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -390 0 1 {name=l5 lab=HIGH}
C {lab_pin.sym} 300 -360 0 0 {name=l6 lab=VDDL}
C {lab_pin.sym} 340 -330 0 1 {name=l7 lab=IN}
C {lab_pin.sym} 340 -360 0 1 {name=l8 lab=VSS}
T {driven from its source, no inverter} 360 -315 0 0 0.2 0.2 {}
T {cross-coupled load and keeper} -100 -195 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -100 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -130 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} -80 -100 0 0 {name=l10 lab=HIGH}
C {lab_pin.sym} -40 -70 0 1 {name=l11 lab=HIGHB}
C {lab_pin.sym} -40 -100 0 1 {name=l12 lab=VDDA}
T {loses to M1 3 to 1 at slow corner} -20 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -100 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 300 -100 0 0 {name=l14 lab=HIGHB}
C {lab_pin.sym} 340 -70 0 1 {name=l15 lab=HIGH}
C {lab_pin.sym} 340 -100 0 1 {name=l16 lab=VDDA}
T {loses to M2 3 to 1 at slow corner} 360 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l17 lab=HIGH}
C {lab_pin.sym} 680 -100 0 0 {name=l18 lab=HIGHB}
C {lab_pin.sym} 720 -70 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 720 -100 0 1 {name=l20 lab=VSS}
T {holds HIGH low without VDDL} 740 -55 0 0 0.2 0.2 {}
T {power-up bias} -100 65 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 160 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 130 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} -80 160 0 0 {name=l22 lab=HIGHB}
C {lab_pin.sym} -40 190 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} -40 160 0 1 {name=l24 lab=VDDA}
T {gate cap lifts HIGHB with VDDA} -20 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 160 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 130 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 300 160 0 0 {name=l26 lab=HIGH}
C {lab_pin.sym} 340 190 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 340 160 0 1 {name=l28 lab=VSS}
T {gate cap holds HIGH at VSS} 360 205 0 0 0.2 0.2 {}
T {release when VDDL is lost} -100 325 0 0 0.35 0.35 {}
T {With VDDL gone M13 pulls HIGHB up and the channel falls to OUT low.} -100 355 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 420 0 0 {name=M12 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 390 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} -80 420 0 0 {name=l30 lab=RELEASE}
C {lab_pin.sym} -40 450 0 1 {name=l31 lab=RELEASE}
C {lab_pin.sym} -40 420 0 1 {name=l32 lab=VDDA}
T {diode, keeps M13 near its threshold} -20 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 420 0 0 {name=M13 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 390 0 1 {name=l33 lab=RELEASE}
C {lab_pin.sym} 300 420 0 0 {name=l34 lab=VDDL}
C {lab_pin.sym} 340 450 0 1 {name=l35 lab=HIGHB}
C {lab_pin.sym} 340 420 0 1 {name=l36 lab=VDDA}
T {1 nA at tt, 15 nA at fast, 85 degC} 360 465 0 0 0.2 0.2 {}
T {output drivers} -100 585 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 680 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 650 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} -80 680 0 0 {name=l38 lab=HIGHB}
C {lab_pin.sym} -40 710 0 1 {name=l39 lab=OUT}
C {lab_pin.sym} -40 680 0 1 {name=l40 lab=VDDA}
T {100 fF in a few ns} -20 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 680 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 650 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 300 680 0 0 {name=l42 lab=HIGHB}
C {lab_pin.sym} 340 710 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 340 680 0 1 {name=l44 lab=VSS}
T {100 fF in a few ns} 360 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 680 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 650 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 680 680 0 0 {name=l46 lab=HIGH}
C {lab_pin.sym} 720 710 0 1 {name=l47 lab=OUTB}
C {lab_pin.sym} 720 680 0 1 {name=l48 lab=VDDA}
T {100 fF in a few ns} 740 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 680 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 650 0 1 {name=l49 lab=OUTB}
C {lab_pin.sym} 1060 680 0 0 {name=l50 lab=HIGH}
C {lab_pin.sym} 1100 710 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1100 680 0 1 {name=l52 lab=VSS}
T {100 fF in a few ns} 1120 725 0 0 0.2 0.2 {}
