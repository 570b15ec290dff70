* stub_start: stand-in for cells/alcvtref.spice in the start-up deck's own tests; not the IP.
* Same ports and node paths as the top: xi with PB, PC, N2, VTHN, VREFC inside, the core-current
* probe at xi.xsum.xmpf (vsum's copy of the extractor's PB current) and the node X (0.7 V). After
* release PB, PC, N2 and VTHN relax to their running values
* through 1 us RC poles, and VREFC = VREF = 0.7 * (1 - exp(-t / tau)) with tau = 50 us / ln(50),
* so VREF is 2.0 % short of its final value 50 us after release.
* The probe's current is the typical curve of benches/icore_window.inc (1.0 x typical).
* tests/test_zerostart.py types the same constants in.
.subckt stub_sum VDD VSS
Bib d1 VSS I = 1.0*(temper < 27 ? 0.61e-6 + (temper + 40)*0.33e-6/67 : 0.94e-6 + (temper - 27)*0.57e-6/98)
xmpf d1 d1 VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
.ends stub_sum
.subckt stub_open VDD VSS VREF T4 T3 T2 T1 T0
xsum VDD VSS stub_sum
Vx X VSS 0.7
Vpbt pbt VSS 2.4
Rpb PB pbt 1meg
Cpb PB VSS 1p
Vpct pct VSS 2.0
Rpc PC pct 1meg
Cpc PC VSS 1p
Vn2t n2t VSS 1.5
Rn2 N2 n2t 1meg
Cn2 N2 VSS 1p
Vvthnt vthnt VSS 0.7
Rvthn VTHN vthnt 1meg
Cvthn VTHN VSS 1p
Bvrefc VREFC VSS V = 0.7*(1 - exp(-time/12.7811e-6))
Bvref VREF VSS V = v(VREFC, VSS)
.ends stub_open
.subckt alcvtref VDD VSS VREF T4 T3 T2 T1 T0
xi VDD VSS VREF T4 T3 T2 T1 T0 stub_open
.ends alcvtref
