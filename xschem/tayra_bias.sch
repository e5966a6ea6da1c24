v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tayra_bias.sch    100 nA beta-multiplier reference
------------------------------------------------------------} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -310 0 0 {name=p4 lab=PB}
C {opin.sym} -400 -280 0 0 {name=p5 lab=PC}
T {core PMOS mirror, cascoded like the unit source} -80 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=30u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=NA1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {unit source, W*L 60 um2} 70 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MP1C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=NA1}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=PC}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=NG}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDDA}
T {unit cascode} 490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MP2 l=30u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=NA2}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VDDA}
T {unit source, sets PB} 910 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MP2C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=NA2}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=PC}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=PB}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDDA}
T {unit cascode, PB taken below it} 1330 40 0 0 0.2 0.2 {}
T {core NMOS pair, 1:8 in weak inversion} -80 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MN1 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=NG}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=NG}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {weak inversion,
small gate keeps NG fast} 70 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=MN2 l=4u w=5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l21 lab=PB}
C {lab_pin.sym} 400 260 0 0 {name=l22 lab=NG}
C {lab_pin.sym} 440 290 0 1 {name=l23 lab=NR}
C {lab_pin.sym} 440 260 0 1 {name=l24 lab=VSS}
T {eight of MN1, dVGS = I*R,
l=4u against DIBL} 490 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 260 0 0 {name=R1 w=1e-6 l=121e-6 model=rppd body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 840 230 0 1 {name=l25 lab=NR}
C {lab_pin.sym} 840 290 0 1 {name=l26 lab=VSS}
T {rppd, +170 ppm/K,
length sets 100 nA} 910 300 0 0 0.2 0.2 {}
T {cascode bias PC} -80 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MN3 l=4u w=5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l27 lab=PC}
C {lab_pin.sym} -20 520 0 0 {name=l28 lab=NG}
C {lab_pin.sym} 20 550 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l30 lab=VSS}
T {two of MN1, 200 nA at tt,
150 to 260 nA at slow and fast} 70 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MP3 l=30u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 400 520 0 0 {name=l32 lab=PC}
C {lab_pin.sym} 440 550 0 1 {name=l33 lab=PC}
C {lab_pin.sym} 440 520 0 1 {name=l34 lab=VDDA}
T {diode of 30 um2 as 0.5/60 was: V_SG 1.29 V
at slow, so 0.35 V across each unit source,
and 6 times the gm of 0.5/60 at 25 nA} 490 560 0 0 0.2 0.2 {}
T {power-down, EN low} -80 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MP4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} -20 780 0 0 {name=l36 lab=EN}
C {lab_pin.sym} 20 810 0 1 {name=l37 lab=PB}
C {lab_pin.sym} 20 780 0 1 {name=l38 lab=VDDA}
T {pulls PB to VDDA} 70 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 780 0 0 {name=MP5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 400 780 0 0 {name=l40 lab=EN}
C {lab_pin.sym} 440 810 0 1 {name=l41 lab=PC}
C {lab_pin.sym} 440 780 0 1 {name=l42 lab=VDDA}
T {pulls PC to VDDA} 490 820 0 0 0.2 0.2 {}
T {start-up, on while the core carries no current} -80 930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MSB l=600u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} -20 1040 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 20 1070 0 1 {name=l45 lab=SM}
C {lab_pin.sym} 20 1040 0 1 {name=l46 lab=VDDA}
T {bleed, 10 to 75 nA
over corners and supply} 70 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1040 0 0 {name=MSI l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l47 lab=SM}
C {lab_pin.sym} 400 1040 0 0 {name=l48 lab=SM}
C {lab_pin.sym} 440 1070 0 1 {name=l49 lab=SU}
C {lab_pin.sym} 440 1040 0 1 {name=l50 lab=VSS}
T {holds the bleed channel
charge off SU on a ramp} 490 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1040 0 0 {name=MSC l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l51 lab=SU}
C {lab_pin.sym} 820 1040 0 0 {name=l52 lab=SU}
C {lab_pin.sym} 860 1070 0 1 {name=l53 lab=SE}
C {lab_pin.sym} 860 1040 0 1 {name=l54 lab=VSS}
T {mirror input
of the injectors} 910 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1040 0 0 {name=MSD l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l55 lab=SU}
C {lab_pin.sym} 1240 1040 0 0 {name=l56 lab=NG}
C {lab_pin.sym} 1280 1070 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1280 1040 0 1 {name=l58 lab=VSS}
T {four times MN1, takes the
bleed once the core runs} 1330 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1040 0 0 {name=CK model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1010 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 1680 1070 0 1 {name=l60 lab=SU}
T {55 fF, injects
during a VDDA ramp} 1750 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MS1 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l61 lab=PB}
C {lab_pin.sym} -20 1300 0 0 {name=l62 lab=SU}
C {lab_pin.sym} 20 1330 0 1 {name=l63 lab=NX}
C {lab_pin.sym} 20 1300 0 1 {name=l64 lab=VSS}
T {40 times MSC,
pulls PB down} 70 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1300 0 0 {name=MS2 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l65 lab=PC}
C {lab_pin.sym} 400 1300 0 0 {name=l66 lab=SU}
C {lab_pin.sym} 440 1330 0 1 {name=l67 lab=NX}
C {lab_pin.sym} 440 1300 0 1 {name=l68 lab=VSS}
T {40 times MSC as MS1, pulls PC
and its 1.5 pF down} 490 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1300 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l69 lab=NX}
C {lab_pin.sym} 820 1300 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 860 1330 0 1 {name=l71 lab=SUS}
C {lab_pin.sym} 860 1300 0 1 {name=l72 lab=VSS}
T {no path while EN low} 910 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1300 0 0 {name=RS w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1260 1270 0 1 {name=l73 lab=SUS}
C {lab_pin.sym} 1260 1330 0 1 {name=l74 lab=VSS}
T {50 kOhm, senses
the start-up branch} 1330 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1300 0 0 {name=MSE l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=l75 lab=SE}
C {lab_pin.sym} 1660 1300 0 0 {name=l76 lab=EN}
C {lab_pin.sym} 1700 1330 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1700 1300 0 1 {name=l78 lab=VSS}
T {no bleed current
while EN low} 1750 1340 0 0 0.2 0.2 {}
T {PB and PC decoupling, sized on the startup bench} -80 1450 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=CDB model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 1 {name=l79 lab=PB}
C {lab_pin.sym} 0 1590 0 1 {name=l80 lab=VDDA}
T {1 pF from VDDA: slows PB at start-up so no
cascode node dives, and holds PB to VDDA at the
control edges} 70 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1560 0 0 {name=CDC model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1530 0 1 {name=l81 lab=PC}
C {lab_pin.sym} 840 1590 0 1 {name=l82 lab=VDDA}
T {1.5 pF from VDDA: takes the charge of a
control edge, which MP3 returns within a few
us, and PC follows VDDA} 910 1600 0 0 0.2 0.2 {}
