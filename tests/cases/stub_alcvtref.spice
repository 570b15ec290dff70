* stub_alcvtref: stand-in for cells/alcvtref.spice in the trim benches' own tests; not the IP.
* Same ports and the same instance paths as the top: the core-current probe at
* xi.xsum.xmpf (vsum's copy of the extractor's PB current), xi.xrdy.xmi3n (with xmpf, the devices whose
* mismatch draw a deck echoes), and xi.xbuf with nodes x and d (the bench deck's .nodeset). The trim
* code is read from the T pins (bit 1 above vdd/2), and
*   Vref = 0.97 * (1 + 1e-6 * 2000 * (r(code) - r(13.4)) * (T - 27)) + 5e-7 * (T - 42.5)^2,
*   r(x) = (236 + 3 x) / (262 + x)  (A = 236, B = 262, P = 3, Q = 1, as in cells/trim_gen.py)
* so the slope moves 2000 ppm/C per unit of r (13..16 ppm/C a code), and the chord slope from
* -40 to 125 C is zero at code 13.4 (the bow is symmetric about 42.5 C).
* The probe's current follows temperature: the typical points of benches/icore_window.inc,
* 0.61, 0.94, 1.51 uA at -40, 27, 125 C, straight between them (1.0 x typical).
* tests/test_measure.py types the same constants in.
.subckt stub_sum VDD VSS
Bib d1 VSS I = 1.0*(temper < 27 ? 0.61e-6 + (temper + 40)*0.33e-6/67 : 0.94e-6 + (temper - 27)*0.57e-6/98)
xmpf d1 d1 VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1   ; diode at the typical current: the core-current probe
.ends stub_sum
.subckt stub_buf VDD VSS
Rx x VSS 1meg   ; node x of the deck's .nodeset
Rd d VSS 1meg   ; node d of the deck's .nodeset
.ends stub_buf
.subckt stub_ready VDD VSS
xmi3n VSS VSS VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1   ; off: a draw probe only
.ends stub_ready
.subckt stub_open VDD VSS VREF T4 T3 T2 T1 T0
xsum VDD VSS stub_sum
xbuf VDD VSS stub_buf
xrdy VDD VSS stub_ready
Bcode code VSS V = 16*u(v(T4,VSS)-v(VDD,VSS)/2) + 8*u(v(T3,VSS)-v(VDD,VSS)/2)
+ + 4*u(v(T2,VSS)-v(VDD,VSS)/2) + 2*u(v(T1,VSS)-v(VDD,VSS)/2) + u(v(T0,VSS)-v(VDD,VSS)/2)
Bvref VREF VSS V = 0.97*(1 + 2e-3*((236 + 3*v(code,VSS))/(262 + v(code,VSS)) - 276.2/275.4)*(temper - 27))
+ + 5e-7*(temper - 42.5)*(temper - 42.5)
.ends stub_open
.subckt alcvtref VDD VSS VREF T4 T3 T2 T1 T0
xi VDD VSS VREF T4 T3 T2 T1 T0 stub_open
.ends alcvtref
