* loop: the buffer's loop gain by Tian's probe in its feedback path, load {cload} (row phase_margin)
* Probe: Vi (zero-valued) from VREF (loop side L, the buffer's output) to FB (side R, its inverting input);
* Ii (zero-valued) injects into VREF. Run 1: Vi ac 1 gives v1 = v(vref). Run 2: Ii ac 1 gives
* i2 = the current through Vi from VREF to FB. Loop gain T = -(v1 + i2) / (1 + v1 + i2)
* (Middlebrook's double injection, equal to Tian's result for this probe); pm_deg = 180 + phase(T) at |T| = 1.
.include ../cells/alcvtref.spice
.include icore_window.inc
.param cload=100p
Vdd vdd 0 {vdd}
Rsup vdd vdd_ic 1
X1 vdd_ic 0 vref fb t4 t3 t2 t1 t0 alcvtref_open
Vi fb vref dc 0 ac 0
Ii 0 vref dc 0 ac 0
Cl vref 0 {cload}
Vhi thi 0 {vdd}
Rt4 thi t4 10k
Rt3 0 t3 10k
Rt2 0 t2 10k
Rt1 0 t1 10k
Rt0 0 t0 10k
.options method=gear reltol=1e-4 rshunt=1e12
* Initial guesses for the buffer's first-stage nodes, its output, VREFC and VTHN. From a cold start Newton begins
* with the follower's feedback input at 0 V, the loop railed and the cascode nodes between off devices
* free to run away (the kit's PSP has no voltage limiting); at ss MOS with bcs passives the
* operating point was not found without the last two. The solution does not depend on them.
.nodeset v(x1.xbuf.x)=0.6 v(x1.xbuf.d)=0.9 v(vref)=0.7 v(x1.vrefc)=0.7 v(x1.vthn)=0.55
.control
set num_threads=1
save v(vref) i(vi) v(ityp) @n.x1.xsum.xmpf.nsg13_hv_pmos[ids]
op
let icore = @n.x1.xsum.xmpf.nsg13_hv_pmos[ids]
let ratio = icore / v(ityp)
let icore_ua = icore * 1e6
print icore_ua
if (ratio > 0.5) & (ratio < 2)
  set core_ok = 1
end
alter @vi[acmag] = 1
alter @ii[acmag] = 0
ac dec 50 10 100meg
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 50 10 100meg
let v1 = ac1.v(vref)
let i2 = -i(vi)
let tl = -(v1 + i2) / (1 + v1 + i2)
let tmag = db(tl)
let tph = 180 * cph(tl) / pi
meas ac ugf_hz when tmag = 0 fall=1
meas ac ph_ugf find tph when tmag = 0 fall=1
meas ac dc_gain_db find tmag at=10
if $?core_ok
  let pm_deg = 180 + ph_ugf
  print pm_deg ugf_hz dc_gain_db
  * loop gain for the datasheet, left only by a run with a figure
  set wr_singlescale
  set wr_vecnames
  wrdata loop.txt tmag tph
else
  echo "core current out of its window: no figure"
end
.endc
.end
