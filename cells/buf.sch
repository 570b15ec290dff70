v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=PB}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=PC}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=HOLD}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=RDY}
T {buf: two-stage Miller follower for VREFC (about 0.95 V) into 10-100 pF. All currents are PB/PC copies of the core's unit} -400 -780 0 0 0.25 0.25 {}
T {(w=4u l=4u at 1.5 uA, cascode w=4u l=1u on PC): tail 1 unit, stage 2 seven units, 12 uA at tt. Follower: OUT to INN outside.} -400 -750 0 0 0.25 0.25 {}
T {Sized at the low bias end (0.9 uA units) and at ff/sf 125 C, where gm5/CL is least: PM >= 56 deg at 10-100 pF, GBW about 100 kHz at tt.} -400 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MT1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l1 lab=nt1}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -630 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
T {MT1 w=4u l=4u ng=1: one core unit: 1.5 uA tail (0.9 uA at the low bias end) sets GBW and the falling slew I/Cc} 90 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=MT2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l5 lab=T}
C {lab_pin.sym} -20 -440 0 0 {name=l6 lab=PC}
C {lab_pin.sym} 20 -470 0 1 {name=l7 lab=nt1}
C {lab_pin.sym} 20 -440 0 1 {name=l8 lab=VDD}
T {MT2 w=4u l=1u ng=1: the core's cascode on PC: tail current holds against VDD (psrr); Vds 0.13 V above Vdsat at ss, 1.5 uA, VINP 1.2 V} 90 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 40 0 0 {name=M1A l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l901 lab=M1S}
C {lab_pin.sym} -20 40 0 0 {name=l902 lab=INF}
C {lab_pin.sym} 20 10 0 1 {name=l903 lab=T}
C {lab_pin.sym} 20 40 0 1 {name=l904 lab=T}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 40 0 0 {name=M1B l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l905 lab=X}
C {lab_pin.sym} 280 40 0 0 {name=l906 lab=INF}
C {lab_pin.sym} 320 10 0 1 {name=l907 lab=M1S}
C {lab_pin.sym} 320 40 0 1 {name=l908 lab=T}
T {M1A, M1B w=2u l=10u in series (L 20u): W/L 0.1 at 0.8 uA, Vov 0.5 V: gm1 about 3 uS, so Cc is 3 pF for a 100 kHz GBW (a resistor-degenerated pair did the same but its poly resistors stalled the DC solve); bodies at the shared source T} 390 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M2A l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l909 lab=M2S}
C {lab_pin.sym} -20 200 0 0 {name=l910 lab=INN}
C {lab_pin.sym} 20 170 0 1 {name=l911 lab=T}
C {lab_pin.sym} 20 200 0 1 {name=l912 lab=T}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=M2B l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l913 lab=D}
C {lab_pin.sym} 280 200 0 0 {name=l914 lab=INN}
C {lab_pin.sym} 320 170 0 1 {name=l915 lab=M2S}
C {lab_pin.sym} 320 200 0 1 {name=l916 lab=T}
T {M2A, M2B: matched to M1A, M1B (same well, common centroid); INN takes OUT: the gate draws no DC current} 390 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=M3A l=10u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l917 lab=M3S1}
C {lab_pin.sym} -20 360 0 0 {name=l918 lab=D}
C {lab_pin.sym} 20 330 0 1 {name=l919 lab=D}
C {lab_pin.sym} 20 360 0 1 {name=l920 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 360 0 0 {name=M3B l=10u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 390 0 1 {name=l921 lab=M3S2}
C {lab_pin.sym} 280 360 0 0 {name=l922 lab=D}
C {lab_pin.sym} 320 330 0 1 {name=l923 lab=M3S1}
C {lab_pin.sym} 320 360 0 1 {name=l924 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 360 0 0 {name=M3C l=10u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 1 {name=l925 lab=VSS}
C {lab_pin.sym} 580 360 0 0 {name=l926 lab=D}
C {lab_pin.sym} 620 330 0 1 {name=l927 lab=M3S2}
C {lab_pin.sym} 620 360 0 1 {name=l928 lab=VSS}
T {M3A-C w=6u l=10u in series (L 30u): W/L 0.2: Vov 0.2 V keeps gm3 low, since load mismatch reaches the input as dVth x gm3/gm1; 180 um2: offset sigma 1.4 mV (20 seeds, tt)} 690 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M4A l=10u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l929 lab=M4S1}
C {lab_pin.sym} -20 520 0 0 {name=l930 lab=D}
C {lab_pin.sym} 20 490 0 1 {name=l931 lab=X}
C {lab_pin.sym} 20 520 0 1 {name=l932 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 520 0 0 {name=M4B l=10u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 550 0 1 {name=l933 lab=M4S2}
C {lab_pin.sym} 280 520 0 0 {name=l934 lab=D}
C {lab_pin.sym} 320 490 0 1 {name=l935 lab=M4S1}
C {lab_pin.sym} 320 520 0 1 {name=l936 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=M4C l=10u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 550 0 1 {name=l937 lab=VSS}
C {lab_pin.sym} 580 520 0 0 {name=l938 lab=D}
C {lab_pin.sym} 620 490 0 1 {name=l939 lab=M4S2}
C {lab_pin.sym} 620 520 0 1 {name=l940 lab=VSS}
T {M4A-C: matched to M3A-C, segments in the same order; long L: high first-stage gain, systematic offset (VD - VX)/A1 under 1 mV; mirror pole (about 1 MHz) costs 3 deg of PM} 690 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 680 0 0 {name=M5 l=1u w=112u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} -20 680 0 0 {name=l30 lab=X}
C {lab_pin.sym} 20 710 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 680 0 1 {name=l32 lab=VSS}
T {M5 w=112u l=1u ng=14 (8u a finger): W/L 112 at 10.5 uA: weak inversion, gm5 = 240 uS at tt, 120 uS at ff 0.9 uA: p2 = gm5/(2 pi CL) >= 2 GBW at 100 pF} 90 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=M6 l=4u w=28u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l33 lab=n6}
C {lab_pin.sym} -20 840 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 20 810 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 840 0 1 {name=l36 lab=VDD}
T {M6 w=28u l=4u ng=7: seven core units (10.5 uA, 6.3 uA at the low end): rising slew 6.3 uA/(100 pF+Cc), 0.059-0.061 V/us, the most the 13 uA budget allows} 90 820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M7 l=1u w=28u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} -20 1000 0 0 {name=l38 lab=PC}
C {lab_pin.sym} 20 970 0 1 {name=l39 lab=n6}
C {lab_pin.sym} 20 1000 0 1 {name=l40 lab=VDD}
T {M7 w=28u l=1u ng=7: seven core cascodes on PC: the load current source is a high impedance, so CL shunts VDD's path to OUT (psrr)} 90 980 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 1160 0 0 {name=RZ w=1u l=38.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 1130 0 0 {name=l41 lab=X}
C {lab_pin.sym} 20 1190 0 0 {name=l42 lab=NZ}
T {RZ rppd w=1u l=38.7u: 10 kohm above 1/gm5 (4.2 k at tt, 8.4 k at ff 0.9 uA, rppd -10 %): the Miller zero stays in the left half plane} 110 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 20 1320 0 0 {name=CC model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l43 lab=NZ}
C {lab_pin.sym} 20 1350 0 0 {name=l44 lab=OUT}
T {CC cap_cmim w=45u l=45u: 3.0 pF: GBW = gm1/(2 pi Cc) about 100 kHz at tt; the least that keeps PM >= 56 deg at ff 125 C, 0.9 uA, 100 pF} 110 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 20 1480 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 20 1450 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 20 1510 0 0 {name=l46 lab=VSS}
T {CW1 wire load 20f: about 200 um of route: OUT to the pad side, CC and INN} 110 1460 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 20 1640 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 20 1610 0 0 {name=l47 lab=INP}
C {lab_pin.sym} 20 1670 0 0 {name=l48 lab=VSS}
T {CW2 wire load 10f: about 100 um of route from vsum's VREFC} 110 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 20 1800 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l49 lab=INN}
C {lab_pin.sym} 20 1830 0 0 {name=l50 lab=VSS}
T {CW3 wire load 15f: about 150 um of route: the follower's return from OUT} 110 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 20 1960 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l51 lab=X}
C {lab_pin.sym} 20 1990 0 0 {name=l52 lab=VSS}
T {CW4 wire load 10f: about 100 um: first-stage output, M4 drain to M5 gate and RZ} 110 1940 0 0 0.25 0.25 {}
T {Start-up hold and input filter. While HOLD is high (RDY low) the output and the filter sit at VSS and the bias is cut;} 1360 -780 0 0 0.25 0.25 {}
T {at release MS joins VREFC to the filter and the follower rises with INF instead of stepping, from a bias that starts with it (failures.md 43).} 1360 -750 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -600 0 0 {name=MS l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l3001 lab=INP}
C {lab_pin.sym} 1380 -600 0 0 {name=l3002 lab=RDY}
C {lab_pin.sym} 1420 -570 0 1 {name=l3003 lab=RFT}
C {lab_pin.sym} 1420 -600 0 1 {name=l3004 lab=VSS}
T {MS: joins VREFC to the filter only after HOLD has fallen (RDY is HOLD inverted),
so VREFC never sees the grounded filter; on, it carries no DC current} 1360 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -400 0 0 {name=RF w=0.5e-6 l=2885e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -430 0 0 {name=l3005 lab=RFT}
C {lab_pin.sym} 1400 -370 0 0 {name=l3006 lab=INF}
T {RF rppd 1.5 Mohm: with CF a 40 kHz pole on VREFC (rejection at 100 kHz) and a 3.8 us rise at release;
large so the charge CF takes from VREFC at release moves VREFC by 80 mV at most} 1360 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -200 0 0 {name=CF model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 0 {name=l3007 lab=INF}
C {lab_pin.sym} 1400 -170 0 0 {name=l3008 lab=VSS}
T {CF 2.5 pF: RF CF slow enough that INF rises under the output slew (0.06 V/us at the low bias end),
fast enough to settle in 40 us after a late release on the 10 us ramp} 1360 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MH l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l3009 lab=INF}
C {lab_pin.sym} 1380 0 0 0 {name=l3010 lab=HOLD}
C {lab_pin.sym} 1420 30 0 1 {name=l3011 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l3012 lab=VSS}
T {MH: holds INF at VSS; off at 125 C it leaks pA into RF, microvolts at INF} 1360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MHO l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l3013 lab=OUT}
C {lab_pin.sym} 1380 200 0 0 {name=l3014 lab=HOLD}
C {lab_pin.sym} 1420 230 0 1 {name=l3015 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l3016 lab=VSS}
T {MHO: holds OUT under 50 mV while the bias is still coming up, when the core's start-up
pulls PR low and M6 would lift OUT before the first stage can} 1360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MHP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l3017 lab=VDD}
C {lab_pin.sym} 1380 400 0 0 {name=l3018 lab=RDY}
C {lab_pin.sym} 1420 430 0 1 {name=l3019 lab=PB}
C {lab_pin.sym} 1420 400 0 1 {name=l3020 lab=VDD}
T {MHP: pulls the bias line to VDD while held, so tail and output stage are off and the first stage
cannot wind X up against MHO; released together with MS} 1360 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 600 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l3021 lab=INF}
C {lab_pin.sym} 1400 630 0 0 {name=l3022 lab=VSS}
T {CW5 wire load 5f: filter to the input pair} 1360 650 0 0 0.2 0.2 {}
