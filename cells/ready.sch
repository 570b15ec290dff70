v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ready: holds the buffer until vsum's gate chain has headroom. A quarter-scale replica of MPGO, RG and MD into X (left)} -400 -200 0 0 0.3 0.3 {}
T {is compared with a saturated copy of the same mirror (middle); HOLD falls when the replica carries 76 % of the copy,} -400 -170 0 0 0.3 0.3 {}
T {plus a small share of the core current that lifts the threshold hot, where VREFC is most sensitive to G25.} -400 -140 0 0 0.3 0.3 {}
C {iopin.sym} -400 -80 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=PB}
C {iopin.sym} -400 -20 0 0 {name=p4 lab=IGP}
C {iopin.sym} -400 0 0 0 {name=p5 lab=X}
C {iopin.sym} -400 20 0 0 {name=p6 lab=HOLD}
C {iopin.sym} -400 40 0 0 {name=p7 lab=RDY}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPGR l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IGP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=GR}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPGR: one 4 um finger of MPGO (a quarter), same length and current density,
so it runs out of headroom where MPGO does} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 0 0 0 {name=MPCTR1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} -320 0 0 0 {name=l191 lab=PB}
C {lab_pin.sym} -280 30 0 1 {name=l192 lab=CTR}
C {lab_pin.sym} -280 0 0 1 {name=l193 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 150 0 0 {name=MPCTR2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 120 0 1 {name=l194 lab=CTR}
C {lab_pin.sym} -320 150 0 0 {name=l195 lab=PB}
C {lab_pin.sym} -280 180 0 1 {name=l196 lab=GR}
C {lab_pin.sym} -280 150 0 1 {name=l197 lab=VDD}
T {MPCTR1, MPCTR2: a quarter of vsum's curvature term MPCT (W/L 1/40), so the replica drops what RG does} -340 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RGR w=0.5e-6 l=4400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=GR}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=GDR}
T {RGR: four times RG for a quarter of the current: the same drop} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MDR1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l7 lab=GDR}
C {lab_pin.sym} -20 400 0 0 {name=l8 lab=GDR}
C {lab_pin.sym} 20 430 0 1 {name=l9 lab=DR1}
C {lab_pin.sym} 20 400 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MDR2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l11 lab=DR1}
C {lab_pin.sym} -20 500 0 0 {name=l12 lab=GDR}
C {lab_pin.sym} 20 530 0 1 {name=l13 lab=DR2}
C {lab_pin.sym} 20 500 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MDR3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l15 lab=DR2}
C {lab_pin.sym} -20 600 0 0 {name=l16 lab=GDR}
C {lab_pin.sym} 20 630 0 1 {name=l17 lab=DR3}
C {lab_pin.sym} 20 600 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MDR4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=DR3}
C {lab_pin.sym} -20 700 0 0 {name=l20 lab=GDR}
C {lab_pin.sym} 20 730 0 1 {name=l21 lab=X}
C {lab_pin.sym} 20 700 0 1 {name=l22 lab=VSS}
T {MDR1-4: MD's geometry, four in series on X: a quarter of MD's W/L at a quarter of its current,
same width (the flat-band TC scales with 1/W) and the same body effect on X} -40 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MDM1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l23 lab=CM}
C {lab_pin.sym} 380 400 0 0 {name=l24 lab=GDR}
C {lab_pin.sym} 420 430 0 1 {name=l25 lab=DM1}
C {lab_pin.sym} 420 400 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MDM2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l27 lab=DM1}
C {lab_pin.sym} 380 500 0 0 {name=l28 lab=GDR}
C {lab_pin.sym} 420 530 0 1 {name=l29 lab=DM2}
C {lab_pin.sym} 420 500 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MDM3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l31 lab=DM2}
C {lab_pin.sym} 380 600 0 0 {name=l32 lab=GDR}
C {lab_pin.sym} 420 630 0 1 {name=l33 lab=DM3}
C {lab_pin.sym} 420 600 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=MDM4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l35 lab=DM3}
C {lab_pin.sym} 380 700 0 0 {name=l36 lab=GDR}
C {lab_pin.sym} 420 730 0 1 {name=l37 lab=X}
C {lab_pin.sym} 420 700 0 1 {name=l38 lab=VSS}
T {MDM1-4: copy of MDR1-4, sinks the replica's current from RDYN} 360 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MDMC l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l39 lab=RDYN}
C {lab_pin.sym} 380 200 0 0 {name=l40 lab=GR}
C {lab_pin.sym} 420 230 0 1 {name=l41 lab=CM}
C {lab_pin.sym} 420 200 0 1 {name=l42 lab=VSS}
T {MDMC: cascode from GR, about 1 V above CM: the comparison needs the sink's output
resistance, which MDM's L of 8 um alone does not give} 360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPGS l=4u w=3.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l44 lab=IGP}
C {lab_pin.sym} 820 30 0 1 {name=l45 lab=RDYN}
C {lab_pin.sym} 820 0 0 1 {name=l46 lab=VDD}
T {MPGS: saturated copy, 0.76 of MPGR (W 3.05/4), always in saturation at RDYN; at 0.8 the release
at ss, -40 C came at 2.72 V once the replica carried MPCTR;
no hysteresis: a steered share of it stopped the transient solver at the flip (failures.md 45)} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPL1 l=3.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l62 lab=PB}
C {lab_pin.sym} 1220 30 0 1 {name=l63 lab=PL1}
C {lab_pin.sym} 1220 0 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=MPL2 l=3.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l65 lab=PL1}
C {lab_pin.sym} 1180 100 0 0 {name=l66 lab=PB}
C {lab_pin.sym} 1220 130 0 1 {name=l67 lab=PL2}
C {lab_pin.sym} 1220 100 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MPL3 l=3.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l69 lab=PL2}
C {lab_pin.sym} 1180 200 0 0 {name=l70 lab=PB}
C {lab_pin.sym} 1220 230 0 1 {name=l71 lab=RDYN}
C {lab_pin.sym} 1220 200 0 1 {name=l72 lab=VDD}
T {MPL1-3: core-current share, W/L 1/23 of a core unit: 0.8 of MPCTR (1/50) and 1/42, the latter about
0.017 uA at -40 C and 0.038 uA at 125 C (tt loop current) against a 0.46 uA (-40 C) to 0.38 uA (125 C) replica. It lifts the
threshold with temperature, where VREFC moves about four times more per mV of G25 (V25 larger, overdrive
smaller). Against MPGS at 0.76 the threshold at 125 C sits where 0.8 and 1/60 put it before MPCTR;
0.8 with 1/30 put it at 0.97 of the replica at ff, 125 C, and one mismatch sample of 20 at ff read VREF
at 0 V in a DC sweep} 1160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=CRD model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1200 530 0 0 {name=l74 lab=RDYN}
T {CRD 54 fF to VDD: RDYN starts high (held) on any supply ramp} 1160 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MI1P l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l76 lab=RDYN}
C {lab_pin.sym} 1620 30 0 1 {name=l77 lab=RDYI}
C {lab_pin.sym} 1620 0 0 1 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 120 0 0 {name=MI1N l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 90 0 1 {name=l79 lab=RDYI}
C {lab_pin.sym} 1580 120 0 0 {name=l80 lab=RDYN}
C {lab_pin.sym} 1620 150 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1620 120 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MI2P l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l84 lab=RDYI}
C {lab_pin.sym} 1620 330 0 1 {name=l85 lab=HOLD}
C {lab_pin.sym} 1620 300 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 420 0 0 {name=MI2N l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 390 0 1 {name=l87 lab=HOLD}
C {lab_pin.sym} 1580 420 0 0 {name=l88 lab=RDYI}
C {lab_pin.sym} 1620 450 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1620 420 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MI3P l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l92 lab=HOLD}
C {lab_pin.sym} 1620 630 0 1 {name=l93 lab=RDY}
C {lab_pin.sym} 1620 600 0 1 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 720 0 0 {name=MI3N l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=l95 lab=RDY}
C {lab_pin.sym} 1580 720 0 0 {name=l96 lab=HOLD}
C {lab_pin.sym} 1620 750 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1620 720 0 1 {name=l98 lab=VSS}
T {MI1-MI3: HV inverters, L 2 um to limit the crowbar current while RDYN crosses slowly;
RDY follows HOLD, so the filter's switch MS closes only after MH and MHO open} 1560 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CRY model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l99 lab=RDYI}
C {lab_pin.sym} 2000 30 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CHO model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l101 lab=HOLD}
C {lab_pin.sym} 2000 330 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CRY3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l103 lab=RDY}
C {lab_pin.sym} 2000 630 0 0 {name=l104 lab=VSS}
T {CRY, CHO, CRY3 96 fF: slow edges on the switch gates, so MS and MHP inject little charge into
VREFC and PR; with bare gates the release step stopped the transient solver at some corners} 1960 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CWX model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l105 lab=X}
C {lab_pin.sym} 0 1030 0 0 {name=l106 lab=VSS}
T {CWX wire load 10f: about 100 um of route from vsum's X} -40 1050 0 0 0.2 0.2 {}
