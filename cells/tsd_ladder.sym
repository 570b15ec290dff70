v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -150 40 -150 {}
L 4 -40 150 40 150 {}
L 4 -40 -150 -40 150 {}
L 4 40 -150 40 150 {}
B 5 -62.5 -132.5 -57.5 -127.5 {name=VDD dir=inout}
L 7 -60 -130 -40 -130 {}
T {VDD} -35 -136 0 0 0.15 0.15 {}
B 5 -62.5 -112.5 -57.5 -107.5 {name=VSS dir=inout}
L 7 -60 -110 -40 -110 {}
T {VSS} -35 -116 0 0 0.15 0.15 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=PB dir=inout}
L 7 -60 -90 -40 -90 {}
T {PB} -35 -96 0 0 0.15 0.15 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=VREF dir=inout}
L 7 -60 -70 -40 -70 {}
T {VREF} -35 -76 0 0 0.15 0.15 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=TAP dir=inout}
L 7 -60 -50 -40 -50 {}
T {TAP} -35 -56 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=TS5 dir=inout}
L 7 -60 -30 -40 -30 {}
T {TS5} -35 -36 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=TS4 dir=inout}
L 7 -60 -10 -40 -10 {}
T {TS4} -35 -16 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=TS3 dir=inout}
L 7 -60 10 -40 10 {}
T {TS3} -35 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=TS2 dir=inout}
L 7 -60 30 -40 30 {}
T {TS2} -35 24 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=TS1 dir=inout}
L 7 -60 50 -40 50 {}
T {TS1} -35 44 0 0 0.15 0.15 {}
B 5 -62.5 67.5 -57.5 72.5 {name=TS0 dir=inout}
L 7 -60 70 -40 70 {}
T {TS0} -35 64 0 0 0.15 0.15 {}
B 5 -62.5 87.5 -57.5 92.5 {name=TSEN dir=inout}
L 7 -60 90 -40 90 {}
T {TSEN} -35 84 0 0 0.15 0.15 {}
B 5 -62.5 107.5 -57.5 112.5 {name=OT dir=inout}
L 7 -60 110 -40 110 {}
T {OT} -35 104 0 0 0.15 0.15 {}
B 5 -62.5 127.5 -57.5 132.5 {name=RAW dir=inout}
L 7 -60 130 -40 130 {}
T {RAW} -35 124 0 0 0.15 0.15 {}
T {@symname} -30 -170 0 0 0.2 0.2 {}
T {@name} -30 155 0 0 0.2 0.2 {}
