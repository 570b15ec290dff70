* buf_loop: buf alone as a unity-gain follower, Tian's probe (zero-valued Vprb, Iprb) from OUT to INN; pm_deg, ugf_khz at CL 10p 33p 100p
* corner (tt here): a run at another corner or bias replaces these six lines
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.temp 27
.param ibias=1.5u
.param cload=100p vac=1 iac=0
.options method=gear reltol=1e-4 rshunt=1e12
.include build/netlist/buf.spice

* bias fixture (block bench only): PB, PC as the core makes them, ideal sinks of {ibias} (1.5u typical, 0.9u low end)
Vdd VDD 0 {vdd}
XMB PB PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
IB PB 0 {ibias}
XMC PC PC VDD VDD sg13_hv_pmos w=1u l=6u ng=1 m=1
IC PC 0 {ibias}
* input: VREFC from the core's output impedance
Vin inx 0 0.95
Rin inx INP 100k
Vib VDD VDDB 0
X1 VDDB 0 INP INN OUT PB PC 0 VDDB buf
Vprb INN OUT dc 0 ac {vac}
Iprb 0 INN dc 0 ac {iac}
CL OUT 0 {cload}

.control
set num_threads=1
save all
op
let idd_ua=i(vib)*1e6
let offset_mv=(v(out)-v(inp))*1000
print idd_ua offset_mv
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(OUT)/v(INN) under voltage injection,
* Ti = -iy/ix under current injection, iy = -i(vprb) returning from OUT, ix = 1 + iy into INN
set pm_min=1000
foreach cl 10p 33p 100p
  alterparam cload=$cl
  alterparam vac=1
  alterparam iac=0
  reset
  ac dec 40 0.01 100e6
  set pv=$curplot
  alterparam vac=0
  alterparam iac=1
  reset
  ac dec 40 0.01 100e6
  let tv=-{$pv}.v(out)/{$pv}.v(inn)
  let iy=-i(vprb)
  let ti=-iy/(1+iy)
  let t=(tv*ti-1)/(tv+ti+2)
  let tdb=db(t)
  let tph=cph(t)*180/pi
  meas ac ugf_hz when tdb=0 fall=1
  meas ac phu_deg find tph when tdb=0 fall=1
  let pm=180+phu_deg
  let ugf_khz=ugf_hz/1e3
  let a0_db=tdb[0]
  let pm_deg_$cl=pm
  let ugf_khz_$cl=ugf_khz
  let a0_db_$cl=a0_db
  print pm_deg_$cl ugf_khz_$cl a0_db_$cl
  if pm < $pm_min
    set pm_min=$&pm
  end
end
let pm_deg=$pm_min
print pm_deg
.endc
.end
