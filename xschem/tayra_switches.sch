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
C {iopin.sym} -400 -130 0 0 {name=p7 lab=DUMP}
C {ipin.sym} -400 -105 0 0 {name=p8 lab=S1}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=S2}
C {ipin.sym} -400 -55 0 0 {name=p10 lab=ST[2:0]}
C {ipin.sym} -400 -30 0 0 {name=p11 lab=MUX}
C {ipin.sym} -400 -5 0 0 {name=p12 lab=MUXB}
C {iopin.sym} -400 20 0 0 {name=p13 lab=VIN}
T {reset switches} -20 -140 0 0 0.3 0.3 {}
T {S3 steering and dump} 500 -140 0 0 0.3 0.3 {}
T {dump select} 1020 -140 0 0 0.3 0.3 {}
T {steering enable} 1540 -140 0 0 0.3 0.3 {}
T {S3 gates, held low while the dump conducts} 2060 -140 0 0 0.3 0.3 {}
T {ramp multiplexer} -20 680 0 0 0.3 0.3 {}
T {break-before-make} 1020 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=M1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VC1}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=S1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VSS}
T {S1, minimum for least injection, 6 kohm} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=VC2}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=S2}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=VBE2}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=VSS}
T {S2, minimum for least injection, 18 kohm at 2.1 V slow} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -60 0 0 {name=M3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -90 0 1 {name=l9 lab=IS}
C {lab_pin.sym} 500 -60 0 0 {name=l10 lab=GATE0}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=VBE2}
C {lab_pin.sym} 540 -60 0 1 {name=l12 lab=VSS}
T {S3 to V_BE2, minimum in series with the source} 580 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 60 0 0 {name=M4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l13 lab=IS}
C {lab_pin.sym} 500 60 0 0 {name=l14 lab=GATE1}
C {lab_pin.sym} 540 90 0 1 {name=l15 lab=VC1}
C {lab_pin.sym} 540 60 0 1 {name=l16 lab=VSS}
T {S3 to C1, minimum width adds least to C1} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 180 0 0 {name=M5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 150 0 1 {name=l17 lab=IS}
C {lab_pin.sym} 500 180 0 0 {name=l18 lab=GATE2}
C {lab_pin.sym} 540 210 0 1 {name=l19 lab=VC2}
C {lab_pin.sym} 540 180 0 1 {name=l20 lab=VSS}
T {S3 to C2, minimum} 580 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 300 0 0 {name=M10 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l21 lab=IS}
C {lab_pin.sym} 500 300 0 0 {name=l22 lab=DUMPON}
C {lab_pin.sym} 540 330 0 1 {name=l23 lab=DUMP}
C {lab_pin.sym} 540 300 0 1 {name=l24 lab=VSS}
T {dump, minimum, holds IS near V_BE in every break} 580 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -60 0 0 {name=M11 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -90 0 1 {name=l25 lab=DUMPON}
C {lab_pin.sym} 1020 -60 0 0 {name=l26 lab=ST[0]}
C {lab_pin.sym} 1060 -30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1060 -60 0 1 {name=l28 lab=VSS}
T {NOR3, one gate load} 1100 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 60 0 0 {name=M12 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l29 lab=DUMPON}
C {lab_pin.sym} 1020 60 0 0 {name=l30 lab=ST[1]}
C {lab_pin.sym} 1060 90 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1060 60 0 1 {name=l32 lab=VSS}
T {NOR3, one gate load} 1100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 180 0 0 {name=M13 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 150 0 1 {name=l33 lab=DUMPON}
C {lab_pin.sym} 1020 180 0 0 {name=l34 lab=ST[2]}
C {lab_pin.sym} 1060 210 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1060 180 0 1 {name=l36 lab=VSS}
T {NOR3, one gate load} 1100 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 300 0 0 {name=M14 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 1020 300 0 0 {name=l38 lab=ST[1]}
C {lab_pin.sym} 1060 330 0 1 {name=l39 lab=STACK1}
C {lab_pin.sym} 1060 300 0 1 {name=l40 lab=VDDA}
T {NOR3 stack, slow rise delays the dump} 1100 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 420 0 0 {name=M15 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 1 {name=l41 lab=STACK1}
C {lab_pin.sym} 1020 420 0 0 {name=l42 lab=ST[2]}
C {lab_pin.sym} 1060 450 0 1 {name=l43 lab=STACK2}
C {lab_pin.sym} 1060 420 0 1 {name=l44 lab=VDDA}
T {NOR3 stack} 1100 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 540 0 0 {name=M16 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 510 0 1 {name=l45 lab=STACK2}
C {lab_pin.sym} 1020 540 0 0 {name=l46 lab=ST[0]}
C {lab_pin.sym} 1060 570 0 1 {name=l47 lab=DUMPON}
C {lab_pin.sym} 1060 540 0 1 {name=l48 lab=VDDA}
T {NOR3 stack} 1100 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -60 0 0 {name=M29 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -90 0 1 {name=l49 lab=STEER}
C {lab_pin.sym} 1540 -60 0 0 {name=l50 lab=DUMPON}
C {lab_pin.sym} 1580 -30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1580 -60 0 1 {name=l52 lab=VSS}
T {strong, STEER waits for DUMPON below 0.72 V, dump open below 0.9 V} 1620 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 60 0 0 {name=M30 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 1540 60 0 0 {name=l54 lab=DUMPON}
C {lab_pin.sym} 1580 90 0 1 {name=l55 lab=STEER}
C {lab_pin.sym} 1580 60 0 1 {name=l56 lab=VDDA}
T {weak against M29 up to 3.6 V} 1620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 180 0 0 {name=M31 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 1 {name=l57 lab=STEERB}
C {lab_pin.sym} 1540 180 0 0 {name=l58 lab=STEER}
C {lab_pin.sym} 1580 210 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1580 180 0 1 {name=l60 lab=VSS}
T {inverter, minimum} 1620 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 300 0 0 {name=M32 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 1540 300 0 0 {name=l62 lab=STEER}
C {lab_pin.sym} 1580 330 0 1 {name=l63 lab=STEERB}
C {lab_pin.sym} 1580 300 0 1 {name=l64 lab=VDDA}
T {inverter, minimum} 1620 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -60 0 0 {name=M33 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -90 0 1 {name=l65 lab=ST[0]}
C {lab_pin.sym} 2060 -60 0 0 {name=l66 lab=STEER}
C {lab_pin.sym} 2100 -30 0 1 {name=l67 lab=GATE0}
C {lab_pin.sym} 2100 -60 0 1 {name=l68 lab=VSS}
T {pass to the S3 gate, minimum} 2140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 60 0 0 {name=M34 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l69 lab=ST[0]}
C {lab_pin.sym} 2060 60 0 0 {name=l70 lab=STEERB}
C {lab_pin.sym} 2100 90 0 1 {name=l71 lab=GATE0}
C {lab_pin.sym} 2100 60 0 1 {name=l72 lab=VDDA}
T {passes the full VDDA level} 2140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 180 0 0 {name=M35 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 150 0 1 {name=l73 lab=ST[1]}
C {lab_pin.sym} 2060 180 0 0 {name=l74 lab=STEER}
C {lab_pin.sym} 2100 210 0 1 {name=l75 lab=GATE1}
C {lab_pin.sym} 2100 180 0 1 {name=l76 lab=VSS}
T {pass to the S3 gate, minimum} 2140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 300 0 0 {name=M36 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 270 0 1 {name=l77 lab=ST[1]}
C {lab_pin.sym} 2060 300 0 0 {name=l78 lab=STEERB}
C {lab_pin.sym} 2100 330 0 1 {name=l79 lab=GATE1}
C {lab_pin.sym} 2100 300 0 1 {name=l80 lab=VDDA}
T {passes the full VDDA level} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 420 0 0 {name=M37 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 390 0 1 {name=l81 lab=ST[2]}
C {lab_pin.sym} 2060 420 0 0 {name=l82 lab=STEER}
C {lab_pin.sym} 2100 450 0 1 {name=l83 lab=GATE2}
C {lab_pin.sym} 2100 420 0 1 {name=l84 lab=VSS}
T {pass to the S3 gate, minimum} 2140 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 540 0 0 {name=M38 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 510 0 1 {name=l85 lab=ST[2]}
C {lab_pin.sym} 2060 540 0 0 {name=l86 lab=STEERB}
C {lab_pin.sym} 2100 570 0 1 {name=l87 lab=GATE2}
C {lab_pin.sym} 2100 540 0 1 {name=l88 lab=VDDA}
T {passes the full VDDA level} 2140 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -60 0 0 {name=M39 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -90 0 1 {name=l89 lab=GATE0}
C {lab_pin.sym} 2580 -60 0 0 {name=l90 lab=STEERB}
C {lab_pin.sym} 2620 -30 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2620 -60 0 1 {name=l92 lab=VSS}
T {holds the S3 gate low, minimum} 2660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 60 0 0 {name=M40 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l93 lab=GATE1}
C {lab_pin.sym} 2580 60 0 0 {name=l94 lab=STEERB}
C {lab_pin.sym} 2620 90 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2620 60 0 1 {name=l96 lab=VSS}
T {holds the S3 gate low, minimum} 2660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 180 0 0 {name=M41 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 150 0 1 {name=l97 lab=GATE2}
C {lab_pin.sym} 2580 180 0 0 {name=l98 lab=STEERB}
C {lab_pin.sym} 2620 210 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2620 180 0 1 {name=l100 lab=VSS}
T {holds the S3 gate low, minimum} 2660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 760 0 0 {name=M6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l101 lab=VC1}
C {lab_pin.sym} -20 760 0 0 {name=l102 lab=MUXC1}
C {lab_pin.sym} 20 790 0 1 {name=l103 lab=VIN}
C {lab_pin.sym} 20 760 0 1 {name=l104 lab=VSS}
T {C1 path, minimum for least injection} 60 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=M7 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l105 lab=VC1}
C {lab_pin.sym} -20 880 0 0 {name=l106 lab=MUXC1B}
C {lab_pin.sym} 20 910 0 1 {name=l107 lab=VIN}
C {lab_pin.sym} 20 880 0 1 {name=l108 lab=VDDA}
T {C1 path, covers nodes above 1 V} 60 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 760 0 0 {name=M8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 730 0 1 {name=l109 lab=VC2}
C {lab_pin.sym} 500 760 0 0 {name=l110 lab=MUXC2}
C {lab_pin.sym} 540 790 0 1 {name=l111 lab=VIN}
C {lab_pin.sym} 540 760 0 1 {name=l112 lab=VSS}
T {C2 path, minimum for least injection} 580 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 880 0 0 {name=M9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l113 lab=VC2}
C {lab_pin.sym} 500 880 0 0 {name=l114 lab=MUXC2B}
C {lab_pin.sym} 540 910 0 1 {name=l115 lab=VIN}
C {lab_pin.sym} 540 880 0 1 {name=l116 lab=VDDA}
T {C2 path, covers nodes above 1 V} 580 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 760 0 0 {name=M17 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 730 0 1 {name=l117 lab=MUXC1}
C {lab_pin.sym} 1020 760 0 0 {name=l118 lab=MUX}
C {lab_pin.sym} 1060 790 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1060 760 0 1 {name=l120 lab=VSS}
T {NOR, C1 path off as MUX rises} 1100 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 880 0 0 {name=M18 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l121 lab=MUXC1}
C {lab_pin.sym} 1020 880 0 0 {name=l122 lab=MUXC2}
C {lab_pin.sym} 1060 910 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1060 880 0 1 {name=l124 lab=VSS}
T {NOR, waits for the C2 path to open} 1100 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1000 0 0 {name=M19 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 1020 1000 0 0 {name=l126 lab=MUX}
C {lab_pin.sym} 1060 1030 0 1 {name=l127 lab=STACKC1}
C {lab_pin.sym} 1060 1000 0 1 {name=l128 lab=VDDA}
T {NOR stack, minimum} 1100 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1120 0 0 {name=M20 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 1 {name=l129 lab=STACKC1}
C {lab_pin.sym} 1020 1120 0 0 {name=l130 lab=MUXC2}
C {lab_pin.sym} 1060 1150 0 1 {name=l131 lab=MUXC1}
C {lab_pin.sym} 1060 1120 0 1 {name=l132 lab=VDDA}
T {NOR stack, minimum} 1100 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 760 0 0 {name=M21 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 730 0 1 {name=l133 lab=MUXC2}
C {lab_pin.sym} 1540 760 0 0 {name=l134 lab=MUXB}
C {lab_pin.sym} 1580 790 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1580 760 0 1 {name=l136 lab=VSS}
T {NOR, C2 path off as MUXB rises} 1620 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 880 0 0 {name=M22 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 1 {name=l137 lab=MUXC2}
C {lab_pin.sym} 1540 880 0 0 {name=l138 lab=MUXC1}
C {lab_pin.sym} 1580 910 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1580 880 0 1 {name=l140 lab=VSS}
T {NOR, waits for the C1 path to open} 1620 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1000 0 0 {name=M23 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 1 {name=l141 lab=MUX}
C {lab_pin.sym} 1540 1000 0 0 {name=l142 lab=MUXB}
C {lab_pin.sym} 1580 1030 0 1 {name=l143 lab=STACKC2}
C {lab_pin.sym} 1580 1000 0 1 {name=l144 lab=VDDA}
T {fed from MUX, so the C1 path wins with MUX and MUXB low} 1620 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1120 0 0 {name=M24 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1090 0 1 {name=l145 lab=STACKC2}
C {lab_pin.sym} 1540 1120 0 0 {name=l146 lab=MUXC1}
C {lab_pin.sym} 1580 1150 0 1 {name=l147 lab=MUXC2}
C {lab_pin.sym} 1580 1120 0 1 {name=l148 lab=VDDA}
T {NOR stack, minimum} 1620 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 760 0 0 {name=M25 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 730 0 1 {name=l149 lab=MUXC1B}
C {lab_pin.sym} 2060 760 0 0 {name=l150 lab=MUXC1}
C {lab_pin.sym} 2100 790 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2100 760 0 1 {name=l152 lab=VSS}
T {inverter for M7, minimum} 2140 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 880 0 0 {name=M26 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 850 0 1 {name=l153 lab=VDDA}
C {lab_pin.sym} 2060 880 0 0 {name=l154 lab=MUXC1}
C {lab_pin.sym} 2100 910 0 1 {name=l155 lab=MUXC1B}
C {lab_pin.sym} 2100 880 0 1 {name=l156 lab=VDDA}
T {inverter for M7, minimum} 2140 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1000 0 0 {name=M27 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 970 0 1 {name=l157 lab=MUXC2B}
C {lab_pin.sym} 2060 1000 0 0 {name=l158 lab=MUXC2}
C {lab_pin.sym} 2100 1030 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2100 1000 0 1 {name=l160 lab=VSS}
T {inverter for M9, minimum} 2140 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1120 0 0 {name=M28 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1090 0 1 {name=l161 lab=VDDA}
C {lab_pin.sym} 2060 1120 0 0 {name=l162 lab=MUXC2}
C {lab_pin.sym} 2100 1150 0 1 {name=l163 lab=MUXC2B}
C {lab_pin.sym} 2100 1120 0 1 {name=l164 lab=VDDA}
T {inverter for M9, minimum} 2140 1110 0 0 0.2 0.2 {}
