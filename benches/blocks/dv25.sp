* dv25: sign and size of dV25/dT at 27 C, code 16 (project row v25_slope, design review DR-1)
* V25 = VREFC - X, the voltage across the triode; a 2 C step about 27 C of the whole circuit, reached
* from 125 C in 1 C steps (small steps let the DC solution follow).
.include ../../cells/alcvtref.spice
.include ../icore_window.inc
Vdd vdd 0 {vdd}
Rsup vdd vdd_ic 1
X1 vdd_ic 0 vref t4 t3 t2 t1 t0 alcvtref
Cl vref 0 100p
Vhi thi 0 {vdd}
Rt4 thi t4 10k
Rt3 0 t3 10k
Rt2 0 t2 10k
Rt1 0 t1 10k
Rt0 0 t0 10k
.options method=gear reltol=1e-4 rshunt=1e12
* Initial guesses for the buffer's first-stage nodes (Newton gets lost there at a cold start;
* the solution does not depend on them).
.nodeset v(x1.xi.xbuf.x)=0.6 v(x1.xi.xbuf.d)=0.9
.control
set num_threads=1
* a transient operating point of 100 us, as the bench scripts run it (failures.md 44): ngspice's
* 10 us left the first point, 125 C, unsettled by 0.4 mV of X
optran 1 1 1 0.2u 100u 0
save v(x1.xi.vrefc) v(x1.xi.x) v(ityp) @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]
dc temp 125 26 -1
let v25 = v(x1.xi.vrefc) - v(x1.xi.x)
meas dc v25a find v25 at=26
meas dc v25b find v25 at=28
meas dc v25_27 find v25 at=27
let ratio = @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids] / v(ityp)
* the window is judged over the whole sweep, 125 C down to 26 C
let icore_ua = mean(@n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]) * 1e6
print icore_ua
if (vecmin(ratio) > 0.5) & (vecmax(ratio) < 2)
  let dv25_uv_per_k = (v25b - v25a) / 2 * 1e6
  let v25_mv = v25_27 * 1000
  print dv25_uv_per_k v25_mv
else
  echo "core current out of its window: no figure"
end
.endc
.end
