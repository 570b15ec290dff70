v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {core: the drawn core (one common-centroid layout) is vtx + trim; DF and X are vsum's replica follower, drawn beside M1A.} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=PB}
C {iopin.sym} -400 -60 0 0 {name=p4 lab=PC}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=N2}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=VTHN}
C {iopin.sym} -400 0 0 0 {name=p7 lab=SEN}
C {iopin.sym} -400 20 0 0 {name=p8 lab=IREF}
C {iopin.sym} -400 40 0 0 {name=p9 lab=I25}
C {iopin.sym} -400 60 0 0 {name=p10 lab=DF}
C {iopin.sym} -400 80 0 0 {name=p11 lab=X}
C {iopin.sym} -400 100 0 0 {name=p12 lab=T4}
C {iopin.sym} -400 120 0 0 {name=p13 lab=T3}
C {iopin.sym} -400 140 0 0 {name=p14 lab=T2}
C {iopin.sym} -400 160 0 0 {name=p15 lab=T1}
C {iopin.sym} -400 180 0 0 {name=p16 lab=T0}
C {vtx.sym} 0 0 0 0 {name=xvtx}
C {lab_pin.sym} -60 -60 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -60 -40 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -60 -20 0 0 {name=l3 lab=PB}
C {lab_pin.sym} -60 0 0 0 {name=l4 lab=PC}
C {lab_pin.sym} -60 20 0 0 {name=l5 lab=N2}
C {lab_pin.sym} -60 40 0 0 {name=l6 lab=VTHN}
C {lab_pin.sym} -60 60 0 0 {name=l7 lab=SEN}
C {lab_pin.sym} -60 80 0 0 {name=l18 lab=DF}
C {lab_pin.sym} -60 100 0 0 {name=l19 lab=X}
T {xvtx: Vthn extractor, the loop's mirror units and the stack, and vsum's replica follower MF} -60 140 0 0 0.2 0.2 {}
C {trim.sym} 400 0 0 0 {name=xtrim}
C {lab_pin.sym} 340 -90 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 340 -70 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 340 -50 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 340 -30 0 0 {name=l11 lab=PC}
C {lab_pin.sym} 340 -10 0 0 {name=l12 lab=I25}
C {lab_pin.sym} 340 10 0 0 {name=l13 lab=T4}
C {lab_pin.sym} 340 30 0 0 {name=l14 lab=T3}
C {lab_pin.sym} 340 50 0 0 {name=l15 lab=T2}
C {lab_pin.sym} 340 70 0 0 {name=l16 lab=T1}
C {lab_pin.sym} 340 90 0 0 {name=l17 lab=T0}
T {xtrim: the I25 mirror and its 31 units} 340 130 0 0 0.2 0.2 {}
