* stub_ready: stand-in for cells/alcvtref.spice in tests/test_release.py (benches/startup.sp and
* benches/brownout.sp); not the IP.
* Same ports and node paths as the top: xi with VREFC, X (0.7 V) and HOLD inside, and the core-current
* probe at xi.xsum.xmpf at the typical curve of benches/icore_window.inc.
* HOLD is at VDD while VDD is above 0.6 V and below hold_below, or between hold_from and hold_to;
* otherwise at 0 V. It follows through a 1 ns RC, so that the time steps close in on each edge.
* While held (HOLD above VDD / 2) VREF = 0.02 VDD, else VREF = VREFC; VREF is driven through 10 ohm,
* since a step straight into the deck's 100 pF stopped a run with "timestep too small".
* VREFC = 0.7 V, 10 % higher for 20 us from bump_at and 3 % higher for 20 us from shelf_at, each
* with 1 us edges.
* tests/test_release.py types the same constants in.
.param hold_below=2.2 hold_from=9 hold_to=9 bump_at=20u shelf_at=1
.subckt stub_sum VDD VSS
Bib d1 VSS I = 1.0*(temper < 27 ? 0.61e-6 + (temper + 40)*0.33e-6/67 : 0.94e-6 + (temper - 27)*0.57e-6/98)
xmpf d1 d1 VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
.ends stub_sum
.subckt stub_open VDD VSS VREF T4 T3 T2 T1 T0
xsum VDD VSS stub_sum
Vx X VSS 0.7
Bhold hd VSS V = (v(VDD, VSS) > 0.6 && (v(VDD, VSS) < {hold_below} || (v(VDD, VSS) > {hold_from} && v(VDD, VSS) < {hold_to}))) ? v(VDD, VSS) : 0
Rhold hd HOLD 1k
Chold HOLD VSS 1p
Bvrefc VREFC VSS V = 0.7*(1 + 0.1*pwl(time - {bump_at}, -10, 0, 0, 0, 1u, 1, 20u, 1, 21u, 0, 10, 0) + 0.03*pwl(time - {shelf_at}, -10, 0, 0, 0, 1u, 1, 20u, 1, 21u, 0, 10, 0))
Bvref vr VSS V = v(HOLD, VSS) > v(VDD, VSS)/2 ? 0.02*v(VDD, VSS) : v(VREFC, VSS)
Rvref vr VREF 10
.ends stub_open
.subckt alcvtref VDD VSS VREF T4 T3 T2 T1 T0
xi VDD VSS VREF T4 T3 T2 T1 T0 stub_open
.ends alcvtref
