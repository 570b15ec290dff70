* iref: v25gen's Iref*R against the stack's own source-gate voltage (project row iref_vthp, DR-5)
* With every stack PMOS in its own well, Iref*R = Vsg1 + Vsg2 - Vsg3 = Vsg1 - (Vov3 - Vov2), so the ratio
* to Vsg1 (MS1, body at its source in any well plan) sits just under 1. A well shared by MS2 and M3 adds
* MS2's body effect to Iref*R and lifts the ratio well above 1.
.include ../../cells/alcvtref.spice
.include ../icore_window.inc
Vdd vdd 0 {vdd}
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
save v(vdd_ic) v(x1.xi.xv25.s3) v(x1.xi.xv25.g1) v(ityp) @n.x1.xi.xv25.xm3.nsg13_hv_pmos[ids] @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]
op
let iref_a = abs(@n.x1.xi.xv25.xm3.nsg13_hv_pmos[ids])
let vr = v(vdd_ic) - v(x1.xi.xv25.s3)
let vsg1 = v(vdd_ic) - v(x1.xi.xv25.g1)
let ratio = @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids] / v(ityp)
let icore_ua = @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids] * 1e6
let iref_ua = iref_a * 1e6
let vr_mv = vr * 1000
let vsg1_mv = vsg1 * 1000
print icore_ua iref_ua vr_mv vsg1_mv
if (ratio > 0.5) & (ratio < 2)
  let iref_vthp_ratio = vr / vsg1
  print iref_vthp_ratio
else
  echo "core current out of its window: no figure"
end
.endc
.end
