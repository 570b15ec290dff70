* iref: v25gen's current against |Vthp|/R at the corner (project row iref_vthp, DR-5)
* Iref = (|Vthp| + 2 Vov - Vov3) / R with every stack PMOS in its own well: the voltage across R
* is held to |Vthp| of a same-size PMOS in its own well at the constant-current threshold
* (0.1 uA per square: 1 uA at W/L = 10), a bench-only device MREF. Also Iref's TC about the corner.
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
* threshold reference: a diode-connected PMOS, own well, at 1 uA
XMREF gref gref sref sref sg13_hv_pmos w=20u l=2u ng=1 m=1
Vsref sref 0 {vdd}
Iref gref 0 1u
.options method=gear reltol=1e-4 rshunt=1e12
* Initial guesses for the buffer's first-stage nodes (Newton gets lost there at a cold start;
* the solution does not depend on them).
.nodeset v(x1.xi.xbuf.x)=0.6 v(x1.xi.xbuf.d)=0.9
.control
set num_threads=1
save v(vdd_ic) v(x1.xi.xv25.s3) v(sref) v(gref) v(ityp) @n.x1.xi.xv25.xm3.nsg13_hv_pmos[ids] @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids]
op
let iref_a = abs(@n.x1.xi.xv25.xm3.nsg13_hv_pmos[ids])
let vr = v(vdd_ic) - v(x1.xi.xv25.s3)
let vthp = v(sref) - v(gref)
let ratio = @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids] / v(ityp)
let icore_ua = @n.x1.xi.xsum.xmpf.nsg13_hv_pmos[ids] * 1e6
let iref_ua = iref_a * 1e6
let vr_mv = vr * 1000
let vthp_mv = vthp * 1000
print icore_ua iref_ua vr_mv vthp_mv
if (ratio > 0.5) & (ratio < 2)
  let iref_vthp_ratio = vr / vthp
  print iref_vthp_ratio
else
  echo "core current out of its window: no figure"
end
.endc
.end
