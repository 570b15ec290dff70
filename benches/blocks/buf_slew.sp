* buf_slew: buf alone as a unity-gain follower into 100 pF; 0.55 V to 0.95 V input steps: slew_v_per_us (20-80 %), settle_us (1 %), idd_ua from the transient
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
Vdd VDD 0 {vdd}
XMB PB PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
IB PB 0 {ibias}
XMC PC PC VDD VDD sg13_hv_pmos w=1u l=6u ng=1 m=1
IC PC 0 {ibias}
* input: VREFC source through the core's output impedance, 100 ns edges
Vin inx 0 pwl(0 0.55 20u 0.55 20.1u 0.95 60u 0.95 60.1u 0.55 100u 0.55)
Rin inx INP 100k
Vib VDD VDDB 0
X1 VDDB 0 INP OUT OUT PB PC 0 VDDB buf
CL OUT 0 100p

.control
set num_threads=1
save v(out) i(vib)
tran 20n 100u
meas tran tr20 when v(out)=0.63 rise=1
meas tran tr80 when v(out)=0.87 rise=1
meas tran tf80 when v(out)=0.87 fall=1
meas tran tf20 when v(out)=0.63 fall=1
meas tran tr99 when v(out)=0.946 rise=1
meas tran tf99 when v(out)=0.554 fall=1
meas tran vout_hi find v(out) at=59u
meas tran idd_a avg i(vib) from=50u to=59u
let sr_rise_v_per_us=0.24/(tr80-tr20)/1e6
let sr_fall_v_per_us=0.24/(tf20-tf80)/1e6
let slew_v_per_us=min(sr_rise_v_per_us,sr_fall_v_per_us)
let settle_rise_us=(tr99-20.1u)*1e6
let settle_fall_us=(tf99-60.1u)*1e6
let idd_ua=idd_a*1e6
print sr_rise_v_per_us sr_fall_v_per_us slew_v_per_us settle_rise_us settle_fall_us idd_ua
.endc
.end
