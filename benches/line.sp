* line: |Vref(3.6 V) - Vref(3.0 V)| at 27 C, code 16 (row line_reg)
.include ../cells/alcvtref.spice
.include icore_window.inc
Vdd vdd 0 {vdd}
Rsup vdd vdd_ic 1
X1 vdd_ic 0 vref t4 t3 t2 t1 t0 alcvtref
Cl vref 0 100p
* code 16: T4 high, the others low, each through 10 kohm
Vhi thi 0 {vdd}
Rt4 thi t4 10k
Rt3 0 t3 10k
Rt2 0 t2 10k
Rt1 0 t1 10k
Rt0 0 t0 10k
.options method=gear reltol=1e-4 rshunt=1e12
* Initial guesses for the buffer's first-stage nodes and its output. From a cold start Newton begins
* with the follower's feedback input at 0 V, the loop railed and the cascode nodes between off devices
* free to run away (the kit's PSP has no voltage limiting); the solution does not depend on them.
.nodeset v(x1.xi.xbuf.x)=0.6 v(x1.xi.xbuf.d)=0.9 v(vref)=0.7
.control
set num_threads=1
save v(vref) v(ityp) @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]
* swept down: the first point at 3.61 V converged at every corner, the one at 2.99 V not at ff
dc Vdd 3.61 2.99 -0.01
meas dc v30 find v(vref) at=3.0
meas dc v36 find v(vref) at=3.6
let icore = @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]
let ratio = icore / v(ityp)
let icore_ua = mean(icore) * 1e6
print icore_ua
if (vecmin(ratio) > 0.5) & (vecmax(ratio) < 2)
  let dvref_mv = abs(v36 - v30) * 1000
  print dvref_mv
else
  echo "core current out of its window: no figure"
end
.endc
.end
