v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tsd_comp: PMOS pair (left) on a PB tail into an NMOS mirror, NMOS common source with a PB load (right); RAW high when X < TAP. TSEN low switches both currents off and holds RAW low.} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 -80 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=PB}
C {iopin.sym} -400 -20 0 0 {name=p4 lab=X}
C {iopin.sym} -400 0 0 0 {name=p5 lab=TAP}
C {iopin.sym} -400 20 0 0 {name=p6 lab=TSEN}
C {iopin.sym} -400 40 0 0 {name=p7 lab=RAW}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPEN l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TSEN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TSENB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MNEN l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=TSENB}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=TSEN}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=VSS}
T {MPEN, MNEN: minimum width, L 1 um; TSEN is static} -40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPTS l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=TSENB}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=TS}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
T {MPTS: switch, W/L 4, a few mV at the tail current} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MPT1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=TS}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=T1}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MPT2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l17 lab=T1}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 420 330 0 1 {name=l19 lab=T2}
C {lab_pin.sym} 420 300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MPT3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l201 lab=T2}
C {lab_pin.sym} 380 400 0 0 {name=l202 lab=PB}
C {lab_pin.sym} 420 430 0 1 {name=l203 lab=CS}
C {lab_pin.sym} 420 400 0 1 {name=l204 lab=VDD}
T {MPT1-3: a third of the PB unit's W/L (three 2u/4u in series), about 0.18 uA, so the cell
stays under 1 uA at ff, 160 C; the unit's finger width, so the copy holds over corner and temperature} 100 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l21 lab=CS}
C {lab_pin.sym} 380 500 0 0 {name=l22 lab=X}
C {lab_pin.sym} 420 530 0 1 {name=l23 lab=D1}
C {lab_pin.sym} 420 500 0 1 {name=l24 lab=CS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l25 lab=CS}
C {lab_pin.sym} 780 500 0 0 {name=l26 lab=TAP}
C {lab_pin.sym} 820 530 0 1 {name=l27 lab=D2}
C {lab_pin.sym} 820 500 0 1 {name=l28 lab=CS}
T {MP1, MP2: 4 um2 of gate, about 5.5 fF on X in weak inversion at 0.09 uA each (X is inside the
reference's loop); bodies on CS so the pair has no body effect at 0.4 to 0.66 V} 360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l29 lab=D1}
C {lab_pin.sym} 380 700 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 420 730 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 700 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=MN2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l33 lab=D2}
C {lab_pin.sym} 780 700 0 0 {name=l34 lab=D1}
C {lab_pin.sym} 820 730 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 700 0 1 {name=l36 lab=VSS}
T {MN1, MN2: mirror unit 2u/4u; L 4 um for the first stage's gain} 360 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPLS l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=TSENB}
C {lab_pin.sym} 1220 30 0 1 {name=l39 lab=LS}
C {lab_pin.sym} 1220 0 0 1 {name=l40 lab=VDD}
T {MPLS: switch, as MPTS so the load matches the tail} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MPL1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l41 lab=LS}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 1220 230 0 1 {name=l43 lab=L1}
C {lab_pin.sym} 1220 200 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MPL2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=L1}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=PB}
C {lab_pin.sym} 1220 330 0 1 {name=l47 lab=L2}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MPL3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l205 lab=L2}
C {lab_pin.sym} 1180 400 0 0 {name=l206 lab=PB}
C {lab_pin.sym} 1220 430 0 1 {name=l207 lab=RAW}
C {lab_pin.sym} 1220 400 0 1 {name=l208 lab=VDD}
T {MPL1-3: copy of the tail, 0.18 uA; RAW's only source} 1260 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 700 0 0 {name=MN5 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l49 lab=RAW}
C {lab_pin.sym} 1180 700 0 0 {name=l50 lab=D2}
C {lab_pin.sym} 1220 730 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=l52 lab=VSS}
T {MN5: two mirror units: twice MN2's W/L for twice the half-tail current,
so D2 balances at D1 and the systematic offset is near zero} 1160 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 700 0 0 {name=MNOFF l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l53 lab=RAW}
C {lab_pin.sym} 1580 700 0 0 {name=l54 lab=TSENB}
C {lab_pin.sym} 1620 730 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1620 700 0 1 {name=l56 lab=VSS}
T {MNOFF: holds RAW low while off} 1560 750 0 0 0.2 0.2 {}
