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
C {lab_pin.sym} -80 -360 0 0 {name=l2 lab=PASS}
C {lab_pin.sym} -40 -330 0 1 {name=l3 lab=GATE1}
C {lab_pin.sym} -40 -360 0 1 {name=l4 lab=VSS}
T {kept small, injects into C1} -20 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -360 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -390 0 1 {name=l5 lab=INN}
C {lab_pin.sym} 300 -360 0 0 {name=l6 lab=PASS}
C {lab_pin.sym} 340 -330 0 1 {name=l7 lab=GATE2}
C {lab_pin.sym} 340 -360 0 1 {name=l8 lab=VSS}
T {input below 0.8 V, NMOS only} 360 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -360 0 0 {name=M3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -390 0 1 {name=l9 lab=INP}
C {lab_pin.sym} 680 -360 0 0 {name=l10 lab=CROSS}
C {lab_pin.sym} 720 -330 0 1 {name=l11 lab=GATE2}
C {lab_pin.sym} 720 -360 0 1 {name=l12 lab=VSS}
T {CHOP high swaps the inputs} 740 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -360 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -390 0 1 {name=l13 lab=INN}
C {lab_pin.sym} 1060 -360 0 0 {name=l14 lab=CROSS}
C {lab_pin.sym} 1100 -330 0 1 {name=l15 lab=GATE1}
C {lab_pin.sym} 1100 -360 0 1 {name=l16 lab=VSS}
T {same size as M1 to M3} 1120 -315 0 0 0.2 0.2 {}
T {chopper drive, break before make} -100 -195 0 0 0.35 0.35 {}
T {Each switch closes on a slow rise and opens on a fast fall, so INP and INN are never joined.} -100 -165 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -100 0 0 {name=M5 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -130 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} -80 -100 0 0 {name=l18 lab=CHOP}
C {lab_pin.sym} -40 -70 0 1 {name=l19 lab=PASS}
C {lab_pin.sym} -40 -100 0 1 {name=l20 lab=VDDA}
T {slow rise, closes last} -20 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -100 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l21 lab=PASS}
C {lab_pin.sym} 300 -100 0 0 {name=l22 lab=CHOP}
C {lab_pin.sym} 340 -70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 340 -100 0 1 {name=l24 lab=VSS}
T {fast fall, opens first} 360 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=M7 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 680 -100 0 0 {name=l26 lab=CHOPB}
C {lab_pin.sym} 720 -70 0 1 {name=l27 lab=CROSS}
C {lab_pin.sym} 720 -100 0 1 {name=l28 lab=VDDA}
T {slow rise, closes last} 740 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -100 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 1 {name=l29 lab=CROSS}
C {lab_pin.sym} 1060 -100 0 0 {name=l30 lab=CHOPB}
C {lab_pin.sym} 1100 -70 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1100 -100 0 1 {name=l32 lab=VSS}
T {fast fall, opens first} 1120 -55 0 0 0.2 0.2 {}
T {local copy of PB and PC} -100 65 0 0 0.35 0.35 {}
T {Tail and load take their gates from LOCAL, never from PB or PC, so no swinging drain kicks the bias lines.} -100 95 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 160 0 0 {name=M9 l=30u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 130 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} -80 160 0 0 {name=l34 lab=PB}
C {lab_pin.sym} -40 190 0 1 {name=l35 lab=REFC}
C {lab_pin.sym} -40 160 0 1 {name=l36 lab=VDDA}
T {unit source, 100 nA} -20 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 160 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 130 0 1 {name=l37 lab=REFC}
C {lab_pin.sym} 300 160 0 0 {name=l38 lab=PC}
C {lab_pin.sym} 340 190 0 1 {name=l39 lab=REF}
C {lab_pin.sym} 340 160 0 1 {name=l40 lab=VDDA}
T {unit cascode, static drain} 360 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 160 0 0 {name=M11 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l41 lab=REF}
C {lab_pin.sym} 680 160 0 0 {name=l42 lab=REF}
C {lab_pin.sym} 720 190 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 720 160 0 1 {name=l44 lab=VSS}
T {long, copy flat over VDDA} 740 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 160 0 0 {name=M12 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 130 0 1 {name=l45 lab=LOCAL}
C {lab_pin.sym} 1060 160 0 0 {name=l46 lab=REF}
C {lab_pin.sym} 1100 190 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1100 160 0 1 {name=l48 lab=VSS}
T {same as M11} 1120 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 160 0 0 {name=M13 l=30u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 130 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 1440 160 0 0 {name=l50 lab=LOCAL}
C {lab_pin.sym} 1480 190 0 1 {name=l51 lab=LOCAL}
C {lab_pin.sym} 1480 160 0 1 {name=l52 lab=VDDA}
T {unit diode, sets LOCAL} 1500 205 0 0 0.2 0.2 {}
T {tail and input pair} -100 325 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 420 0 0 {name=M14 l=30u w=2u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 390 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} -80 420 0 0 {name=l54 lab=LOCAL}
C {lab_pin.sym} -40 450 0 1 {name=l55 lab=TAIL}
C {lab_pin.sym} -40 420 0 1 {name=l56 lab=VDDA}
T {6 units of M13 for 600 nA} -20 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 420 0 0 {name=M15 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 390 0 1 {name=l57 lab=TAIL}
C {lab_pin.sym} 300 420 0 0 {name=l58 lab=GATE1}
C {lab_pin.sym} 340 450 0 1 {name=l59 lab=LEFT}
C {lab_pin.sym} 340 420 0 1 {name=l60 lab=TAIL}
T {W/L 4, weak inversion} 360 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 420 0 0 {name=M16 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 390 0 1 {name=l61 lab=TAIL}
C {lab_pin.sym} 680 420 0 0 {name=l62 lab=GATE2}
C {lab_pin.sym} 720 450 0 1 {name=l63 lab=RIGHT}
C {lab_pin.sym} 720 420 0 1 {name=l64 lab=TAIL}
T {well on TAIL for input range} 740 465 0 0 0.2 0.2 {}
T {mirror load and output chopper} -100 585 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 680 0 0 {name=M17 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 650 0 1 {name=l65 lab=LEFT}
C {lab_pin.sym} -80 680 0 0 {name=l66 lab=MIRROR}
C {lab_pin.sym} -40 710 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} -40 680 0 1 {name=l68 lab=VSS}
T {W*L 2 um2, its offset is chopped too} -20 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 680 0 0 {name=M18 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 650 0 1 {name=l69 lab=RIGHT}
C {lab_pin.sym} 300 680 0 0 {name=l70 lab=MIRROR}
C {lab_pin.sym} 340 710 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 340 680 0 1 {name=l72 lab=VSS}
T {W/L 0.5 lowers its share of offset} 360 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 680 0 0 {name=M19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 650 0 1 {name=l73 lab=LEFT}
C {lab_pin.sym} 680 680 0 0 {name=l74 lab=CROSS}
C {lab_pin.sym} 720 710 0 1 {name=l75 lab=MIRROR}
C {lab_pin.sym} 720 680 0 1 {name=l76 lab=VSS}
T {CHOP high: diode on LEFT} 740 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 680 0 0 {name=M20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 650 0 1 {name=l77 lab=RIGHT}
C {lab_pin.sym} 1060 680 0 0 {name=l78 lab=PASS}
C {lab_pin.sym} 1100 710 0 1 {name=l79 lab=MIRROR}
C {lab_pin.sym} 1100 680 0 1 {name=l80 lab=VSS}
T {CHOP low: diode on RIGHT} 1120 725 0 0 0.2 0.2 {}
T {output side of the chopper, transmission gates} -100 845 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 940 0 0 {name=M21 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 910 0 1 {name=l81 lab=LEFT}
C {lab_pin.sym} -80 940 0 0 {name=l82 lab=PASS}
C {lab_pin.sym} -40 970 0 1 {name=l83 lab=STAGE1}
C {lab_pin.sym} -40 940 0 1 {name=l84 lab=VSS}
T {CHOP low: LEFT drives stage 2} -20 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 940 0 0 {name=M22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 910 0 1 {name=l85 lab=RIGHT}
C {lab_pin.sym} 300 940 0 0 {name=l86 lab=CROSS}
C {lab_pin.sym} 340 970 0 1 {name=l87 lab=STAGE1}
C {lab_pin.sym} 340 940 0 1 {name=l88 lab=VSS}
T {CHOP high: RIGHT drives stage 2} 360 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 940 0 0 {name=M23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 910 0 1 {name=l89 lab=LEFT}
C {lab_pin.sym} 680 940 0 0 {name=l90 lab=CROSS}
C {lab_pin.sym} 720 970 0 1 {name=l91 lab=STAGE1}
C {lab_pin.sym} 720 940 0 1 {name=l92 lab=VDDA}
T {passes STAGE1 near TAIL at 2.1 V} 740 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 940 0 0 {name=M24 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 910 0 1 {name=l93 lab=RIGHT}
C {lab_pin.sym} 1060 940 0 0 {name=l94 lab=PASS}
C {lab_pin.sym} 1100 970 0 1 {name=l95 lab=STAGE1}
C {lab_pin.sym} 1100 940 0 1 {name=l96 lab=VDDA}
T {pairs with M22} 1120 985 0 0 0.2 0.2 {}
T {second stage} -100 1105 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 1200 0 0 {name=M25 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 1170 0 1 {name=l97 lab=STAGE2}
C {lab_pin.sym} -80 1200 0 0 {name=l98 lab=STAGE1}
C {lab_pin.sym} -40 1230 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} -40 1200 0 1 {name=l100 lab=VSS}
T {copy of M17 at branch current} -20 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1200 0 0 {name=M26 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 300 1200 0 0 {name=l102 lab=LOCAL}
C {lab_pin.sym} 340 1230 0 1 {name=l103 lab=STAGE2}
C {lab_pin.sym} 340 1200 0 1 {name=l104 lab=VDDA}
T {300 nA, small gate on LOCAL} 360 1245 0 0 0.2 0.2 {}
T {output stage on VDDL} -100 1365 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 1460 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 1430 0 1 {name=l105 lab=VDDL}
C {lab_pin.sym} -80 1460 0 0 {name=l106 lab=STAGE2}
C {lab_pin.sym} -40 1490 0 1 {name=l107 lab=INVERTED}
C {lab_pin.sym} -40 1460 0 1 {name=l108 lab=VDDL}
T {gate above VDDL turns it off} -20 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1460 0 0 {name=M28 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1430 0 1 {name=l109 lab=INVERTED}
C {lab_pin.sym} 300 1460 0 0 {name=l110 lab=STAGE2}
C {lab_pin.sym} 340 1490 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 340 1460 0 1 {name=l112 lab=VSS}
T {gate takes VDDA, hv oxide} 360 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1460 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1430 0 1 {name=l113 lab=VDDL}
C {lab_pin.sym} 680 1460 0 0 {name=l114 lab=INVERTED}
C {lab_pin.sym} 720 1490 0 1 {name=l115 lab=OUT}
C {lab_pin.sym} 720 1460 0 1 {name=l116 lab=VDDL}
T {drives 5 fF gate and wire} 740 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1460 0 0 {name=M30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1430 0 1 {name=l117 lab=OUT}
C {lab_pin.sym} 1060 1460 0 0 {name=l118 lab=INVERTED}
C {lab_pin.sym} 1100 1490 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1100 1460 0 1 {name=l120 lab=VSS}
T {drives 5 fF gate and wire} 1120 1505 0 0 0.2 0.2 {}
