v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {v25gen: stack bias (left), two-diode PMOS stack (middle), degenerated PMOS and Iref turnaround (right).} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 -80 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=PB}
C {iopin.sym} -400 -20 0 0 {name=p4 lab=PC}
C {iopin.sym} -400 0 0 0 {name=p5 lab=IREF}
C {iopin.sym} -400 20 0 0 {name=p6 lab=IGP}
C {iopin.sym} -400 40 0 0 {name=p7 lab=PR}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=C1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPB1: mirror unit: a copy of the loop current (0.94 uA at tt, 27 C) biases the stack} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPB1C l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=C1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=PC}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=NB}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {MPB1C: cascode} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNB l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=NB}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {MNB: turnaround diode for the stack bias} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MS1 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l14 lab=G1}
C {lab_pin.sym} 380 30 0 1 {name=l15 lab=G1}
C {lab_pin.sym} 380 0 0 1 {name=l16 lab=VDD}
T {MS1: stack diode in its own well (body at source):
W/L 10 at 0.43 uA (tt, 27 C) keeps Vov far below |Vthp|} 320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 200 0 0 {name=MS2 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l17 lab=G1}
C {lab_pin.sym} 340 200 0 0 {name=l18 lab=G2}
C {lab_pin.sym} 380 230 0 1 {name=l19 lab=G2}
C {lab_pin.sym} 380 200 0 1 {name=l20 lab=G1}
T {MS2: second stack diode, own well:
G2 = VDD - 2 Vsg} 320 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 400 0 0 {name=MNS l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l21 lab=G2}
C {lab_pin.sym} 340 400 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 380 430 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 380 400 0 1 {name=l24 lab=VSS}
T {MNS: stack sink, half of MNB: 0.43 uA at tt, 27 C} 320 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R3 w=0.5e-6 l=720e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 720 30 0 0 {name=l26 lab=S3}
T {R3: Iref = (|Vthp| + 2Vov - Vov3)/R, 375 kohm: 1.54 uA at tt, 27 C
(bench iref); rppd for its +-10 % corner} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=M3 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l27 lab=S3}
C {lab_pin.sym} 700 200 0 0 {name=l28 lab=G2}
C {lab_pin.sym} 740 230 0 1 {name=l29 lab=NI}
C {lab_pin.sym} 740 200 0 1 {name=l30 lab=S3}
T {M3: degenerated PMOS, own well, equal to the
stack devices so that their Vth cancel} 680 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=MNI l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l31 lab=NI}
C {lab_pin.sym} 700 400 0 0 {name=l32 lab=NI}
C {lab_pin.sym} 740 430 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 740 400 0 1 {name=l34 lab=VSS}
T {MNI: NMOS turnaround of Iref} 680 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 400 0 0 {name=MNR l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l35 lab=IREF}
C {lab_pin.sym} 1060 400 0 0 {name=l36 lab=NI}
C {lab_pin.sym} 1100 430 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1100 400 0 1 {name=l38 lab=VSS}
T {MNR: Iref copy that the trim's
diode side carries} 1040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 400 0 0 {name=MNG1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l39 lab=IGP}
C {lab_pin.sym} 1420 400 0 0 {name=l40 lab=NI}
C {lab_pin.sym} 1460 430 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1460 400 0 1 {name=l42 lab=VSS}
T {MNG1: Iref copy for the triode's
gate chain in vsum} 1400 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CIR model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l43 lab=IREF}
C {lab_pin.sym} 1800 30 0 0 {name=l44 lab=VSS}
T {CIR: wire load, IREF to the trim array,
about 100 um} 1900 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 150 0 0 {name=CIG model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 120 0 0 {name=l45 lab=IGP}
C {lab_pin.sym} 1800 180 0 0 {name=l46 lab=VSS}
T {CIG: wire load, IGP to vsum, about 100 um} 1900 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 700 0 0 {name=MNRB l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 670 0 1 {name=l101 lab=PR}
C {lab_pin.sym} 1420 700 0 0 {name=l102 lab=NI}
C {lab_pin.sym} 1460 730 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1460 700 0 1 {name=l104 lab=VSS}
T {MNRB: Iref copy that makes the buffer's bias line PR:
Iref moves less over temperature than the loop current} 1400 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=MPRB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1780 400 0 0 {name=l106 lab=PR}
C {lab_pin.sym} 1820 430 0 1 {name=l107 lab=CPR}
C {lab_pin.sym} 1820 400 0 1 {name=l108 lab=VDD}
T {MPRB: PMOS diode of PR, the mirror unit (w=4u l=4u) at Iref,
so the buffer's copies are whole units} 1760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=MPRBC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l109 lab=CPR}
C {lab_pin.sym} 1780 600 0 0 {name=l110 lab=PC}
C {lab_pin.sym} 1820 630 0 1 {name=l111 lab=PR}
C {lab_pin.sym} 1820 600 0 1 {name=l112 lab=VDD}
T {MPRBC: its cascode on PC, diode taken at the drain (wide swing)} 1760 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 400 0 0 {name=CPR model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2160 370 0 0 {name=l113 lab=PR}
C {lab_pin.sym} 2160 430 0 0 {name=l114 lab=VSS}
T {CPR: wire load, PR to the buffer, about 200 um} 2200 390 0 0 0.2 0.2 {}
