* tsd_filt: set_delay_us and clear_delay_us after RAW steps, reject_us (longest RAW pulse that leaves OT low), release_us after HOLD falls, ot_peak_v on VDD ramps of 10 us and 1 ms; 27 and 160 C
* corner (tt here): a run at another corner replaces these four lines
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.options method=gear reltol=1e-4 rshunt=1e12

* xschem writes the cell as a top level; the ports are those of cells/tsd_filt.sym
.subckt tsd_filt VDD VSS PB RAW HOLD TSEN OT
.include build/netlist/tsd_filt.spice
.ends

* PB as the core makes it, 0.53 uA at 3.3 V; a resistor rather than a sink, so PB follows a supply ramp
.subckt pbias VDD PB
XMB PB PB VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1
RB PB 0 4.5meg
.ends

* steady supply: HOLD falls at 20 us, RAW high from 150 to 250 us (pulse width altered for reject_us)
Vdd VDD 0 {vdd}
XB1 VDD PB pbias
Vhold HOLD 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)
Vraw RAW 0 pulse(0 {vdd} 150u 10n 10n 100u 1)
Vi VDD VDD1 0
X1 VDD1 0 PB RAW HOLD VDD OT tsd_filt

* the same, RAW from the comparator's output stage (0.27 uA source, MN5 sink)
XD1 VDD PB RD1 VDD sg13_hv_pmos w=2u l=4u ng=1 m=1
XD2 RD1 PB RAWD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1
XD3 RAWD GD 0 0 sg13_hv_nmos w=4u l=4u ng=2 m=1
Vgd GD 0 pulse(1.2 0 150u 10n 10n 100u 1)
X2 VDD 0 PB RAWD HOLD VDD OTD tsd_filt

* supply ramps, 10 us and 1 ms, with HOLD and TSEN on VDD until HOLD falls at 200 us; RAW low, then RAW high
Vr1 VR1 0 pwl(0 0 10u {vdd})
Vh1 H1 0 pwl(0 0 10u {vdd} 200u {vdd} 200.1u 0)
XB3 VR1 PR1 pbias
X3 VR1 0 PR1 0 H1 VR1 OT3 tsd_filt
X4 VR1 0 PR1 VR1 H1 VR1 OT4 tsd_filt
Vr2 VR2 0 pwl(0 0 1m {vdd})
Vh2 H2 0 pwl(0 0 200u {0.2 * vdd} 200.1u 0)
XB5 VR2 PR2 pbias
X5 VR2 0 PR2 0 H2 VR2 OT5 tsd_filt
X6 VR2 0 PR2 VR2 H2 VR2 OT6 tsd_filt

.control
set num_threads=1
let vmid = 0.5 * @vdd[dc]
let vhigh = @vdd[dc]
set vmid = "$&vmid"
set vhigh = "$&vhigh"
foreach t 27 160
  option temp=$t
  echo temp_c = $t
  alter @vraw[pulse] = [ 0 $vhigh 150u 10n 10n 100u 1 ]

  * release, set and clear delays, currents
  tran 50n 350u
  meas tran t_rel when v(x1.holdf)=$vmid fall=1
  meas tran t_set when v(ot)=$vmid rise=1
  meas tran t_clr when v(ot)=$vmid fall=1
  meas tran t_setd when v(otd)=$vmid rise=1
  meas tran t_clrd when v(otd)=$vmid fall=1
  meas tran i_held find i(vi) at=15u
  meas tran i_low find i(vi) at=145u
  meas tran i_high find i(vi) at=245u
  meas tran i_back find i(vi) at=345u
  let release_us = (t_rel - 20.05u) * 1e6
  let set_delay_us = (t_set - 150u) * 1e6
  let clear_delay_us = (t_clr - 250u) * 1e6
  let set_delay_driven_us = (t_setd - 150u) * 1e6
  let clear_delay_driven_us = (t_clrd - 250u) * 1e6
  let idd_held_ua = i_held * 1e6
  let idd_low_ua = i_low * 1e6
  let idd_high_ua = i_high * 1e6
  let idd_back_ua = i_back * 1e6
  print release_us set_delay_us clear_delay_us set_delay_driven_us clear_delay_driven_us
  print idd_held_ua idd_low_ua idd_high_ua idd_back_ua

  * reject: bisection on the width of a RAW pulse at 150 us
  setplot const
  let pass_us = 0
  let fail_us = 40
  let n = 0
  while n < 9
    let w = (pass_us + fail_us) / 2 * 1u
    alter @vraw[pulse] = [ 0 $vhigh 150u 10n 10n $&w 1 ]
    tran 50n 250u
    meas tran ot_max max v(ot) from=150u to=250u
    set ot_max = "$&ot_max"
    set w_us = "$&w"
    setplot const
    if $ot_max < $vmid
      let pass_us = $w_us * 1e6
    else
      let fail_us = $w_us * 1e6
    end
    let n = n + 1
  end
  let reject_us = pass_us
  print reject_us

  * supply ramps
  tran 0.2u 1.5m
  meas tran p3 max v(ot3)
  meas tran p5 max v(ot5)
  meas tran p4 max v(ot4) from=0 to=200u
  meas tran p6 max v(ot6) from=0 to=200u
  let ot_peak_v = (p3 + p5 + abs(p3 - p5)) / 2
  let ot_peak_held_v = (p4 + p6 + abs(p4 - p6)) / 2
  print ot_peak_v ot_peak_held_v
end
.endc
.end
