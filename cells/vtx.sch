v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vtx: Vthn extractor. Mirror units on top, cascodes below them, NMOS at the bottom; wire loads on the right.} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 -80 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=PB}
C {iopin.sym} -400 -20 0 0 {name=p4 lab=PC}
C {iopin.sym} -400 0 0 0 {name=p5 lab=N2}
C {iopin.sym} -400 20 0 0 {name=p6 lab=VTHN}
C {iopin.sym} -400 40 0 0 {name=p7 lab=SEN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPR l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CR}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPR: mirror unit at the loop current (0.94 uA at tt, 27 C);
L=4u for matching of every copy of PB} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPRC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=CR}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=PC}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=PB}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {MPRC: low-voltage cascode, Vov 0.1 V keeps the
unit 0.5 V in saturation; PB is its drain (wide swing)} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M1VTH l=2u w=120u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=DV}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=VTHN}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=SV}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=RSV w=0.5e-6 l=11e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l63 lab=SV}
C {lab_pin.sym} 0 630 0 0 {name=l64 lab=VSS}
T {RSV: rhigh source degeneration, 36 kohm at 27 C (42 at -40 C, 29 at 125 C).
It holds the loop's current gain at 0.41 or less (fs). rhigh, not rppd: its falling R steepens
the loop current back to 0.61 / 0.94 / 1.51 uA (-40 / 27 / 125 C, tt); with rppd the flatter
0.60 / 0.83 / 1.16 uA bent Vref by 7 mV (72 ppm/C at tt)} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 300 0 0 {name=MCV l=1u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l91 lab=PB}
C {lab_pin.sym} -220 300 0 0 {name=l92 lab=N2}
C {lab_pin.sym} -180 330 0 1 {name=l93 lab=DV}
C {lab_pin.sym} -180 300 0 1 {name=l94 lab=VSS}
T {MCV: cascode on N2 holds M1VTH's drain at
N2 - Vgs = 0.9 V whatever VDD (line: M1VTH is short); 4 fingers of 6 um} -440 350 0 0 0.2 0.2 {}
T {M1VTH: W/L 60 with RSV sets the loop current, 0.94 uA at tt, 27 C;
16 fingers of 7.5 um. More current moves the trimmed code up and the
loop gain too: fs at -40 C is near the window's top (0.78 of 0.90 uA)} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MPB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 380 30 0 1 {name=l15 lab=CB}
C {lab_pin.sym} 380 0 0 1 {name=l16 lab=VDD}
T {MPB: mirror unit, 1:1 copy into the stack} 320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 200 0 0 {name=MPBC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l17 lab=CB}
C {lab_pin.sym} 340 200 0 0 {name=l18 lab=PC}
C {lab_pin.sym} 380 230 0 1 {name=l19 lab=N2}
C {lab_pin.sym} 380 200 0 1 {name=l20 lab=VDD}
T {MPBC: cascode, N2 stays high-impedance
from VDD (line)} 320 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 400 0 0 {name=M2B l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l21 lab=N2}
C {lab_pin.sym} 340 400 0 0 {name=l22 lab=N2}
C {lab_pin.sym} 380 430 0 1 {name=l23 lab=N1}
C {lab_pin.sym} 380 400 0 1 {name=l24 lab=VSS}
T {M2B: stack diode, Vov 0.25 V keeps square law;
L=8u for matching} 320 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 600 0 0 {name=M1B l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l25 lab=N1}
C {lab_pin.sym} 340 600 0 0 {name=l26 lab=N1}
C {lab_pin.sym} 380 630 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 380 600 0 1 {name=l28 lab=VSS}
T {M1B: stack diode, equal to M2B} 320 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=M1A1 l=8u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 700 200 0 0 {name=l60 lab=N2}
C {lab_pin.sym} 740 230 0 1 {name=l61 lab=A1}
C {lab_pin.sym} 740 200 0 1 {name=l62 lab=VSS}
T {M1A1, M1A2: the follower M1A as two equal 8 um
segments with tied gates (model range ends at L 10 um)} 680 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=M1A2 l=8u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l29 lab=A1}
C {lab_pin.sym} 700 400 0 0 {name=l30 lab=N2}
C {lab_pin.sym} 740 430 0 1 {name=l31 lab=VTHN}
C {lab_pin.sym} 740 400 0 1 {name=l32 lab=VSS}
T {M1A: follower at 1/5.33 of the stack's W/L (square law asks 1/4); VTHN = N2 - Vgs.
The smaller W offsets M2B's body effect and holds the loop's current gain down (DR-2).
Nearer 4:1 VTHN bends less against V25: Vref's bow after the best slope is 29 ppm/C
at 1.5 um, 38 to 41 at 1.4 um (tt); 1.55 um pushes fs over the current window at -40 C} 680 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=MS1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l33 lab=VTHN}
C {lab_pin.sym} 700 600 0 0 {name=l34 lab=N1}
C {lab_pin.sym} 740 630 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 740 600 0 1 {name=l36 lab=VSS}
T {MS1: follower sink, a copy of M1B:
the follower carries the stack current} 680 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=MPCB l=6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l38 lab=PC}
C {lab_pin.sym} 1100 30 0 1 {name=l39 lab=PC}
C {lab_pin.sym} 1100 0 0 1 {name=l40 lab=VDD}
T {MPCB: cascode bias, W/L 1/24 of the unit
gives Vsg 1.45 V, PC = VDD - 1.45 V} 1040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 600 0 0 {name=MS2 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l41 lab=PC}
C {lab_pin.sym} 1060 600 0 0 {name=l42 lab=N1}
C {lab_pin.sym} 1100 630 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1100 600 0 1 {name=l44 lab=VSS}
T {MS2: cascode-bias sink, a copy of M1B} 1040 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 400 0 0 {name=MSEN l=2u w=120u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l45 lab=SEN}
C {lab_pin.sym} 1420 400 0 0 {name=l46 lab=VTHN}
C {lab_pin.sym} 1460 430 0 1 {name=l47 lab=SS}
C {sg13g2_pr/rhigh.sym} 1440 600 0 0 {name=RSS w=0.5e-6 l=11e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 570 0 0 {name=l65 lab=SS}
C {lab_pin.sym} 1440 630 0 0 {name=l66 lab=VSS}
T {RSS: as RSV} 1500 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 400 0 1 {name=l48 lab=VSS}
T {MSEN: start-up sense, a full copy of M1VTH: conducts only
when the NMOS side does, and sinks 2.5x the pull-up at -40 C; fingers
and degeneration as M1VTH} 1400 450 0 0 0.2 0.2 {}
