v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {---------------------------------------------------------------------
tayra_capbank.sym    C1 and C2 unit capacitor bank
---------------------------------------------------------------------} -120 -160 0 0 0.15 0.15 {}
B 4 -80 -80 80 80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VC1 dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VC2 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VBE2 dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
T {VC1} -75 -67 0 0 0.2 0.2 {}
T {VC2} -75 -27 0 0 0.2 0.2 {}
T {VBE2} -75 13 0 0 0.2 0.2 {}
T {VSS} -75 53 0 0 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.25 0.25 {}
T {@name} -60 85 0 0 0.25 0.25 {}
