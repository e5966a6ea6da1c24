v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
L 7 -100 0 -80 0 {}
T {VDDA} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDDA dir=inout}
L 7 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 7 -100 40 -80 40 {}
T {PB} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PB dir=in}
L 7 -100 60 -80 60 {}
T {PC} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=PC dir=in}
L 7 -100 80 -80 80 {}
T {KA} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=KA dir=in}
L 7 -100 100 -80 100 {}
T {SEL[8:0]} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=SEL[8:0] dir=in}
L 7 -100 120 -80 120 {}
T {SELB[8:0]} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=SELB[8:0] dir=in}
L 7 80 0 100 0 {}
T {VBE1} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VBE1 dir=out}
L 7 80 20 100 20 {}
T {VBE2} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VBE2 dir=inout}
L 7 80 40 100 40 {}
T {IS} 75 34 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=IS dir=out}
L 7 80 60 100 60 {}
T {DUMP} 75 54 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=DUMP dir=inout}
T {@symname} -60 145 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
