* psrr: supply rejection at 100 kHz with 100 pF on VREF, code 16 (row psrr)
.include ../cells/alcvtref.spice
.include icore_window.inc
Vdd vdd 0 dc {vdd} ac 1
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
* Initial guesses for the buffer's first-stage nodes and its output. From a cold start Newton begins
* with the follower's feedback input at 0 V, the loop railed and the cascode nodes between off devices
* free to run away (the kit's PSP has no voltage limiting); the solution does not depend on them.
.nodeset v(x1.xi.xbuf.x)=0.6 v(x1.xi.xbuf.d)=0.9 v(vref)=0.7
.control
set num_threads=1
save v(vref) v(ityp) @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]
op
let icore = @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]
let ratio = icore / v(ityp)
let icore_ua = icore * 1e6
print icore_ua
if (ratio > 0.5) & (ratio < 2)
  set core_ok = 1
end
ac dec 20 10 10meg
meas ac gain_dc find vdb(vref) at=10
meas ac gain_100k find vdb(vref) at=100k
if $?core_ok
  let psrr_db = -gain_100k
  let psrr_dc_db = -gain_dc
  print psrr_db psrr_dc_db
  * rejection curve for the datasheet, left only by a run with a figure
  let rejection_db = -vdb(vref)
  set wr_singlescale
  set wr_vecnames
  wrdata psrr.txt rejection_db
else
  echo "core current out of its window: no figure"
end
.endc
.end
