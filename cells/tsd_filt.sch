v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tsd_filt: RAW through an RC of 20 us (left) into a Schmitt trigger and inverter, OT high when F is high. F is held at VSS while HOLD is high or TSEN low, and for about 50 us after HOLD falls (delay, right).} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 -80 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=PB}
C {iopin.sym} -400 -20 0 0 {name=p4 lab=RAW}
C {iopin.sym} -400 0 0 0 {name=p5 lab=HOLD}
C {iopin.sym} -400 20 0 0 {name=p6 lab=TSEN}
C {iopin.sym} -400 40 0 0 {name=p7 lab=OT}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RF1 w=0.5e-6 l=1000e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=RAW}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=F1}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RF2 w=0.5e-6 l=1000e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=F1}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=F2}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RF3 w=0.5e-6 l=1000e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l5 lab=F2}
C {lab_pin.sym} 0 430 0 0 {name=l6 lab=F3}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RF4 w=0.5e-6 l=1000e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l7 lab=F3}
C {lab_pin.sym} 0 630 0 0 {name=l8 lab=F}
T {RF1-RF4: 2.0 Mohm of rppd (0.51 Mohm a segment), 0.5 um wide} -40 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CF1 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=F}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CF2 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l11 lab=F}
C {lab_pin.sym} 400 230 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CF3 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l13 lab=F}
C {lab_pin.sym} 400 430 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CF4 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l15 lab=F}
C {lab_pin.sym} 400 630 0 0 {name=l16 lab=VSS}
T {CF1-CF4: 10.1 pF, tau 20.6 us with RF; a RAW pulse shorter than about 19 us leaves F below the upper threshold} 360 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNF l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=F}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=HOLDF}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
T {MNF: W/L 8 in two 2 um fingers. With RAW high on a slow supply ramp HOLDF is only VDD;
at W/L 0.5 F reached the Schmitt's threshold at VDD 0.44 V, 160 C and OT rose to 0.6 V} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPS1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=F}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=SP}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=MPS2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l25 lab=SP}
C {lab_pin.sym} 1180 100 0 0 {name=l26 lab=F}
C {lab_pin.sym} 1220 130 0 1 {name=l27 lab=S}
C {lab_pin.sym} 1220 100 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNS2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=S}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=F}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=SN}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MNS1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l33 lab=SN}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=F}
C {lab_pin.sym} 1220 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MNSF l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l38 lab=S}
C {lab_pin.sym} 1620 330 0 1 {name=l39 lab=SN}
C {lab_pin.sym} 1620 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPSF l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l41 lab=SP}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=S}
C {lab_pin.sym} 1620 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l44 lab=VDD}
T {MPS1-MNS1, MPSF, MNSF: all 0.5u/4u, thresholds about 2.0 V rising and 1.1 V falling at 3.3 V;
L 4 um limits the crowbar current while F crosses at tens of mV/us} 1160 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CS model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 2000 30 0 0 {name=l46 lab=S}
T {CS 96 fF to VDD: S rises with VDD on a ramp, before the Schmitt's PMOS conduct} 1960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MPO l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1980 200 0 0 {name=l48 lab=S}
C {lab_pin.sym} 2020 230 0 1 {name=l49 lab=OT}
C {lab_pin.sym} 2020 200 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MNO l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l51 lab=OT}
C {lab_pin.sym} 1980 300 0 0 {name=l52 lab=S}
C {lab_pin.sym} 2020 330 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=COT model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l55 lab=OT}
C {lab_pin.sym} 2400 330 0 0 {name=l56 lab=VSS}
T {COT 96 fF to VSS: OT stays low while VDD is below the thresholds} 1960 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MPEN l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l58 lab=TSEN}
C {lab_pin.sym} 2820 30 0 1 {name=l59 lab=TSENB}
C {lab_pin.sym} 2820 0 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 100 0 0 {name=MNEN l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 70 0 1 {name=l61 lab=TSENB}
C {lab_pin.sym} 2780 100 0 0 {name=l62 lab=TSEN}
C {lab_pin.sym} 2820 130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2820 100 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 0 0 0 {name=MPDH l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l66 lab=HOLD}
C {lab_pin.sym} 3220 30 0 1 {name=l67 lab=DH}
C {lab_pin.sym} 3220 0 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 100 0 0 {name=MPDE l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 70 0 1 {name=l69 lab=DH}
C {lab_pin.sym} 3180 100 0 0 {name=l70 lab=TSENB}
C {lab_pin.sym} 3220 130 0 1 {name=l71 lab=DE}
C {lab_pin.sym} 3220 100 0 1 {name=l72 lab=VDD}
T {MPDH, MPDE: the delay's source runs only while HOLD is low and TSEN high} 3160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 300 0 0 {name=MPD1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l73 lab=DE}
C {lab_pin.sym} 3180 300 0 0 {name=l74 lab=PB}
C {lab_pin.sym} 3220 330 0 1 {name=l75 lab=D1}
C {lab_pin.sym} 3220 300 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 400 0 0 {name=MPD2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l77 lab=D1}
C {lab_pin.sym} 3180 400 0 0 {name=l78 lab=PB}
C {lab_pin.sym} 3220 430 0 1 {name=l79 lab=CD}
C {lab_pin.sym} 3220 400 0 1 {name=l80 lab=VDD}
T {MPD1, MPD2: W/L 1/40 on PB, about 30 nA; it stops once CD reaches VDD} 3160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 400 0 0 {name=MNDH l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l81 lab=CD}
C {lab_pin.sym} 3580 400 0 0 {name=l82 lab=HOLD}
C {lab_pin.sym} 3620 430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 3620 400 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 400 0 0 {name=MNDE l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=l85 lab=CD}
C {lab_pin.sym} 3980 400 0 0 {name=l86 lab=TSENB}
C {lab_pin.sym} 4020 430 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 4020 400 0 1 {name=l88 lab=VSS}
T {MNDH, MNDE: reset, CD empties in under a microsecond} 3560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 600 0 0 {name=CD model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 570 0 0 {name=l89 lab=CD}
C {lab_pin.sym} 3600 630 0 0 {name=l90 lab=VSS}
T {CD 1.1 pF: 30 nA takes it to the inverter's 1.6 V in about 50 us} 3560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 0 0 0 {name=MPH l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 4380 0 0 0 {name=l92 lab=CD}
C {lab_pin.sym} 4420 30 0 1 {name=l93 lab=HOLDF}
C {lab_pin.sym} 4420 0 0 1 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 100 0 0 {name=MNH l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 70 0 1 {name=l95 lab=HOLDF}
C {lab_pin.sym} 4380 100 0 0 {name=l96 lab=CD}
C {lab_pin.sym} 4420 130 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 4420 100 0 1 {name=l98 lab=VSS}
T {MPH, MNH: L 4 um, for the crowbar while CD ramps through} 4360 150 0 0 0.2 0.2 {}
