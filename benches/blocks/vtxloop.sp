* vtxloop: the extractor's DC loop-transfer gain, current in to current out (project row vtx_loop_gain, DR-2)
* The mirror gate PB is held by a source Vpb and swept: the diode-side PMOS MPR then carries the
* loop's input current Iin, every PB copy follows it, and M1Vth returns Iout = f(VTHN(Iin)).
* (swept from 1.8 V to 3.0 V: the whole range at every corner.) Where Iin = Iout the loop closes; its gain there is dIout/dIin = (dIout/dVpb) / (dIin/dVpb).
* The core is drawn and extracted, so nothing inside it is probed: Iin is read from a copy of MPR and
* MPRC (same sizes, same gates, drain held at PB's voltage), and Iin - Iout is the current that Vpb
* takes from PB, where MPRC delivers Iin and MCV draws Iout.
.include ../../cells/alcvtref.spice
Vdd vdd 0 {vdd}
Vpb pb 0 2.4
* DF and X (vsum's replica follower, drawn in the core) at VSS: no current, N2 sees its gate
X1 vdd 0 pb pc n2 vthn sen iref i25 0 0 t4 t3 t2 t1 t0 core
Xsu vdd 0 pb pc sen startup
XMCOPY ccopy pb vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
XMCOPYC dcopy pc ccopy vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
Ecopy hold 0 pb 0 1
Vcopy dcopy hold 0
* the trim's diode side carries the typical Iref; its output into the triode's typical load
Iref iref 0 1.6u
Rload i25 0 400k
Vhi thi 0 {vdd}
Rt4 thi t4 10k
Rt3 0 t3 10k
Rt2 0 t2 10k
Rt1 0 t1 10k
Rt0 0 t0 10k
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save i(vcopy) i(vpb)
dc Vpb 1.8 3.0 0.002
let iin = i(vcopy)
let excess = i(vpb)
let iout = iin - excess
let gain = deriv(iout) / deriv(iin)
meas dc vclose when excess = 0 cross=1
meas dc icore find iout when excess = 0 cross=1
meas dc loop_gain find gain when excess = 0 cross=1
let icore_ua = icore * 1e6
print icore_ua vclose loop_gain
.endc
.end
