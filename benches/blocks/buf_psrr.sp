* buf_psrr: buf alone as a unity-gain follower into 100 pF; supply rejection psrr_db at 100 kHz and psrr_dc_db at 1 Hz, DC line, offset_mv at -40 27 125 C, idd_ua
* corner (tt here): a run at another corner or bias replaces these six lines
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.temp 27
.param ibias=1.5u
.options method=gear reltol=1e-4 rshunt=1e12
.include build/netlist/buf.spice

* bias fixture (block bench only): PB, PC as the core makes them, ideal sinks of {ibias} (1.5u typical, 0.9u low end)
Vdd VDD 0 {vdd} ac 1
XMB PB PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
IB PB 0 {ibias}
XMC PC PC VDD VDD sg13_hv_pmos w=1u l=6u ng=1 m=1
IC PC 0 {ibias}
* input: VREFC from the core's output impedance, held still (the buffer's own rejection)
Vin inx 0 0.95
Rin inx INP 100k
Vib VDD VDDB 0
X1 VDDB 0 INP OUT OUT PB PC 0 VDDB buf
CL OUT 0 100p

.control
set num_threads=1
save v(out) v(inp) i(vib)
op
let idd_ua=i(vib)*1e6
print idd_ua
ac dec 20 1 10e6
let g=db(v(out))
meas ac g_100k_db find g at=100e3
meas ac g_1hz_db find g at=1
let psrr_db=-g_100k_db
let psrr_dc_db=-g_1hz_db
print psrr_db psrr_dc_db
* DC line over the supply range, input still (zero here means under the solver's resolution, about 1 uV)
dc Vdd 2.95 3.65 0.05
meas dc vout_30 find v(out) at=3.0
meas dc vout_36 find v(out) at=3.6
let line_mv_per_v=abs(vout_36-vout_30)/0.6*1000
print line_mv_per_v
* offset VOUT - VINP over temperature (drift counts in the TC budget)
dc temp -40 125 1
let off=(v(out)-v(inp))*1000
meas dc offset_mv_m40 find off at=-40
meas dc offset_mv_27 find off at=27
meas dc offset_mv_125 find off at=125
meas dc off_max max off
meas dc off_min min off
let offset_drift_uv=(off_max-off_min)*1000
let offset_drift_ppm=(off_max-off_min)/1000/0.95/165*1e6
print offset_drift_uv offset_drift_ppm
.endc
.end
