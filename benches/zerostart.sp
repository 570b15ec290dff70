* zerostart: |Vref - final| 50 us after release from the zero-current state, code 16 (row startup_zero)
* VDD is at its value from the start; the mirror gates PB, PC start at VDD and N2, VTHN, VREF at 0
* (no current anywhere in the core), released at t = 0. Final value: VREF 500 us later.
* No uic: with the kit's compiled MOS models uic does not hold the .ic values (PB started at
* 1.04 V). Without it the operating point is solved with the .ic nodes held, then released.
* No figure unless the first point is that state (PB, PC within 50 mV of VDD; N2, VTHN under
* 50 mV), or when the buffer does not follow VREFC at the end (20 mV or more apart), or when
* VREFC or X moves by 1 mV or more peak to peak over the last 50 us (a limit cycle in vsum).
.include ../cells/alcvtref.spice
.include icore_window.inc
Vdd vdd 0 {vdd}
Rsup vdd vdd_ic 1
X1 vdd_ic 0 vref t4 t3 t2 t1 t0 alcvtref
Cl vref 0 100p
Rt4 vdd_ic t4 10k
Rt3 0 t3 10k
Rt2 0 t2 10k
Rt1 0 t1 10k
Rt0 0 t0 10k
.ic v(vdd_ic)={vdd} v(x1.xi.pb)={vdd} v(x1.xi.pc)={vdd} v(x1.xi.n2)=0 v(x1.xi.vthn)=0 v(vref)=0
.options method=gear reltol=1e-4 rshunt=1e12
.tran 0.2u 550u
.control
set num_threads=1
save v(vref) v(ityp) v(vdd_ic) v(x1.xi.pb) v(x1.xi.pc) v(x1.xi.n2) v(x1.xi.vthn) v(x1.xi.vrefc) v(x1.xi.x) @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]
run
meas tran v50 find v(vref) at=50u
meas tran vfin find v(vref) at=550u
meas tran vrefc_fin find v(x1.xi.vrefc) at=550u
meas tran icore find @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids] at=550u
meas tran ityp_end find v(ityp) at=550u
meas tran vrefc_pp pp v(x1.xi.vrefc) from=500u to=550u
meas tran x_pp pp v(x1.xi.x) from=500u to=550u
let vrefc_pp_mv = vrefc_pp * 1000
let x_pp_mv = x_pp * 1000
let icore_ua = icore * 1e6
let ratio = icore / ityp_end

* zero state at the first point
let pb_start_mv = (v(vdd_ic)[0] - v(x1.xi.pb)[0]) * 1000
let pc_start_mv = (v(vdd_ic)[0] - v(x1.xi.pc)[0]) * 1000
let n2_start_mv = v(x1.xi.n2)[0] * 1000
let vthn_start_mv = v(x1.xi.vthn)[0] * 1000
let zero_ok = (abs(pb_start_mv) lt 50) & (abs(pc_start_mv) lt 50) & (abs(n2_start_mv) lt 50) & (abs(vthn_start_mv) lt 50)
print pb_start_mv pc_start_mv n2_start_mv vthn_start_mv

let track_mv = abs(vfin - vrefc_fin) * 1000
print icore_ua vfin track_mv vrefc_pp_mv x_pp_mv
if zero_ok = 0
  echo "the first point is not the zero-current state: no figure"
end
if zero_ok & (ratio > 0.5) & (ratio < 2) & (track_mv < 20) & (vrefc_pp_mv < 1) & (x_pp_mv < 1)
  let settle_err_pct = abs(v50 - vfin) / vfin * 100
  print settle_err_pct
else
  echo "core current out of its window, VREF not following VREFC, or VREFC or X not quiet: no figure"
end
.endc
.end
