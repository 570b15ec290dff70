* line: |Vref(3.6 V) - Vref(3.0 V)| at 27 C, code 16 (row line_reg)
* Taken from a slow supply ramp, not a DC sweep: the whole circuit's DC operating point is not
* reliable in ngspice with the kit's PSP (failures.md 13), while its transient settles. The supply
* powers up to 3.0 V in 10 us, holds to 600 us, rises to 3.6 V over 500 us (1.2 mV/us, slow to
* every loop here) and holds again. Each plateau must be quiet over its last 50 us.
.include ../cells/alcvtref.spice
.include icore_window.inc
Vdd vdd 0 PWL(0 0 10u 3.0 600u 3.0 1100u 3.6 1600u 3.6)
Rsup vdd vdd_ic 1
X1 vdd_ic 0 vref t4 t3 t2 t1 t0 alcvtref
Cl vref 0 100p
* code 16: T4 at the supply, the others low, each through 10 kohm
Rt4 vdd t4 10k
Rt3 0 t3 10k
Rt2 0 t2 10k
Rt1 0 t1 10k
Rt0 0 t0 10k
.options method=gear reltol=1e-4 rshunt=1e12
.tran 0.5u 1600u
.control
set num_threads=1
save v(vref) v(ityp) @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]
run
meas tran v30 find v(vref) at=590u
meas tran v36 find v(vref) at=1590u
meas tran pp30 pp v(vref) from=550u to=600u
meas tran pp36 pp v(vref) from=1550u to=1600u
meas tran i30 find @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids] at=590u
meas tran i36 find @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids] at=1590u
meas tran ityp27 find v(ityp) at=590u
let icore_ua = i36 * 1e6
let pp_uv = pp30 * 1e6
if pp36 gt pp30
  let pp_uv = pp36 * 1e6
end
print icore_ua pp_uv
if (i30 / ityp27 gt 0.5) & (i30 / ityp27 lt 2) & (i36 / ityp27 gt 0.5) & (i36 / ityp27 lt 2) & (pp_uv lt 100)
  let dvref_mv = abs(v36 - v30) * 1000
  print dvref_mv
else
  echo "core current out of its window, or VREF not settled on a plateau: no figure"
end
.endc
.end
