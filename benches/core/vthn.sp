* vthn: the extractor's VTHN from -40 to 125 C, the core alone (code 16, about 1.5 uA through the trim)
Vdd vdd 0 {vdd}
* DF and X (vsum's replica follower, drawn in the core) at VSS: no current, N2 sees its gate
X1 vdd 0 pb pc n2 vthn sen iref i25 0 0 vdd 0 0 0 0 core
* a resistor, not a current sink, loads the trim's diode side: a sink drives IREF far below ground
* whenever the core is not yet running
Riref iref 0 1.7meg
Vi25 i25 0 1.0
* SEN's pull-up stands in for the start-up cell's; the nodesets put the extractor in its running state
Rsen vdd sen 10meg
.nodeset v(pb)=2.4 v(pc)=2.0 v(n2)=1.7 v(vthn)=0.52
.control
set num_threads=1
save v(vthn) v(pb) i(vi25)
* swept down from 125 C: from a cold first point Newton can land in the core's low-current state,
* which the start-up cell (not part of this bench) leaves at power-up
dc temp 125 -40 -5
meas dc vthn_cold find v(vthn) at=-40
meas dc vthn_hot find v(vthn) at=125
meas dc vthn_27 find v(vthn) at=25
let i25 = i(vi25)
if (vecmin(i25) > 0.75e-6) & (vecmax(i25) < 3e-6) & (vecmin(v(vthn)) > 0.1)
  let vthn_slope_uv_per_k = (vthn_hot - vthn_cold) / 165 * 1e6
  let vthn_mv = vthn_27 * 1000
  print vthn_slope_uv_per_k vthn_mv
else
  echo "the extractor is not running (I25 or VTHN out of range): no figure"
end
.endc
.end
