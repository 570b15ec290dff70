* brownout: VREF through a 20 us dip of the supply to 1.5 V and back, code 16 (rows brownout_peak, brownout_settle, brownout_edges)
* VDD comes up in 10 us and falls at 400 us to 1.5 V in 1 us; it is back at {vdd} at 422 us.
* Final value: VREF 550 us after that. The gates are those of startup.sp: no figure unless the core
* current is in its window, VREF follows VREFC within 20 mV, and VREFC and X move by under 1 mV
* peak to peak over the last 50 us. Release edges of the ready gate are counted from the dip's start.
* VREF while held is taken from the supply's return (421 us) to the last release edge, or at the
* last held point when the gate lets go earlier: at the dip's start the gate takes hold of the
* running VREF, and its pull-down needs a microsecond or two.
.include ../cells/alcvtref.spice
.include icore_window.inc
Vdd vdd 0 pwl(0 0 10u {vdd} 400u {vdd} 401u 1.5 421u 1.5 422u {vdd})
Rsup vdd vdd_ic 1
X1 vdd_ic 0 vref t4 t3 t2 t1 t0 alcvtref
Cl vref 0 100p
Rt4 vdd_ic t4 10k
Rt3 0 t3 10k
Rt2 0 t2 10k
Rt1 0 t1 10k
Rt0 0 t0 10k
.options method=gear reltol=1e-4 rshunt=1e12
.tran 0.2u 972u
.control
set num_threads=1
save v(vdd_ic) v(vref) v(ityp) v(x1.xi.vrefc) v(x1.xi.x) v(x1.xi.hold) @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]
run
let nn = length(time)
meas tran v50 find v(vref) at=472u
meas tran vfin find v(vref) at=972u
meas tran vrefc_fin find v(x1.xi.vrefc) at=972u
meas tran ityp_end find v(ityp) at=972u
meas tran vrefc_pp pp v(x1.xi.vrefc) from=922u to=972u
meas tran x_pp pp v(x1.xi.x) from=922u to=972u
meas tran vref_max max v(vref) from=400u to=972u
let vrefc_pp_mv = vrefc_pp * 1000
let x_pp_mv = x_pp * 1000
let icore = @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids][nn-1]
let icore_ua = icore * 1e6
let ratio = icore / ityp_end
let track_mv = abs(vfin - vrefc_fin) * 1000
print icore_ua vfin track_mv vrefc_pp_mv x_pp_mv

* release edges from the dip's start on
let release_ok = 0
let idx = vector(nn)
let k0 = nn - vecmax((time ge 400u) * (nn - idx))
let held = v(x1.xi.hold) gt v(vdd_ic) / 2
* Points before k0 take the state at k0: the gate is normally released there, and that is no edge.
let gate = held * (idx ge k0) + held[k0] * (idx lt k0)
let edge = gate[0, nn - 2] and not gate[1, nn - 1]
let release_edges = floor(mean(edge) * (nn - 1) + 0.5)
* Left at 0 when HOLD is missing (the lines above then fail).
let release_ok = (length(edge) eq nn - 1) & (k0 lt nn)

* supply at the last release edge, VREF from the supply's return to it
if release_ok
  if release_edges gt 0
    let klast = vecmax(edge * (idx[0, nn - 2] + 1))
    let kbefore = klast - 1
    let dhold = v(x1.xi.hold) - v(vdd_ic) / 2
    let ready_vdd = v(vdd_ic)[kbefore] + (v(vdd_ic)[klast] - v(vdd_ic)[kbefore]) * dhold[kbefore] / (dhold[kbefore] - dhold[klast])
    let kreturn = nn - vecmax((time ge 421u) * (nn - idx))
    if kreturn gt kbefore
      let kreturn = kbefore
    end
    let vref_held_mv = vecmax(v(vref)[kreturn, kbefore]) * 1000
  end
end

if (ratio > 0.5) & (ratio < 2) & (track_mv < 20) & (vrefc_pp_mv < 1) & (x_pp_mv < 1)
  let brownout_peak_pct = (vref_max - vfin) / vfin * 100
  let brownout_err_pct = abs(v50 - vfin) / vfin * 100
  print brownout_peak_pct brownout_err_pct
  if release_ok
    print release_edges
    if release_edges gt 0
      print vref_held_mv ready_vdd
    else
      echo "the gate did not hold during the dip: no vref_held_mv, no ready_vdd"
    end
  else
    echo "HOLD unread: no release figures"
  end
else
  echo "core current out of its window, VREF not following VREFC, or VREFC or X not quiet: no figure"
end
.endc
.end
