* startup: |Vref - final| 50 us after the end of a {tramp} supply ramp, code 16 (rows startup_10us, startup_1ms)
* The trim pins are tied to the ramping supply or to ground through 10 kohm, as on the chip.
* Final value: VREF 500 us later, when every node has settled. A final state in which the
* buffer does not follow its input (|VREF - VREFC| of 20 mV or more) is no start: no figure.
* Nor is an end in which VREFC or X still moves by 1 mV or more peak to peak over the last 50 us:
* a limit cycle in vsum hides behind the buffer and its 100 pF.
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
save v(vdd) v(vref) v(ityp) v(x1.xi.vrefc) v(x1.xi.xsum.x) v(trn) @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]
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
meas tran x_pp pp v(x1.xi.xsum.x) from=$&tquiet to=$&tend
let vrefc_pp_mv = vrefc_pp * 1000
let x_pp_mv = x_pp * 1000
let icore = @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids][nn-1]
let icore_ua = icore * 1e6
let ratio = icore / ityp_end
let track_mv = abs(vfin - vrefc_fin) * 1000
print icore_ua vfin track_mv vrefc_pp_mv x_pp_mv
if (ratio > 0.5) & (ratio < 2) & (track_mv < 20) & (vrefc_pp_mv < 1) & (x_pp_mv < 1)
  let settle_err_pct = abs(v50 - vfin) / vfin * 100
  print settle_err_pct
  * waveforms for the datasheet, left only by a run with a figure
  set wr_singlescale
  set wr_vecnames
  wrdata startup.txt v(vdd) v(vref)
else
  echo "core current out of its window, VREF not following VREFC, or VREFC or X not quiet: no figure"
end
.endc
.end
