* xvthn: X - VTHN, the replica follower's error, at code {code}, -40..125 C (project row x_vthn, DR-4)
* The follower in vsum must copy VTHN whatever the network current (code, temperature).
* Swept from 125 C down in 5 C steps (small steps let the DC solution follow); -40 and 125 C are judged.
.include ../../cells/alcvtref.spice
.include ../icore_window.inc
.param code=0
Vdd vdd 0 {vdd}
Rsup vdd vdd_ic 1
X1 vdd_ic 0 vref t4 t3 t2 t1 t0 alcvtref
Cl vref 0 100p
* trim pins from the code, each through 10 kohm
Vb4 b4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vb3 b3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vb2 b2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vb1 b1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb0 b0 0 {vdd * (code - 2 * floor(code / 2))}
Rt4 b4 t4 10k
Rt3 b3 t3 10k
Rt2 b2 t2 10k
Rt1 b1 t1 10k
Rt0 b0 t0 10k
.options method=gear reltol=1e-4 rshunt=1e12
* Initial guesses for the buffer's first-stage nodes (Newton gets lost there at a cold start;
* the solution does not depend on them).
.nodeset v(x1.xi.xbuf.x)=0.6 v(x1.xi.xbuf.d)=0.9
.control
set num_threads=1
save v(x1.xi.xsum.x) v(x1.xi.vthn) v(ityp) @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]
dc temp 125 -40 -5
let dxall = abs(v(x1.xi.xsum.x) - v(x1.xi.vthn)) * 1000
let nn = length(dxall)
let dx = vector(2)
let dx[0] = dxall[0]
let dx[1] = dxall[nn-1]
let ratio = @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids] / v(ityp)
let icore_ua = mean(@n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]) * 1e6
print icore_ua
if (vecmin(ratio) > 0.5) & (vecmax(ratio) < 2)
  let dx_mv = vecmax(dx)
  print dx_mv
else
  echo "core current out of its window: no figure"
end
.endc
.end
