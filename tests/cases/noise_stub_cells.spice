* noise_stub_cells: leaf cells of a stand-in reference for tests/test_noise.py; not the IP.
* VREF is a noiseless 0.97 V behind the kit's rppd (in v25gen) and a plain 10 kohm (in buf) in
* series, into the bench's 100 pF, so its noise is 4kT (Rppd + 10k) through one pole. The core-current
* probe xmpf (vsum) carries the typical 0.94 uA at 27 C and does not reach VREF.
.subckt vsum VDD VSS VREFC X
Iib d1 VSS 0.94e-6
xmpf d1 d1 VDD VDD sg13_hv_pmos w=4u l=4u ng=1
Bsrc VREFC VSS V = 0.97
Vx X VSS 0.6   ; node X, held against the power-up with VREFC and the buffer's x and d
.ends vsum
.subckt v25gen A B VSS
xra A B VSS rppd w=0.5e-6 l=58e-6 b=0
.ends v25gen
.subckt buf IN OUT VSS
Rb IN OUT 10k
Rx x VSS 1meg   ; node x of the deck's .nodeset
Rd d VSS 1meg   ; node d of the deck's .nodeset
.ends buf
