v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------
tayra_capbank.sch    C1 and C2 unit capacitor bank
---------------------------------------------------------------------} -420 -420 0 0 0.3 0.3 {}
T {ports} -420 -280 0 0 0.3 0.3 {}
C {iopin.sym} -400 -220 0 0 {name=p1 lab=VC1}
C {iopin.sym} -400 -190 0 0 {name=p2 lab=VC2}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=VBE2}
C {iopin.sym} -400 -130 0 0 {name=p4 lab=VSS}
T {unit cap_cmim, w = l = 28.81 um
C = 1.5 fF/um2 * w*l + 40 aF/um * 2(w+l) = 1.2496 pF} -420 -80 0 0 0.25 0.25 {}
T {C1, 8 units, 10 pF} -20 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1[7:0]
model=cap_cmim
w=28.81e-6
l=28.81e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VC1}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
T {bottom plate on VSS} 30 40 0 0 0.2 0.2 {}
T {C2, N2 units on V_BE2 (N2 = 74 from the two-point trim residual, alpha = N2/8)} 200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C2[73:0]
model=cap_cmim
w=28.81e-6
l=28.81e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l3 lab=VC2}
C {lab_pin.sym} 240 30 0 1 {name=l4 lab=VBE2}
T {bottom plate takes the plate parasitic on V_BE2} 270 40 0 0 0.2 0.2 {}
T {dummies, both plates on VSS} 600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CR[41:0]
model=cap_cmim
w=28.81e-6
l=28.81e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 640 30 0 1 {name=l6 lab=VSS}
T {ring around the 10 x 9 core} 670 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CF[7:0]
model=cap_cmim
w=28.81e-6
l=28.81e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 900 30 0 1 {name=l8 lab=VSS}
T {core fill, 82 - N2 units} 930 40 0 0 0.2 0.2 {}
