* stub_optran: stand-in for cells/alcvtref.spice in tests/test_optran.py (the AC benches' operating
* point against their power-up); not the IP.
* Same ports and node paths as the top: alcvtref_open with VREFC, vsum's X, the buffer's first-stage
* nodes X and D, the core-current probe xsum.xmpf at the typical current of benches/icore_window.inc
* at 27 C, and v25gen's S3, G1 and M3 (1.5 uA) for the iref bench.
*   VREFC = 0.6 + 0.05 V(VDD); S3 = VDD - 0.57; G1 = VDD - 0.64
*   buffer: VREF = A / ((1 + s/w1)(1 + s/w2)) (VREFC - FB), A = 1000, f1 = 100 Hz, f2 = 100 kHz
* so the product's VREF is VREFC A / (1 + A), and its loop gain is the buffer's gain.
* Each compared node moves by its parameter from 100 us to 110 us on, so an operating point (time 0)
* sits that far from the settled power-up: dvrefc on VREFC, dx on X, dbx and dbd on the buffer's X
* and D, dvref at the buffer's input (VREF moves by A / (1 + A) of it).
* tests/test_optran.py types the same constants in.
.param dvref=0 dvrefc=0 dx=0 dbx=0 dbd=0
.subckt stub_sum VDD VSS x
Bib d1 VSS I = 1.0*0.94e-6
xmpf d1 d1 VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
Bx x VSS V = 0.55 + {dx}*pwl(time, 0, 0, 100u, 0, 110u, 1, 1, 1)
.ends stub_sum
.subckt stub_v25 VDD VSS
Bs3 s3 VSS V = v(VDD, VSS) - 0.57
Bg1 g1 VSS V = v(VDD, VSS) - 0.64
Ib3 d3 VSS 1.5e-6
xm3 d3 d3 VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
.ends stub_v25
.subckt stub_buf VDD VSS INP INN OUT
Bx x VSS V = 0.6 + {dbx}*pwl(time, 0, 0, 100u, 0, 110u, 1, 1, 1)
Bd d VSS V = 0.9 + {dbd}*pwl(time, 0, 0, 100u, 0, 110u, 1, 1, 1)
Bgm VSS n1 I = 1e-3*(v(INP, INN) + {dvref}*pwl(time, 0, 0, 100u, 0, 110u, 1, 1, 1))
R1 n1 VSS 1meg
C1 n1 VSS 1.5915494e-9
E2 n2 VSS n1 VSS 1
R2 n2 n3 1k
C2 n3 VSS 1.5915494e-9
Eout OUT VSS n3 VSS 1
.ends stub_buf
.subckt alcvtref_open VDD VSS VREF FB T4 T3 T2 T1 T0
xsum VDD VSS X stub_sum
xv25 VDD VSS stub_v25
Bvrefc VREFC VSS V = 0.6 + 0.05*v(VDD, VSS) + {dvrefc}*pwl(time, 0, 0, 100u, 0, 110u, 1, 1, 1)
xbuf VDD VSS VREFC FB VREF stub_buf
.ends alcvtref_open
.subckt alcvtref VDD VSS VREF T4 T3 T2 T1 T0
xi VDD VSS VREF VREF T4 T3 T2 T1 T0 alcvtref_open
.ends alcvtref
