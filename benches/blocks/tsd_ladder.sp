* tsd_ladder: TAP/VREF over the 64 codes against the unit counts, OT and RAW steps, string current and its enable ramp
* corner (tt, 27 C here): a run at another corner or temperature replaces these five lines
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.temp 27
.options method=gear reltol=1e-4 rshunt=1e12

* xschem writes the cell flat (its .subckt line is a comment), so the deck wraps it.
.subckt tsd_ladder VDD VSS PB VREF TAP TS5 TS4 TS3 TS2 TS1 TS0 TSEN OT RAW
.include build/netlist/tsd_ladder.spice
.ends

* supply and bias fixture
Vdd VDD 0 {vdd}
Vcell VDD VDDC 0
XMB PB PB VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1
IB PB 0 0.53u
Vref VREF 0 0.775

* one unit alone
Vunit UNIT 0 1
XRU UNIT 0 0 rhigh w=1e-6 l=3.3e-6 m=1 b=0

* code from Vcode, one bit a pin, each through 10k
Vcode CODE 0 0
BS5 S5 0 V = {vdd} * (floor((v(CODE) + 0.5) / 32) - 2 * floor((v(CODE) + 0.5) / 64))
BS4 S4 0 V = {vdd} * (floor((v(CODE) + 0.5) / 16) - 2 * floor((v(CODE) + 0.5) / 32))
BS3 S3 0 V = {vdd} * (floor((v(CODE) + 0.5) / 8) - 2 * floor((v(CODE) + 0.5) / 16))
BS2 S2 0 V = {vdd} * (floor((v(CODE) + 0.5) / 4) - 2 * floor((v(CODE) + 0.5) / 8))
BS1 S1 0 V = {vdd} * (floor((v(CODE) + 0.5) / 2) - 2 * floor((v(CODE) + 0.5) / 4))
BS0 S0 0 V = {vdd} * (floor(v(CODE) + 0.5) - 2 * floor((v(CODE) + 0.5) / 2))
R5 S5 TS5 10k
R4 S4 TS4 10k
R3 S3 TS3 10k
R2 S2 TS2 10k
R1 S1 TS1 10k
R0 S0 TS0 10k
* TSEN: high for the DC analyses; the transient turns the string on at 20 us and off at 400 us
Vtsen EN 0 dc {vdd} pwl(0 0 20u 0 20.1u {vdd} 400u {vdd} 400.1u 0)
Rtsen EN TSEN 10k
Vot OTS 0 0
Rot OTS OT 10k
Vraw RAWS 0 0
Rraw RAWS RAW 10k

X1 VDDC 0 PB VREF TAP TS5 TS4 TS3 TS2 TS1 TS0 TSEN OT RAW tsd_ladder

.control
set num_threads=1
* active units: 517 in all, 339 below TAP at code 0, 276 at code 63; OT adds 11 below, RAW 1
let n_units = 517
let v_ref = 0.775

op
let runit_kohm = -1 / i(vunit) / 1000
let ladder_ua = -i(vref) * 1e6
let idd_ua = i(vcell) * 1e6
print runit_kohm ladder_ua idd_ua

* codes, OT = 0, RAW = 0
dc vcode 0 63 1
let tap = v(tap)
let m0 = tap[0] / v_ref
let m63 = tap[63] / v_ref
let m0_ideal = 339 / n_units
let m63_ideal = 276 / n_units
let m0_err_lsb = (m0 - m0_ideal) * n_units
let m63_err_lsb = (m63 - m63_ideal) * n_units
let steps = tap[0,62] - tap[1,63]
let step_mv = mean(steps) * 1000
let step_ideal_mv = v_ref / n_units * 1000
let dnl_lsb = vecmax(abs(steps / mean(steps) - 1))
print m0 m0_ideal m0_err_lsb m63 m63_ideal m63_err_lsb step_mv step_ideal_mv dnl_lsb

* OT = 1
let vhigh = @vdd[dc]
alter vot dc = $&vhigh
dc vcode 0 63 1
let hyst = v(tap) - dc1.tap
let hyst_mv = mean(hyst) * 1000
let hyst_spread_mv = (vecmax(hyst) - vecmin(hyst)) * 1000
let hyst_ideal_mv = 11 * v_ref / n_units * 1000
print hyst_mv hyst_spread_mv hyst_ideal_mv

* RAW = 1
alter vot dc = 0
let vhigh = @vdd[dc]
alter vraw dc = $&vhigh
dc vcode 0 63 1
let chyst = v(tap) - dc1.tap
let chyst_mv = mean(chyst) * 1000
let chyst_spread_mv = (vecmax(chyst) - vecmin(chyst)) * 1000
let chyst_ideal_mv = v_ref / n_units * 1000
print chyst_mv chyst_spread_mv chyst_ideal_mv

* enable ramp, code 0, from the off state
alter vraw dc = 0
alter vtsen dc = 0
tran 0.2u 800u
let istring = -i(vref)
let full = op1.ladder_ua * 1e-6
let part = istring / full
meas tran t10_on when part=0.1 rise=1 td=20u
meas tran t90_on when part=0.9 rise=1 td=20u
meas tran t90_off when part=0.9 fall=1 td=400u
meas tran t10_off when part=0.1 fall=1 td=400u
meas tran off_a find istring at=19u
let ramp_on_us = (t90_on - t10_on) * 1e6
let ramp_off_us = (t10_off - t90_off) * 1e6
let on_us = (t90_on - 20.1u) * 1e6
let off_us = (t10_off - 400.1u) * 1e6
let ladder_off_na = off_a * 1e9
let ramp_us = ramp_on_us
if ramp_off_us < ramp_us
  let ramp_us = ramp_off_us
end
print ramp_us ramp_on_us ramp_off_us on_us off_us ladder_off_na
.endc
.end
