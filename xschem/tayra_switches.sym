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
tayra_switches.sym    S1, S2, S3 steering and ramp multiplexer
---------------------------------------------------------------------} -120 -320 0 0 0.15 0.15 {}
B 4 -80 -240 80 240 {}
L 4 -100 -220 -80 -220 {}
L 4 -100 -180 -80 -180 {}
L 4 -100 -140 -80 -140 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 -100 140 -80 140 {}
L 4 80 60 100 60 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=VDDA dir=inout}
B 5 -102.5 -182.5 -97.5 -177.5 {name=VSS dir=inout}
B 5 -102.5 -142.5 -97.5 -137.5 {name=IS dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=VC1 dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=VC2 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=VBE2 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=DUMP dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=S1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=S2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ST[2:0] dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=MUX dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=MUXB dir=in}
B 5 97.5 57.5 102.5 62.5 {name=VIN dir=inout}
T {VDDA} -75 -227 0 0 0.2 0.2 {}
T {VSS} -75 -187 0 0 0.2 0.2 {}
T {IS} -75 -147 0 0 0.2 0.2 {}
T {VC1} 75 -107 0 1 0.2 0.2 {}
T {VC2} 75 -67 0 1 0.2 0.2 {}
T {VBE2} 75 -27 0 1 0.2 0.2 {}
T {DUMP} 75 13 0 1 0.2 0.2 {}
T {S1} -75 -27 0 0 0.2 0.2 {}
T {S2} -75 13 0 0 0.2 0.2 {}
T {ST[2:0]} -75 53 0 0 0.2 0.2 {}
T {MUX} -75 93 0 0 0.2 0.2 {}
T {MUXB} -75 133 0 0 0.2 0.2 {}
T {VIN} 75 53 0 1 0.2 0.2 {}
T {@symname} -60 -270 0 0 0.25 0.25 {}
T {@name} -60 245 0 0 0.25 0.25 {}
