v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 120 60 120 {}
L 4 -60 -80 -60 120 {}
L 4 60 -80 60 120 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=VDD dir=inout}
T {VDD} -55 -65 0 0 0.15 0.15 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=VSS dir=inout}
T {VSS} -55 -45 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=INP dir=inout}
T {INP} -55 -25 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=INN dir=inout}
T {INN} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=OUT dir=inout}
T {OUT} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=PB dir=inout}
T {PB} -55 35 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=PC dir=inout}
T {PC} -55 55 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=HOLD dir=inout}
T {HOLD} -55 75 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=RDY dir=inout}
T {RDY} -55 95 0 0 0.15 0.15 {}
T {@symname} -20 -75 0 0 0.2 0.2 {}
T {@name} -20 125 0 0 0.2 0.2 {}
