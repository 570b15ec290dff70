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
C {iopin.sym} -400 60 0 0 {name=p8 lab=DF}
C {iopin.sym} -400 80 0 0 {name=p9 lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPR_1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l201 lab=PB}
C {lab_pin.sym} 20 30 0 1 {name=l202 lab=CRM}
C {lab_pin.sym} 20 0 0 1 {name=l203 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 90 0 0 0 {name=MPR_2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 110 -30 0 1 {name=l204 lab=CRM}
C {lab_pin.sym} 70 0 0 0 {name=l205 lab=PB}
C {lab_pin.sym} 110 30 0 1 {name=l206 lab=CR}
C {lab_pin.sym} 110 0 0 1 {name=l207 lab=VDD}
T {MPR_1, MPR_2: mirror unit at the loop current (0.94 uA at tt, 27 C), L 4 um as two
2 um segments in series, so MPR, MPB and MPCB interleave in the core's PMOS row} -40 50 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MPB_1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l209 lab=PB}
C {lab_pin.sym} 380 30 0 1 {name=l210 lab=CBM}
C {lab_pin.sym} 380 0 0 1 {name=l211 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 0 0 0 {name=MPB_2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l212 lab=CBM}
C {lab_pin.sym} 430 0 0 0 {name=l213 lab=PB}
C {lab_pin.sym} 470 30 0 1 {name=l214 lab=CB}
C {lab_pin.sym} 470 0 0 1 {name=l215 lab=VDD}
T {MPB_1, MPB_2: mirror unit, 1:1 copy into the stack, cut as MPR} 320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 200 0 0 {name=MPBC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l17 lab=CB}
C {lab_pin.sym} 340 200 0 0 {name=l18 lab=PC}
C {lab_pin.sym} 380 230 0 1 {name=l19 lab=N2}
C {lab_pin.sym} 380 200 0 1 {name=l20 lab=VDD}
T {MPBC: cascode, N2 stays high-impedance
from VDD (line)} 320 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 400 0 0 {name=M2B_1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l224 lab=N2}
C {lab_pin.sym} 340 400 0 0 {name=l225 lab=N2}
C {lab_pin.sym} 380 430 0 1 {name=l226 lab=N2M}
C {lab_pin.sym} 380 400 0 1 {name=l227 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 400 0 0 {name=M2B_2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 1 {name=l228 lab=N2M}
C {lab_pin.sym} 430 400 0 0 {name=l229 lab=N2}
C {lab_pin.sym} 470 430 0 1 {name=l230 lab=N1}
C {lab_pin.sym} 470 400 0 1 {name=l231 lab=VSS}
T {M2B_1, M2B_2: stack diode, Vov 0.25 V keeps square law; L 8 um for matching,
as two 4 um segments: the common unit of the extractor's array (4 um wide, DV-1)} 320 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 600 0 0 {name=M1B_1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l232 lab=N1}
C {lab_pin.sym} 340 600 0 0 {name=l233 lab=N1}
C {lab_pin.sym} 380 630 0 1 {name=l234 lab=N1M}
C {lab_pin.sym} 380 600 0 1 {name=l235 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 600 0 0 {name=M1B_2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 570 0 1 {name=l236 lab=N1M}
C {lab_pin.sym} 430 600 0 0 {name=l237 lab=N1}
C {lab_pin.sym} 470 630 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 470 600 0 1 {name=l239 lab=VSS}
T {M1B_1, M1B_2: stack diode, equal to M2B} 320 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=M1A_1 l=4u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l256 lab=VDD}
C {lab_pin.sym} 700 200 0 0 {name=l257 lab=N2}
C {lab_pin.sym} 740 230 0 1 {name=l258 lab=A1}
C {lab_pin.sym} 740 200 0 1 {name=l259 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 810 200 0 0 {name=M1A_2 l=4u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 830 170 0 1 {name=l260 lab=A1}
C {lab_pin.sym} 790 200 0 0 {name=l261 lab=N2}
C {lab_pin.sym} 830 230 0 1 {name=l262 lab=A2}
C {lab_pin.sym} 830 200 0 1 {name=l263 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=M1A_3 l=4u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l264 lab=A2}
C {lab_pin.sym} 880 200 0 0 {name=l265 lab=N2}
C {lab_pin.sym} 920 230 0 1 {name=l266 lab=A3}
C {lab_pin.sym} 920 200 0 1 {name=l267 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 200 0 0 {name=M1A_4 l=4u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 170 0 1 {name=l268 lab=A3}
C {lab_pin.sym} 970 200 0 0 {name=l269 lab=N2}
C {lab_pin.sym} 1010 230 0 1 {name=l270 lab=VTHN}
C {lab_pin.sym} 1010 200 0 1 {name=l271 lab=VSS}
T {M1A_1..M1A_4: the follower M1A, L 16 um as four 4 um segments with tied gates, each
1.5 um wide as before (the HV NMOS flat-band TC goes with 1/W: a narrower unit moves VTHN's slope)} 680 250 0 0 0.2 0.2 {}
T {M1A: follower at 1/5.33 of the stack's W/L (square law asks 1/4); VTHN = N2 - Vgs.
The smaller W offsets M2B's body effect and holds the loop's current gain down (DR-2).
Nearer 4:1 VTHN bends less against V25: Vref's bow after the best slope is 29 ppm/C
at 1.5 um, 38 to 41 at 1.4 um (tt); 1.55 um pushes fs over the current window at -40 C} 680 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=MS1_1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l240 lab=VTHN}
C {lab_pin.sym} 700 600 0 0 {name=l241 lab=N1}
C {lab_pin.sym} 740 630 0 1 {name=l242 lab=S1M}
C {lab_pin.sym} 740 600 0 1 {name=l243 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 810 600 0 0 {name=MS1_2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 830 570 0 1 {name=l244 lab=S1M}
C {lab_pin.sym} 790 600 0 0 {name=l245 lab=N1}
C {lab_pin.sym} 830 630 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 830 600 0 1 {name=l247 lab=VSS}
T {MS1_1, MS1_2: follower sink, a copy of M1B:
the follower carries the stack current} 680 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=MPCB_1 l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l216 lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l217 lab=PC}
C {lab_pin.sym} 1100 30 0 1 {name=l218 lab=PCM}
C {lab_pin.sym} 1100 0 0 1 {name=l219 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1170 0 0 0 {name=MPCB_2 l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1190 -30 0 1 {name=l220 lab=PCM}
C {lab_pin.sym} 1150 0 0 0 {name=l221 lab=PC}
C {lab_pin.sym} 1190 30 0 1 {name=l222 lab=PC}
C {lab_pin.sym} 1190 0 0 1 {name=l223 lab=VDD}
T {MPCB_1, MPCB_2: cascode bias, W/L 1/24 of the unit (two 3 um segments)
gives Vsg 1.45 V, PC = VDD - 1.45 V} 1040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 600 0 0 {name=MS2_1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l248 lab=PC}
C {lab_pin.sym} 1060 600 0 0 {name=l249 lab=N1}
C {lab_pin.sym} 1100 630 0 1 {name=l250 lab=S2M}
C {lab_pin.sym} 1100 600 0 1 {name=l251 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1170 600 0 0 {name=MS2_2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1190 570 0 1 {name=l252 lab=S2M}
C {lab_pin.sym} 1150 600 0 0 {name=l253 lab=N1}
C {lab_pin.sym} 1190 630 0 1 {name=l254 lab=VSS}
C {lab_pin.sym} 1190 600 0 1 {name=l255 lab=VSS}
T {MS2_1, MS2_2: cascode-bias sink, a copy of M1B} 1040 650 0 0 0.2 0.2 {}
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

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MF_1 l=4u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l272 lab=DF}
C {lab_pin.sym} 1780 200 0 0 {name=l273 lab=N2}
C {lab_pin.sym} 1820 230 0 1 {name=l274 lab=F1}
C {lab_pin.sym} 1820 200 0 1 {name=l275 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1890 200 0 0 {name=MF_2 l=4u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1910 170 0 1 {name=l276 lab=F1}
C {lab_pin.sym} 1870 200 0 0 {name=l277 lab=N2}
C {lab_pin.sym} 1910 230 0 1 {name=l278 lab=F2}
C {lab_pin.sym} 1910 200 0 1 {name=l279 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 200 0 0 {name=MF_3 l=4u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l280 lab=F2}
C {lab_pin.sym} 1960 200 0 0 {name=l281 lab=N2}
C {lab_pin.sym} 2000 230 0 1 {name=l282 lab=F3}
C {lab_pin.sym} 2000 200 0 1 {name=l283 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2070 200 0 0 {name=MF_4 l=4u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2090 170 0 1 {name=l284 lab=F3}
C {lab_pin.sym} 2050 200 0 0 {name=l285 lab=N2}
C {lab_pin.sym} 2090 230 0 1 {name=l286 lab=X}
C {lab_pin.sym} 2090 200 0 1 {name=l287 lab=VSS}T {MF_1..MF_4: vsum's flipped replica of M1A, X = VTHN; in the extractor's array beside M1A
so that X - VTHN carries no gradient between blocks; drain DF and source X are vsum's} 1760 250 0 0 0.2 0.2 {}
