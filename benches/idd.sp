* idd: supply current after power-up, code 16 (row idd): mean of the supply current over
* 400..500 us after a 10 us ramp, from a transient (an operating point of a self-biased core
* can silently fall back to a transient one and leave it unstarted).
.include ../cells/alcvtref.spice
.include icore_window.inc
Vdd vdd 0 pwl(0 0 10u {vdd})
Rsup vdd vdd_ic 1
X1 vdd_ic 0 vref t4 t3 t2 t1 t0 alcvtref
Cl vref 0 100p
Rt4 vdd_ic t4 10k
Rt3 0 t3 10k
Rt2 0 t2 10k
Rt1 0 t1 10k
Rt0 0 t0 10k
.options method=gear reltol=1e-4 rshunt=1e12
.tran 0.5u 500u
.control
set num_threads=1
save i(vdd) v(vref) v(ityp) @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]
run
meas tran isup avg i(vdd) from=400u to=500u
meas tran icore find @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids] at=500u
meas tran ityp_end find v(ityp) at=500u
let icore_ua = icore * 1e6
let ratio = icore / ityp_end
print icore_ua
if (ratio > 0.5) & (ratio < 2)
  let idd_ua = abs(isup) * 1e6
  print idd_ua
else
  echo "core current out of its window: no figure"
end
.endc
.end
