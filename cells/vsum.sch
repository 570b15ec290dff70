v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vsum: flipped replica follower (left) sets X = VTHN; gate chain (middle) biases the triode MT (right): VREFC = X + V25.} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 -80 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=PB}
C {iopin.sym} -400 -20 0 0 {name=p4 lab=PC}
C {iopin.sym} -400 20 0 0 {name=p6 lab=IGP}
C {iopin.sym} -400 40 0 0 {name=p7 lab=VREFC}
C {iopin.sym} -400 60 0 0 {name=p8 lab=X}
C {iopin.sym} -400 80 0 0 {name=p9 lab=DF}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPF l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CF}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPF: mirror unit, the follower's fixed current} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPFC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=CF}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=PC}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=DF}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {MPFC: cascode; DF goes to the replica follower MF, drawn in the core beside M1A} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MSH l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=X}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=DF}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {MSH: flipped-follower shunt, sinks the network currents at X, so MF's current never changes
with code or T. W/L 1/4 puts DF 0.6 to 0.9 V above X, MF's drain nearer M1A's: the bow of
X - VTHN is under 0.4 mV (at 2/4 it was 0.55 to 1.2 mV; doc/attempts/x_vthn_4.md)} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CDF model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l17 lab=DZ}
C {lab_pin.sym} 300 430 0 0 {name=l18 lab=VSS}
T {CDF: 1.35 pF, dominant pole of the flipped
follower's loop, well below the pole at X} 400 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RZ w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l53 lab=DF}
C {lab_pin.sym} 300 630 0 0 {name=l54 lab=DZ}
T {RZ: 40 kohm, the zero that cancels X's pole;
below 1/gm of MSH, so the loop gain above it stays under 1} 400 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MPGD l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l20 lab=IGP}
C {lab_pin.sym} 500 30 0 1 {name=l21 lab=IGP}
C {lab_pin.sym} 500 0 0 1 {name=l22 lab=VDD}
T {MPGD: PMOS diode of the gate-chain copy (Iref); W/L 4 in four 4 um fingers,
so it runs near weak inversion and saturates at about 0.1 V} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MPGO l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=IGP}
C {lab_pin.sym} 860 30 0 1 {name=l29 lab=G25}
C {lab_pin.sym} 860 0 0 1 {name=l30 lab=VDD}
T {MPGO: 1:1 copy of Iref into the gate chain, no cascode: G25 sits 2.68 V up at ss, -40 C,
and a cascode on PC left it 0.3 V short of regulation until VDD reached 3.0 V (failures.md 43)} 800 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MPCT l=5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l81 lab=PB}
C {lab_pin.sym} 1060 30 0 1 {name=l82 lab=G25}
C {lab_pin.sym} 1060 0 0 1 {name=l83 lab=VDD}
T {MPCT: curvature term, a PB copy at W/L 1/10 of the unit (about 0.1 uA at 27 C, tt) into the gate chain.
The core current rises faster than Iref and bends upward, so the triode's overdrive grows
most at the ends and takes V25's T^1.5 bow out (DV-5, bench curvature). No cascode, as MPGO} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 400 0 0 {name=RG w=0.5e-6 l=1100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 370 0 0 {name=l35 lab=G25}
C {lab_pin.sym} 840 430 0 0 {name=l36 lab=GD}
T {RG: Iref*RG = 0.9 V of the triode's overdrive,
falling with |Vthp|: sets V25's T^1.5 rise (DR-15)} 800 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=MD l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l37 lab=GD}
C {lab_pin.sym} 820 600 0 0 {name=l38 lab=GD}
C {lab_pin.sym} 860 630 0 1 {name=l39 lab=X}
C {lab_pin.sym} 860 600 0 1 {name=l40 lab=VSS}
T {MD: diode on X (same source and body as MT, so the body effect cancels);
W/L 1 at 1.6 uA adds an overdrive rising with T (about 16 % of MT's, a design estimate),
which takes V25's rise from T^1.65 to T^1.47 and matches Vthn's bow (DR-15)} 800 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 400 0 0 {name=MT1 l=7.7u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 370 0 1 {name=l41 lab=VREFC}
C {lab_pin.sym} 1220 400 0 0 {name=l42 lab=G25}
C {lab_pin.sym} 1260 430 0 1 {name=l43 lab=T1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 400 0 0 {name=MT2 l=7.7u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l55 lab=T1}
C {lab_pin.sym} 1420 400 0 0 {name=l56 lab=G25}
C {lab_pin.sym} 1460 430 0 1 {name=l57 lab=X}
C {lab_pin.sym} 1460 400 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1260 400 0 1 {name=l44 lab=VSS}
T {MT: triode, V25 ~ L / (beta Vgt) rising to cancel Vthn's fall (bench dv25); L 15.4 um as two
7.7 um segments MT1, MT2 with tied gates (model range). 13 um before MPCT: MPCT's current takes
about 200 ppm/C of V25's rise, and the longer triode puts the zero-slope code back near 14 (tt)} 1200 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1640 0 0 0 {name=CX model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1640 -30 0 0 {name=l45 lab=X}
C {lab_pin.sym} 1640 30 0 0 {name=l46 lab=VSS}
T {CX: wire load, X inside vsum} 1740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1640 150 0 0 {name=CVR model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1640 120 0 0 {name=l47 lab=VREFC}
C {lab_pin.sym} 1640 180 0 0 {name=l48 lab=VSS}
T {CVR: wire load, VREFC from the trim output
to the buffer, about 100 um} 1740 140 0 0 0.2 0.2 {}
