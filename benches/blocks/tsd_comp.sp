* tsd_comp: offset_mv at X = 0.45 V and offset_drift_uv_per_k (27 to 160 C), idd_ua on and off, delay_us at 5 mV overdrive, kickback into 300 kohm / 1 pF (kick_x_uv, kick_tap_uv), cx_ff; -40, 27 and 160 C
* corner (tt here): a run at another corner or bias replaces these five lines
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.param ipb=0.53u
.options method=gear reltol=1e-4 rshunt=1e12

* xschem writes the cell as a top level; the ports are those of cells/tsd_comp.sym
.subckt tsd_comp VDD VSS PB X TAP TSEN RAW
.include build/netlist/tsd_comp.spice
.ends

* bias fixture: PB as the core makes it
Vdd VDD 0 {vdd}
XMB PB PB VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1
IB PB 0 {ipb}

* inputs: X and TAP through 300 kohm with 1 pF to VSS, and a bare copy of the TAP network as reference
Vx XS 0 dc 0.45 ac 1
Rx XS X 300k
Cx X 0 1p
Vmx X XP 0
Vt TS 0 pulse(0.445 0.455 20u 10n 10n 40u 200u)
Rt TS TAP 300k
Ct TAP 0 1p
Rtr TS TAPREF 300k
Ctr TAPREF 0 1p
Ven TSEN 0 {vdd}
Vi VDD VDDC 0
X1 VDDC 0 PB XP TAP TSEN RAW tsd_comp
CR RAW 0 100f

.control
set num_threads=1
let vmid = 0.5 * @vdd[dc]
set vmid = "$&vmid"
foreach t -40 27 160
  option temp=$t
  echo temp_c = $t
  alter Ven dc = @vdd[dc]

  * offset: TAP swept up through X
  dc Vt 0.44 0.46 20u
  meas dc tap_trip when v(raw)=$vmid rise=1
  let offset_mv = (tap_trip - 0.45) * 1000
  let idd_on_ua = vecmax(i(vi)) * 1e6
  print offset_mv idd_on_ua
  let tap_lo = tap_trip - 5m
  let tap_hi = tap_trip + 5m
  set offset_$t = "$&offset_mv"
  set tap_trip = "$&tap_trip"
  set tap_lo = "$&tap_lo"
  set tap_hi = "$&tap_hi"

  * gate load on X, balanced and with X's side carrying the tail
  alter Vt dc = $tap_trip
  ac lin 1 10k 10k
  let cx_mid = imag(i(vmx) / v(xp)) / (2 * pi * 10k) * 1e15
  set cx_mid = "$&cx_mid"
  alter Vt dc = 0.47
  ac lin 1 10k 10k
  let cx_on = imag(i(vmx) / v(xp)) / (2 * pi * 10k) * 1e15
  let cx_ff = ($cx_mid + cx_on + abs($cx_mid - cx_on)) / 2
  print cx_ff

  * delay and kickback: TAP steps from 5 mV below the trip to 5 mV above and back
  alter @vt[pulse] = [ $tap_lo $tap_hi 20u 10n 10n 40u 200u ]
  tran 10n 100u
  meas tran t_rise when v(raw)=$vmid rise=1
  meas tran t_fall when v(raw)=$vmid fall=1
  let delay_rise_us = (t_rise - 20u) * 1e6
  let delay_fall_us = (t_fall - 60u) * 1e6
  let delay_us = (delay_rise_us + delay_fall_us + abs(delay_rise_us - delay_fall_us)) / 2
  * the first microsecond after each edge is the input step itself loading the node
  let kx = abs(v(x) - 0.45) * 1e6
  let kt = abs(v(tap) - v(tapref)) * 1e6
  meas tran kx_rise max kx from=21u to=59u
  meas tran kx_fall max kx from=61u to=99u
  meas tran kt_rise max kt from=21u to=59u
  meas tran kt_fall max kt from=61u to=99u
  let kick_x_uv = (kx_rise + kx_fall + abs(kx_rise - kx_fall)) / 2
  let kick_tap_uv = (kt_rise + kt_fall + abs(kt_rise - kt_fall)) / 2
  print delay_rise_us delay_fall_us delay_us kick_x_uv kick_tap_uv

  * off
  alter Ven dc = 0
  op
  let idd_off_ua = i(vi) * 1e6
  let raw_off_v = v(raw)
  print idd_off_ua raw_off_v
end
let offset_drift_uv_per_k = ($offset_160 - $offset_27) / 133 * 1000
print offset_drift_uv_per_k
.endc
.end
