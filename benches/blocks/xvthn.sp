* xvthn: change of X - VTHN, the replica follower's error, over -40..125 C and codes 0 and 31 (project row x_vthn, DR-4)
* The follower in vsum must copy VTHN whatever the network current (code, temperature). A constant
* X - VTHN only shifts Vref; what the slope trim can't take out is its change with temperature and code.
* Each code is swept from 125 C down in 5 C steps (small steps let the DC solution follow).
.include ../../cells/alcvtref.spice
.include ../icore_window.inc
Vdd vdd 0 {vdd}
Rsup vdd vdd_ic 1
X1 vdd_ic 0 vref t4 t3 t2 t1 t0 alcvtref
Cl vref 0 100p
* trim pins, each through 10 kohm; code 0 first, then every pin high for code 31
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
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
* a transient operating point of 100 us, as the bench scripts run it (failures.md 44): ngspice's
* 10 us left the first point, 125 C, unsettled by 0.4 mV of X
optran 1 1 1 0.2u 100u 0
save v(x1.xi.x) v(x1.xi.vthn) v(ityp) @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]
dc temp 125 -40 -5
let dx0 = (v(x1.xi.x) - v(x1.xi.vthn)) * 1000
let ratio0 = @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids] / v(ityp)
let vhigh = @vdd[dc]
* reset drops both alter and the save list, so it comes first
reset
save v(x1.xi.x) v(x1.xi.vthn) v(ityp) @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]
alter Vb4 dc = $&vhigh
alter Vb3 dc = $&vhigh
alter Vb2 dc = $&vhigh
alter Vb1 dc = $&vhigh
alter Vb0 dc = $&vhigh
dc temp 125 -40 -5
let dx31 = (v(x1.xi.x) - v(x1.xi.vthn)) * 1000
let ratio31 = @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids] / v(ityp)

* span of X - VTHN over both sweeps
let dx_max = vecmax(dc1.dx0)
let dx_min = vecmin(dc1.dx0)
if vecmax(dx31) gt dx_max
  let dx_max = vecmax(dx31)
end
if vecmin(dx31) lt dx_min
  let dx_min = vecmin(dx31)
end
let ratio_min = vecmin(dc1.ratio0)
let ratio_max = vecmax(dc1.ratio0)
if vecmin(ratio31) lt ratio_min
  let ratio_min = vecmin(ratio31)
end
if vecmax(ratio31) gt ratio_max
  let ratio_max = vecmax(ratio31)
end
let icore_ua = mean(@n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]) * 1e6
let dx_mid_mv = (dx_max + dx_min) / 2
let dx0_hot = dc1.dx0[0]
let dx0_cold = dc1.dx0[length(dc1.dx0)-1]
let dx31_hot = dx31[0]
let dx31_cold = dx31[length(dx31)-1]
* X - VTHN at 25 C, code 0 (swept down from 125 C in 5 C steps): its spread over mismatch samples
let dx25_mv = dc1.dx0[20]
print icore_ua dx_mid_mv dx0_hot dx0_cold dx31_hot dx31_cold dx25_mv

* what the slope trim can't take out: the bow about the end-to-end line, and the change with code
let n = length(dx31)
let k = vector(n) / (n - 1)
let bow0 = abs(dc1.dx0 - (dx0_hot + (dx0_cold - dx0_hot) * k))
let bow31 = abs(dx31 - (dx31_hot + (dx31_cold - dx31_hot) * k))
let by_code = abs(dx31 - dc1.dx0)
let dx_span_mv = dx_max - dx_min
print dx_span_mv
if (ratio_min > 0.5) & (ratio_max < 2)
  let dx_bow_mv = vecmax(bow0)
  if vecmax(bow31) gt dx_bow_mv
    let dx_bow_mv = vecmax(bow31)
  end
  let dx_code_mv = vecmax(by_code)
  print dx_bow_mv dx_code_mv
else
  echo "core current out of its window: no figure"
end
.endc
.end
