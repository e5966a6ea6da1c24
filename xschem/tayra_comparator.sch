v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tayra_comparator.sch    two-stage chopped comparator, PMOS input
------------------------------------------------------------} -420 -620 0 0 0.4 0.4 {}
C {iopin.sym} -380 -440 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -380 -410 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -380 -380 0 0 {name=p3 lab=VSS}
C {ipin.sym} -380 -350 0 0 {name=p4 lab=PB}
C {ipin.sym} -380 -320 0 0 {name=p5 lab=PC}
C {ipin.sym} -380 -290 0 0 {name=p6 lab=INP}
C {ipin.sym} -380 -260 0 0 {name=p7 lab=INN}
C {ipin.sym} -380 -230 0 0 {name=p8 lab=CHOP}
C {ipin.sym} -380 -200 0 0 {name=p9 lab=CHOPB}
C {opin.sym} -380 -170 0 0 {name=p10 lab=OUT}
T {input chopper} -100 -455 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -360 0 0 {name=M1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -390 0 1 {name=l1 lab=INP}
C {lab_pin.sym} -80 -360 0 0 {name=l2 lab=CHOPB}
C {lab_pin.sym} -40 -330 0 1 {name=l3 lab=GATE1}
C {lab_pin.sym} -40 -360 0 1 {name=l4 lab=VSS}
T {kept small, injects into 10 pF} -20 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -360 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -390 0 1 {name=l5 lab=INN}
C {lab_pin.sym} 300 -360 0 0 {name=l6 lab=CHOPB}
C {lab_pin.sym} 340 -330 0 1 {name=l7 lab=GATE2}
C {lab_pin.sym} 340 -360 0 1 {name=l8 lab=VSS}
T {input below 0.8 V, NMOS only} 360 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -360 0 0 {name=M3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -390 0 1 {name=l9 lab=INP}
C {lab_pin.sym} 680 -360 0 0 {name=l10 lab=CHOP}
C {lab_pin.sym} 720 -330 0 1 {name=l11 lab=GATE2}
C {lab_pin.sym} 720 -360 0 1 {name=l12 lab=VSS}
T {CHOP high swaps the inputs} 740 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -360 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -390 0 1 {name=l13 lab=INN}
C {lab_pin.sym} 1060 -360 0 0 {name=l14 lab=CHOP}
C {lab_pin.sym} 1100 -330 0 1 {name=l15 lab=GATE1}
C {lab_pin.sym} 1100 -360 0 1 {name=l16 lab=VSS}
T {same size as M1 to M3} 1120 -315 0 0 0.2 0.2 {}
T {tail and input pair} -100 -195 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -100 0 0 {name=M5 l=30u w=2u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -130 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} -80 -100 0 0 {name=l18 lab=PB}
C {lab_pin.sym} -40 -70 0 1 {name=l19 lab=TAILC}
C {lab_pin.sym} -40 -100 0 1 {name=l20 lab=VDDA}
T {unit source, 6 units for 600 nA} -20 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -100 0 0 {name=M6 l=2u w=2u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l21 lab=TAILC}
C {lab_pin.sym} 300 -100 0 0 {name=l22 lab=PC}
C {lab_pin.sym} 340 -70 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 340 -100 0 1 {name=l24 lab=VDDA}
T {unit cascode} 360 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 680 -100 0 0 {name=l26 lab=GATE1}
C {lab_pin.sym} 720 -70 0 1 {name=l27 lab=LEFT}
C {lab_pin.sym} 720 -100 0 1 {name=l28 lab=TAIL}
T {W/L 4, weak inversion} 740 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -100 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 1060 -100 0 0 {name=l30 lab=GATE2}
C {lab_pin.sym} 1100 -70 0 1 {name=l31 lab=RIGHT}
C {lab_pin.sym} 1100 -100 0 1 {name=l32 lab=TAIL}
T {well on TAIL for input range} 1120 -55 0 0 0.2 0.2 {}
T {mirror load and output chopper} -100 65 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 160 0 0 {name=M9 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 130 0 1 {name=l33 lab=LEFT}
C {lab_pin.sym} -80 160 0 0 {name=l34 lab=MIRROR}
C {lab_pin.sym} -40 190 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -40 160 0 1 {name=l36 lab=VSS}
T {W*L 2 um2, its offset is chopped too} -20 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 160 0 0 {name=M10 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 130 0 1 {name=l37 lab=RIGHT}
C {lab_pin.sym} 300 160 0 0 {name=l38 lab=MIRROR}
C {lab_pin.sym} 340 190 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 340 160 0 1 {name=l40 lab=VSS}
T {W/L 0.5 lowers its share of offset} 360 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 160 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l41 lab=LEFT}
C {lab_pin.sym} 680 160 0 0 {name=l42 lab=CHOP}
C {lab_pin.sym} 720 190 0 1 {name=l43 lab=MIRROR}
C {lab_pin.sym} 720 160 0 1 {name=l44 lab=VSS}
T {CHOP high: diode on LEFT} 740 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 160 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 130 0 1 {name=l45 lab=RIGHT}
C {lab_pin.sym} 1060 160 0 0 {name=l46 lab=CHOPB}
C {lab_pin.sym} 1100 190 0 1 {name=l47 lab=MIRROR}
C {lab_pin.sym} 1100 160 0 1 {name=l48 lab=VSS}
T {CHOP low: diode on RIGHT} 1120 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 160 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 130 0 1 {name=l49 lab=LEFT}
C {lab_pin.sym} 1440 160 0 0 {name=l50 lab=CHOPB}
C {lab_pin.sym} 1480 190 0 1 {name=l51 lab=STAGE1}
C {lab_pin.sym} 1480 160 0 1 {name=l52 lab=VSS}
T {CHOP low: LEFT drives stage 2} 1500 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 160 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 130 0 1 {name=l53 lab=RIGHT}
C {lab_pin.sym} 1820 160 0 0 {name=l54 lab=CHOP}
C {lab_pin.sym} 1860 190 0 1 {name=l55 lab=STAGE1}
C {lab_pin.sym} 1860 160 0 1 {name=l56 lab=VSS}
T {CHOP high: RIGHT drives stage 2} 1880 205 0 0 0.2 0.2 {}
T {second stage} -100 325 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 420 0 0 {name=M15 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 390 0 1 {name=l57 lab=STAGE2}
C {lab_pin.sym} -80 420 0 0 {name=l58 lab=STAGE1}
C {lab_pin.sym} -40 450 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} -40 420 0 1 {name=l60 lab=VSS}
T {copy of M9 at branch current} -20 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 420 0 0 {name=M16 l=30u w=2u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 390 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 300 420 0 0 {name=l62 lab=PB}
C {lab_pin.sym} 340 450 0 1 {name=l63 lab=LOADC}
C {lab_pin.sym} 340 420 0 1 {name=l64 lab=VDDA}
T {unit source, 3 units for 300 nA} 360 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 420 0 0 {name=M17 l=2u w=2u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 390 0 1 {name=l65 lab=LOADC}
C {lab_pin.sym} 680 420 0 0 {name=l66 lab=PC}
C {lab_pin.sym} 720 450 0 1 {name=l67 lab=STAGE2}
C {lab_pin.sym} 720 420 0 1 {name=l68 lab=VDDA}
T {cascode keeps delay off VDDA} 740 465 0 0 0.2 0.2 {}
T {output stage on VDDL} -100 585 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 680 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 650 0 1 {name=l69 lab=VDDL}
C {lab_pin.sym} -80 680 0 0 {name=l70 lab=STAGE2}
C {lab_pin.sym} -40 710 0 1 {name=l71 lab=INVERTED}
C {lab_pin.sym} -40 680 0 1 {name=l72 lab=VDDL}
T {gate above VDDL turns it off} -20 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 680 0 0 {name=M19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 650 0 1 {name=l73 lab=INVERTED}
C {lab_pin.sym} 300 680 0 0 {name=l74 lab=STAGE2}
C {lab_pin.sym} 340 710 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 340 680 0 1 {name=l76 lab=VSS}
T {gate takes VDDA, hv oxide} 360 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 680 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 650 0 1 {name=l77 lab=VDDL}
C {lab_pin.sym} 680 680 0 0 {name=l78 lab=INVERTED}
C {lab_pin.sym} 720 710 0 1 {name=l79 lab=OUT}
C {lab_pin.sym} 720 680 0 1 {name=l80 lab=VDDL}
T {drives 5 fF gate and wire} 740 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 680 0 0 {name=M21 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 650 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} 1060 680 0 0 {name=l82 lab=INVERTED}
C {lab_pin.sym} 1100 710 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1100 680 0 1 {name=l84 lab=VSS}
T {drives 5 fF gate and wire} 1120 725 0 0 0.2 0.2 {}
