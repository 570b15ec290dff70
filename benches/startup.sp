* startup: |Vref - final| 50 us after the end of a {tramp} supply ramp, code 16 (rows startup_10us, startup_1ms, vref_overshoot, ready_vdd, release_edges, vref_held)
* The trim pins are tied to the ramping supply or to ground through 10 kohm, as on the chip.
* Final value: VREF 500 us later, when every node has settled. A final state in which the
* buffer does not follow its input (|VREF - VREFC| of 20 mV or more) is no start: no figure.
* Nor is an end in which VREFC or X still moves by 1 mV or more peak to peak over the last 50 us:
* a limit cycle in vsum hides behind the buffer and its 100 pF.
* The same run gives VREF's overshoot and the ready gate's release (held while HOLD is above VDD / 2),
* counted from the moment VDD first reaches 1.0 V; below about 0.6 V the gate's levels mean nothing.
.include ../cells/alcvtref.spice
.include icore_window.inc
.param tramp=10u
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
* the ramp time as a voltage, for the measures in .control (1 V per second, on no node of the circuit)
Vtr trn 0 {tramp}
Rtr trn 0 1meg
Rsup vdd vdd_ic 1
X1 vdd_ic 0 vref t4 t3 t2 t1 t0 alcvtref
Cl vref 0 100p
Rt4 vdd_ic t4 10k
Rt3 0 t3 10k
Rt2 0 t2 10k
Rt1 0 t1 10k
Rt0 0 t0 10k
.options method=gear reltol=1e-4 rshunt=1e12
.tran 0.2u {tramp + 550u}
.control
set num_threads=1
save v(vdd) v(vdd_ic) v(vref) v(ityp) v(x1.xi.vrefc) v(x1.xi.x) v(x1.xi.hold) v(trn) @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]
run
let nn = length(time)
let t50 = v(trn)[0] + 50u
let tend = v(trn)[0] + 550u
meas tran v50 find v(vref) at=$&t50
meas tran vfin find v(vref) at=$&tend
meas tran vrefc_fin find v(x1.xi.vrefc) at=$&tend
meas tran ityp_end find v(ityp) at=$&tend
let tquiet = tend - 50u
meas tran vrefc_pp pp v(x1.xi.vrefc) from=$&tquiet to=$&tend
meas tran x_pp pp v(x1.xi.x) from=$&tquiet to=$&tend
let vrefc_pp_mv = vrefc_pp * 1000
let x_pp_mv = x_pp * 1000
let icore = @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids][nn-1]
let icore_ua = icore * 1e6
let ratio = icore / ityp_end
let track_mv = abs(vfin - vrefc_fin) * 1000
print icore_ua vfin track_mv vrefc_pp_mv x_pp_mv

* overshoot over the whole run
meas tran vref_max max v(vref) from=0 to=$&tend
let vref_overshoot_pct = (vref_max - vfin) / vfin * 100

* release edges from VDD = 1.0 V on
let release_ok = 0
let idx = vector(nn)
let k0 = nn - vecmax((v(vdd_ic) ge 1.0) * (nn - idx))
let held = v(x1.xi.hold) gt v(vdd_ic) / 2
* Points before k0 count as held, so a gate already released at k0 makes one edge there.
let gate = held or (idx lt k0)
let edge = gate[0, nn - 2] and not gate[1, nn - 1]
let release_edges = floor(mean(edge) * (nn - 1) + 0.5)
* Left at 0 when HOLD is missing (the lines above then fail) or VDD never reaches 1.0 V.
let release_ok = (length(edge) eq nn - 1) & (k0 lt nn)

* supply at the last release edge, VREF while held
if release_ok
  if release_edges gt 0
    let klast = vecmax(edge * (idx[0, nn - 2] + 1))
    let kbefore = klast - 1
    let dhold = v(x1.xi.hold) - v(vdd_ic) / 2
    if dhold[kbefore] gt 0
      let ready_vdd = v(vdd_ic)[kbefore] + (v(vdd_ic)[klast] - v(vdd_ic)[kbefore]) * dhold[kbefore] / (dhold[kbefore] - dhold[klast])
    else
      let ready_vdd = v(vdd_ic)[klast]
    end
    if kbefore lt k0
      let kbefore = k0
    end
    let vref_held_mv = vecmax(v(vref)[k0, kbefore]) * 1000
  end
end

if (ratio > 0.5) & (ratio < 2) & (track_mv < 20) & (vrefc_pp_mv < 1) & (x_pp_mv < 1)
  let settle_err_pct = abs(v50 - vfin) / vfin * 100
  print settle_err_pct vref_overshoot_pct
  if release_ok
    print release_edges
    if release_edges gt 0
      print vref_held_mv ready_vdd
    else
      echo "the buffer is never released: no vref_held_mv, no ready_vdd"
    end
  else
    echo "HOLD unread or VDD never at 1.0 V: no release figures"
  end
  * waveforms for the datasheet, left only by a run with a figure
  set wr_singlescale
  set wr_vecnames
  wrdata startup.txt v(vdd) v(vref)
else
  echo "core current out of its window, VREF not following VREFC, or VREFC or X not quiet: no figure"
end
.endc
.end
