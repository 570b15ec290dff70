v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -170 40 -170 {}
L 4 -40 170 40 170 {}
L 4 -40 -170 -40 170 {}
L 4 40 -170 40 170 {}
B 5 -62.5 -152.5 -57.5 -147.5 {name=VDD dir=inout}
L 7 -60 -150 -40 -150 {}
T {VDD} -35 -156 0 0 0.15 0.15 {}
B 5 -62.5 -132.5 -57.5 -127.5 {name=VSS dir=inout}
L 7 -60 -130 -40 -130 {}
T {VSS} -35 -136 0 0 0.15 0.15 {}
B 5 -62.5 -112.5 -57.5 -107.5 {name=PB dir=inout}
L 7 -60 -110 -40 -110 {}
T {PB} -35 -116 0 0 0.15 0.15 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=PC dir=inout}
L 7 -60 -90 -40 -90 {}
T {PC} -35 -96 0 0 0.15 0.15 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=N2 dir=inout}
L 7 -60 -70 -40 -70 {}
T {N2} -35 -76 0 0 0.15 0.15 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=VTHN dir=inout}
L 7 -60 -50 -40 -50 {}
T {VTHN} -35 -56 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=SEN dir=inout}
L 7 -60 -30 -40 -30 {}
T {SEN} -35 -36 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=IREF dir=inout}
L 7 -60 -10 -40 -10 {}
T {IREF} -35 -16 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=I25 dir=inout}
L 7 -60 10 -40 10 {}
T {I25} -35 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=DF dir=inout}
L 7 -60 30 -40 30 {}
T {DF} -35 24 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=X dir=inout}
L 7 -60 50 -40 50 {}
T {X} -35 44 0 0 0.15 0.15 {}
B 5 -62.5 67.5 -57.5 72.5 {name=T4 dir=inout}
L 7 -60 70 -40 70 {}
T {T4} -35 64 0 0 0.15 0.15 {}
B 5 -62.5 87.5 -57.5 92.5 {name=T3 dir=inout}
L 7 -60 90 -40 90 {}
T {T3} -35 84 0 0 0.15 0.15 {}
B 5 -62.5 107.5 -57.5 112.5 {name=T2 dir=inout}
L 7 -60 110 -40 110 {}
T {T2} -35 104 0 0 0.15 0.15 {}
B 5 -62.5 127.5 -57.5 132.5 {name=T1 dir=inout}
L 7 -60 130 -40 130 {}
T {T1} -35 124 0 0 0.15 0.15 {}
B 5 -62.5 147.5 -57.5 152.5 {name=T0 dir=inout}
L 7 -60 150 -40 150 {}
T {T0} -35 144 0 0 0.15 0.15 {}
T {@symname} -30 -190 0 0 0.2 0.2 {}
T {@name} -30 175 0 0 0.2 0.2 {}
