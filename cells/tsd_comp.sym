v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -80 40 -80 {}
L 4 -40 80 40 80 {}
L 4 -40 -80 -40 80 {}
L 4 40 -80 40 80 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=VDD dir=inout}
L 7 -60 -60 -40 -60 {}
T {VDD} -35 -66 0 0 0.15 0.15 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=VSS dir=inout}
L 7 -60 -40 -40 -40 {}
T {VSS} -35 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=PB dir=inout}
L 7 -60 -20 -40 -20 {}
T {PB} -35 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=X dir=inout}
L 7 -60 0 -40 0 {}
T {X} -35 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=TAP dir=inout}
L 7 -60 20 -40 20 {}
T {TAP} -35 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=TSEN dir=inout}
L 7 -60 40 -40 40 {}
T {TSEN} -35 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=RAW dir=inout}
L 7 -60 60 -40 60 {}
T {RAW} -35 54 0 0 0.15 0.15 {}
T {@symname} -30 -100 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
