# alcvtref: trimmed MOS-only voltage reference

alcvtref is the voltage reference of a power-management chip in IHP SG13G2, built from sg13_hv
devices alone. It adds a copy of the NMOS threshold voltage to a voltage that rises with
temperature, `VREF = VTHN + V25`, and trims the slope of the sum with a static 5-bit code. The
output is buffered and drives 10 to 100 pF.

- `vtx` extracts VTHN with a self-biased loop; its PMOS mirror lines PB and PC bias every block.
- `v25gen` makes Iref from |Vthp| across an rppd resistor.
- `trim` scales Iref into I25 = r(code) Iref with r(x) = (236 + 3x)/(262 + x), 0.901 to 1.123.
- `vsum` copies VTHN to its node X and adds V25 = I25 Rtri across a triode NMOS. Rtri rises with
  temperature as 1/mobility, so V25 rises (about +0.87 mV/K at tt) against VTHN's fall (-0.89 mV/K).
  Its replica follower MF is drawn in the core beside M1A, the device it copies. A small copy of
  the core current (MPCT) joins Iref in the triode's gate chain. That current rises faster than
  Iref and bends upward, so it takes out most of V25's T^1.5 bow, which the slope trim can't.
- `buf` is a two-stage Miller follower behind a 1.5 Mohm, 2.5 pF input filter; `startup` pulls PB and
  PC down while the extractor's sense copy carries no current, which takes it out of its
  zero-current state.
- `ready` holds the buffer off, with VREF and the filter at VSS, until a replica of vsum's gate chain
  shows that the chain has headroom; then the buffer follows the filter up to VREFC.

Only the slope is trimmed. VREF's value at 27 C and the buffer's offset are not trimmed, and they
spread with process and mismatch (below). VREF is about 0.77 V at code 16, tt, 27 C.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | substrate and ground |
| VREF | output | reference, 10 to 100 pF to VSS |
| T4..T0 | input | trim code, MSB first; static levels at VDD or VSS, complements made inside |

## Operating range

| Parameter | Range |
|---|---|
| Supply | 3.0 to 3.6 V |
| Temperature | -40 to 125 C |
| Load capacitance on VREF | 10 to 100 pF |
| Trim code | 0 to 31, set once after the production trim |

## Results

Every figure below is from one `signoff run signoff/alcvtref.toml` (the clean-clone CI run named
at the end), at the five locked corners (tt at 3.3 V, 27 C; ss at 3.0 V, -40 C; ff at 3.6 V, 125 C; sf at
3.0 V, 125 C; fs at 3.6 V, -40 C; the TC and start-up rows set their own temperatures)
unless the row says otherwise. "Circuit" means the whole reference on transistors with the core
(vtx and trim) simulated from its drawn and extracted layout and the other blocks as schematics;
"model" means the Python model fitted from block runs at that corner.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| tc_typ: box TC -40..125 C at the procedure's code | <= 60 ppm/C | 2.1 ppm/C (code 17) | tt | circuit |
| tc_trimmed | <= 60 ppm/C | 2.0 to 10.0 ppm/C | five corners | circuit |
| tc_trimmed_30 (stretch) | <= 30 ppm/C | 2.0 to 10.0 ppm/C, met | five corners | circuit |
| trim_step, mean step per LSB | 5 to 20 ppm/C | 10.7 to 12.8 ppm/C | five corners | circuit |
| trim_monotonic | 0 reversals | 0 | five corners | circuit |
| trim_cover: some code meets 60 ppm/C | <= 60 ppm/C | 1.0 to 12.5 ppm/C | 20 mismatch samples at each corner | circuit |
| line_reg, 3.0 to 3.6 V, 27 C, code 16 | <= 6 mV | 0.52 to 0.62 mV | five corners | circuit |
| psrr at 100 kHz, 100 pF | >= 20 dB | 41.6 to 49.1 dB | five corners | circuit |
| phase_margin, 10 to 100 pF | >= 50 deg | 66.4 to 84.9 deg | five corners | circuit |
| startup_10us, startup_1ms, startup_zero | <= 1 % | 0 to 0.17 % | five corners, -40 and 125 C | circuit |
| idd | <= 50 uA | 31.3 uA | tt | circuit |
| model_fit: model against circuit, codes 0, 16, 31 | <= 1 mV | 0.12 mV | tt | model and circuit |
| model_reversals | 0 | 0 | five corners | model |
| model_proc_tc: box TC at the procedure's code | <= 60 ppm/C | 1.4 to 9.2 ppm/C | 20 mismatch samples, tt | model |
| model_yield30 (stretch) | >= 0.9 | 1.0 | 20 mismatch samples, tt | model |
| model_tests | 0 failed | 0 | | model's own tests |
| v25_slope (design review) | 300 to 1500 uV/K | 817 to 940 uV/K | five corners | circuit |
| vtx_loop_gain | <= 0.5 | 0.13 to 0.31 | five corners | circuit |
| iref_vthp | 0.8 to 1.1 | 0.89 to 0.94 | five corners | circuit |
| trim_step_min, trim_step_max | >= 5, <= 20 ppm/C | 10.2 and 13.6 ppm/C | five corners | circuit |
| vsum_phase_margin | >= 50 deg | 62.4 to 85.6 deg | five corners, codes 0 and 31 | circuit |
| x_vthn: bow of X - VTHN | <= 0.5 mV | 0.29 to 0.41 mV | five corners | circuit |
| x_vthn_code | <= 1 mV | 0.09 to 0.11 mV | five corners | circuit |
| curvature_term: MPCT's second-order coefficient per uA | <= -2 uV/K2 per uA | -21.3 to -13.3 | five corners, code 16 | circuit |
| residual_tc: box TC with the slope set exactly (goal 10) | <= 12 ppm/C | 1.9 ppm/C | tt | circuit |
| residual_tc_all (goal 15) | <= 22 ppm/C | 1.9 to 7.4 ppm/C | five corners | circuit |
| vref_overshoot: VREF over final during power-up | <= 5 % (goal 2) | 0 % (10 us ramp), up to 3.1 % (1 ms) | five corners, -40 and 125 C | circuit |
| ready_vdd: supply at release, 1 ms ramp | 1.7 to 2.7 V | 2.12 to 2.69 V | five corners, -40 and 125 C | circuit |
| release_edges, power-up and after the dip | exactly 1 | 1 | five corners, -40 and 125 C | circuit |
| vref_held: VREF while held | <= 100 mV | 0.10 mV | five corners, -40 and 125 C | circuit |
| brownout_peak: VREF over final, 20 us dip to 1.5 V | <= 5 % | 2.2 to 3.8 % | five corners, -40 and 125 C | circuit |
| brownout_settle: 50 us after the dip | <= 1 % | 0.04 % or less | five corners, -40 and 125 C | circuit |
| psrr_margin (goal 30 dB) | >= 26 dB | 41.6 to 49.1 dB | five corners | circuit |
| idd_budget | <= 35 uA | 31.3 uA | tt | circuit |

x_vthn and x_vthn_code are the design review's own rows, met since the fourth attempt
(doc/attempts/x_vthn_4.md), once the curvature had a knob of its own. The drawn core alone
(`signoff run signoff/alcvtref_core.toml`) passes DRC with the kit's deck, LVS, its area goal
(at most 60000 um2) and its own row vthn_slope (-919 uV/K at tt).

## Temperature coefficient and trim

![VREF against temperature](plot_vref_t.png)

![TC slope against code](plot_slope_code.png)

Before trim, at code 16, VREF's box TC is 11.8 ppm/C at tt (model) and 11.8 to 88.0 ppm/C (model,
worst at sf) over the corners, and 19.0 ppm/C on average over the 20 mismatch samples of the CI
run at tt, with a standard deviation of 14.7 ppm/C and a worst sample of 54.8 ppm/C. The trim
moves the least-squares slope by 10.2 to 13.6 ppm/C a code (rows trim_step_min and
trim_step_max), with no reversal over the 32 codes, so its reach of about 360 ppm/C covers the
five corners and their mismatch samples. At the crossing of ff MOS with wcs resistors and
capacitors the best setting lies past code 31, so the procedure's code clamps at 31
(doc/crossings.md), and with mismatch a part there can stay above 60 ppm/C after trim.

VREF at 27 C, code 16, is 773.6 mV at tt. Over the 20 mismatch samples its standard deviation is
4.4 mV (764.1 to 782.0 mV); over the corners it runs from 736.9 mV (ff) to 809.7 mV (ss) (model).
The trim moves this value as well, by about 1.7 mV a code, so a trimmed part's VREF also carries
its code.

The slope trim can't take out the curvature of VTHN + V25. V25 = I25 Rtri rises as T^1.5 through
the triode's mobility, so the sum is a convex bow with its bottom at 65 to 80 C. vsum's curvature
term MPCT, a PB copy at W/L 1/10 (about 0.1 uA at 27 C, tt), joins Iref in the triode's gate
chain. The core current it copies rises faster than Iref and bends upward, so the triode's
overdrive grows most at both ends of the range and the bow flattens. The bench curvature reads
VREF's second-order coefficient at code 16 with MPCT's current in the chain and with it sent to
VSS: -13.3 to -21.3 uV/K2 per uA of that current over the corners (row curvature_term). The box
TC with the slope set exactly, VREF read between adjacent codes, is 1.9 ppm/C at tt and 1.9 to
7.4 ppm/C over the corners (rows residual_tc and residual_tc_all), against about 35 ppm/C at tt
before the term. MPCT also takes about 200 ppm/C of V25's rise; the triode is 2 x 7.7 um long, not
2 x 6.5 um, to put it back.

## Production trim procedure

The procedure needs VREF at two codes and two temperatures, and nothing else about the part.
Its constants are fixed once, from the typical model, and are the same at every corner and on
every part (model/procedure.py):

| Constant | Value |
|---|---|
| Tester temperatures T1, T2 | -40 C and 125 C |
| Codes read | 0 and 31 |
| Target chord slope | +13.45 ppm/C of the mean of the four readings |
| Trim law | r(x) = (236 + 3x)/(262 + x) |

1. At T1, set code 0 and read VREF; set code 31 and read VREF.
2. At T2, read VREF at codes 0 and 31 again.
3. Take the chord slopes s0 and s31 = (VREF(T2) - VREF(T1)) / (T2 - T1) at each code.
4. The trim scales V25 by r, so the chord slope is a + b r(x) over the codes. Solve for a and b
   through the two codes, then for r* where the chord slope equals the target times the mean of
   the four readings.
5. Turn r* into a code with x = (236 - 262 r*)/(r* - 3), clamp it to 0..31 and round it. Log the
   unrounded value with the part.

The target is not zero because the best box is not where the chord is flat. The residual
curvature and the trim's departure from its written law (its unit and side fingers differ in
width) both move the best code above the zero-chord one. The target is the chord slope at which
the procedure, run on the typical model's four readings, returns the model's best continuous
code; `make procedure` computes it and writes it into model/procedure.py. The model of the
CI run below gives 13.84 ppm/C at tt; the difference moves the unrounded code by about 0.03.

The procedure against the zero-chord one, run on the transistors (bench trim, extracted core,
the clean-clone CI run named at the end):

| Corner | Procedure's code | Box TC (ppm/C) | Zero-chord code | Box TC (ppm/C) | Best code (trimsweep) |
|---|---|---|---|---|---|
| tt | 17 | 2.1 | 16 | 11.3 | 17, 2.1 |
| ss | 22 | 2.0 | 21 | 10.4 | 22, 2.0 |
| ff | 13 | 8.3 | 12 | 19.1 | 13, 8.3 |
| sf | 24 | 7.7 | 23 | 10.8 | 24, 7.7 |
| fs | 10 | 10.0 | 9 | 19.3 | 10, 10.0 |

The procedure picks the best whole code at every corner and gains 3.1 to 10.8 ppm/C over the
zero chord. On the 100 mismatch samples of the row trim_cover (20 at each corner, transistors,
box TC on their 15 C grid) the procedure's box TC averages 7.2 ppm/C (worst 15.1) against
13.1 ppm/C (worst 21.2) for the zero-chord code, a mean gain of 6.0 ppm/C. The gain is not positive
on every sample (-6.9 to +16.4 ppm/C): the target is one constant, and it picks the best of the
codes swept around it in 73 of the 100 samples.

## Trim yield

![Box TC at the procedure's code over 300 mismatch samples](plot_yield.png)

The model (`make yield`: `signoff sim signoff/alcvtref.toml model --corner tt --samples 300`,
block runs with the kit's mismatch, fixed seeds 1 to 300, on 91241e6) puts each sample through the
procedure and takes the box TC at the code it picks. Samples 61 and 265 gave no figures: the bias
block's operating point failed (doc/failures.md, 53), so `make yield` ends with an error; the
table is over the other 298.

| Over 298 samples at tt (model) | Procedure | Zero chord | Best code |
|---|---|---|---|
| Meet 60 ppm/C | 100 % | 100 % | 100 % |
| Meet 30 ppm/C | 100 % | 100 % | 100 % |
| Mean box TC | 4.2 ppm/C | 13.8 ppm/C | 3.9 ppm/C |
| Worst box TC | 9.3 ppm/C | 21.4 ppm/C | 7.8 ppm/C |

The procedure picks the best whole code in 86 % of the samples and gains 9.6 ppm/C on average
over the zero chord. Before the curvature term 11 % of the samples met 30 ppm/C. In CI the same
bench runs 20 of these samples (rows model_proc_tc and the stretch row model_yield30).

## Error budget

Each contributor against the 60 ppm/C row and for VREF's value at 27 C, from the model
(`make budget`: the 300 samples of `make yield` and the model bench's corner runs of the CI run).
The table is of the version before the curvature term and has not been made again; the residual
curvature row in particular is now 1.9 ppm/C at tt and up to 7.4 ppm/C over the corners (row
residual_tc_all).
Curvature, quantisation and the procedure's pick add up to the box TC at the procedure's code;
the buffer's offset drift is part of the curvature and is shown on its own for its size. The
slope rows are what the trim takes out, and the absolute rows are not trimmed.

| Contributor | Unit | tt | Corners | Mismatch mean | Mismatch sigma | Range over 300 samples |
|---|---|---|---|---|---|---|
| Residual curvature at the best continuous code | ppm/C | 30.20 | 19.58 to 42.77 | 30.60 | 1.85 | 24.83 to 36.56 |
| Trim quantisation (best whole code against the continuous best) | ppm/C | 1.84 | 0.76 to 1.86 | 1.82 | 1.00 | 0.00 to 3.83 |
| Procedure: its code against the best whole code | ppm/C | 0.00 | 0.00 to 0.00 | 0.07 | 0.32 | 0.00 to 3.15 |
| Buffer offset drift, -40 to 125 C | ppm/C | 2.15 | 1.60 to 3.04 | 2.23 | 1.19 | 0.00 to 6.82 |
| Box TC at the procedure's code (the 60 ppm/C row) | ppm/C | 32.03 | 21.27 to 43.53 | 32.49 | 2.14 | 25.58 to 38.04 |
| Extractor: VTHN slope at 27 C, of VREF | ppm/C | -1195.41 | -1241.20 to -1157.60 | -1194.40 | 9.75 | -1222.33 to -1167.47 |
| V25 slope at 27 C, code 16, of VREF | ppm/C | 1205.19 | 1079.28 to 1355.67 | 1207.91 | 20.68 | 1154.39 to 1291.67 |
| Box TC at code 16, untrimmed | ppm/C | 57.17 | 56.44 to 168.40 | 65.45 | 25.35 | 30.11 to 205.24 |
| VTHN at 27 C | mV | 545.05 | 504.56 to 584.70 | 544.64 | 3.96 | 535.06 to 554.58 |
| V25 at 27 C, code 16 | mV | 184.08 | 174.85 to 195.28 | 184.45 | 3.63 | 175.35 to 199.91 |
| X - VTHN (vsum's follower) at 27 C | mV | -3.56 | -4.17 to -3.11 | -3.42 | 4.16 | -17.13 to 7.82 |
| Buffer offset at 27 C | mV | -0.69 | -0.81 to -0.60 | -0.75 | 2.24 | -8.10 to 5.93 |
| VREF at 27 C, code 16 (not trimmed) | mV | 724.88 | 690.77 to 759.55 | 724.93 | 5.17 | 709.49 to 741.49 |
| Line, 3.0 to 3.6 V, 27 C, code 16 | mV | 0.36 | 0.29 to 0.36 | | | |
| Noise 0.1 to 10 Hz, code 16 (rms; peak to peak about 6.6 times) | uV | 62.7 | 48.2 to 110.7 | | | |

The residual curvature dominates: 30 ppm/C at tt and 43 ppm/C at sf, where the slope trim can do
nothing. The trim's own errors (quantisation up to 3.8 ppm/C and the procedure's pick, up to
3.2 ppm/C on 300 samples) and the buffer's offset drift (up to 6.8 ppm/C) come next. VREF's value
spreads by 5.2 mV (one sigma) with mismatch, mostly from VTHN and from vsum's follower (X - VTHN,
4.2 mV), and by 69 mV over the corners.

## Supply current, start-up, supply rejection and stability

![Start-up](plot_startup.png)

![Supply rejection](plot_psrr.png)

![Buffer loop gain](plot_loop.png)

- Supply current: 31.3 uA at tt, 3.3 V, 27 C, code 16 (bench idd, the mean over 400 to 500 us
  after a 10 us ramp). The ready gate's replica and comparator take about 0.8 uA of it.
- Start-up: VREF stays under 0.2 mV until the ready gate releases the buffer, then rises with the
  buffer's input filter (about 4 us) to its final value. On the 1 ms ramp the gate releases at
  2.12 V (ff, 125 C) to 2.69 V (ss, -40 C), once, and VREF's peak is up to 3.1 % over its final
  value (fs, 125 C); on the 10 us ramp the core starts after the ramp and VREF never passes its
  final value. 50 us after either ramp VREF is within 0.17 % of its final value, and within 0.07 %
  after a release from the zero-current state. The gate releases when a quarter-scale replica of
  vsum's gate chain (MPGO with a quarter of MPCT, RG, MD into X) carries 76 % of a saturated copy
  of the same mirror, plus a share of the core current that lifts the threshold hot, where VREFC
  is most sensitive to the chain's headroom.
- Brown-out: after a 20 us dip of the supply to 1.5 V (1 us edges) VREF is within 0.04 % of its
  final value 50 us after the supply is back, and the gate releases once. In the first
  microseconds of the dip, before the gate takes hold, VREF rises 2.2 to 3.8 %.
- Mismatch of the gate (not a row), on the version before the curvature term: over 20 samples at
  ss, -40 C on the 1 ms ramp the release was 2.52 to 2.70 V and the overshoot up to 2.8 %; at ff,
  125 C the release was 1.74 to 1.99 V and the overshoot up to 7.5 %, over the 5 % that the corner
  row holds. Every sample released once. Not run again.
- Supply rejection: 41.6 to 49.1 dB at 100 kHz with 100 pF. The dip at 100 kHz is in VREFC, so
  the buffer's input filter (a 40 kHz pole with vsum's triode as its source resistance) is what
  lifts it. Every AC bench takes its operating point from a power-up.
- Buffer stability: phase margin 66.4 to 84.9 deg from 10 to 100 pF at every corner; the loop
  crosses unity near 100 kHz at tt. vsum's loop, with the gate's replica on X: 62.4 to 85.6 deg.

## Noise

![Output noise density](plot_noise.png)

Output noise at VREF, code 16, from ngspice's .noise on the whole circuit (model/noise.py, run by
the bench model at each corner; the noise of each device is summed by the block it sits in):

| Corner | 0.1 to 10 Hz (uV rms) | 10 Hz to 100 kHz (uV rms) |
|---|---|---|
| tt | 58.3 | 105.2 |
| ss | 47.9 | 84.4 |
| ff | 83.9 | 153.5 |
| sf | 82.8 | 147.3 |
| fs | 48.3 | 85.2 |

At tt the density is 7.5 uV/rtHz at 10 Hz and 0.70 uV/rtHz at 1 kHz. From 0.1 to 10 Hz the noise
is flicker noise of PMOS mirrors: vsum 36 % (its gate-chain copies MPGO, MPGD, MPCT and the
follower's current source MPF), the core 28 %, the buffer 24 % and v25gen 12 %. The kit's poly
resistors do make noise in ngspice (a lone rppd and rhigh match 4kTR, tests/test_noise.py), but
here they carry 0.01 % of the 0.1 to 10 Hz power. The specification has no noise row; 58 uV rms
is about 75 ppm of VREF, so a user that needs less must filter VREF or the mirrors must be made
larger.

## Thermal shutdown (designed, not in the product yet)

The sense below is designed and was simulated inside the whole reference, but the product's top
(cells/alcvtref.spice) does not contain it yet: with it in, the CI of 45fe355 lost three runs
(failures.md 59). Its pins would be TS5..TS0 (trip code, MSB first, static), TSEN (sense on at
VDD, static) and OT (over-temperature, VDD level). Its figures are from bench tsd on that commit
(`signoff sim signoff/alcvtref.toml tsd`, five corners, and 20 mismatch samples at tt in the CI run
of 45fe355; the sense's cells as schematics, the core extracted).

V25 = VREF - X rises with temperature while VREF stays flat, so X falls about 1.1 mV/K near
140 C. The sense compares X with a tap of a resistor string on VREF: the comparator's output RAW
rises when X falls below the tap, and passes through a 2 Mohm, 10 pF filter into a Schmitt
trigger whose output is OT. OT raises the tap by 11 string units (about 16 C), so OT falls only
once the die has cooled by the hysteresis. RAW itself raises the tap by one unit (1.5 mV), the
comparator's own hysteresis against chatter. A disturbance on RAW shorter than about 20 us does
not set OT. While HOLD is high (the reference not ready) or TSEN is low, and for about 50 us after,
the filter is held discharged and OT is low. Every device is sg13_hv, rhigh, rppd or cap_cmim on
VDD alone: no second supply, no clock.

The string is 517 units of rhigh from VREF to VSS (2.6 Mohm, 0.3 uA at tt). Each TS bit and OT
short one of two equal segments, one above and one below the tap, so the string's current never
changes when they switch. A code step lowers the tap by VREF/517, 1.5 mV, which moves the trip by
about 1.4 C; a higher code trips hotter. TSEN low opens the string with a slow ramp (about 40 us),
so VREF sees no load step.

**Calibration.** At the hot insertion (125 C), after the slope code is set and with TSEN high,
the tester steps TS down from 63, allowing 200 us for OT after each step, and notes the first code
at which OT rises (the flip code). The trip code is then

    TS = round(flip + 0.5 + (140 C - 125 C) * 0.85 * |s_X| * 517 / VREF(125 C))

where s_X is the chord slope of X from the slope trim's four readings (X = VREF(0) - r(0) V25, V25
= (VREF(31) - VREF(0)) / (r(31) - r(0)) at each temperature) and VREF(125 C) is the output at the
slope code. The readings' X is VREF's intercept at r = 0, not the node X: V25 is not proportional
to r, so it falls about 1.3 mV/K where the node falls 1.1 mV/K; the factor 0.85 is the ratio at tt
(model/procedure.py, tsd_code). The half code places the part's own 125 C crossing in the middle of
the flip code's step.

| Row | Limit | Figure | Where |
|---|---|---|---|
| tsd_trip_err: trip after calibration, against 140 C | <= 4 C (goal 2) | 0.1 to 0.9 C | tt, ss, ff, sf |
| tsd_trip_err_mc: the same over 20 mismatch samples | <= 4 C | 0.1 to 1.4 C | tt |
| tsd_hyst: rising trip less falling trip | 10 to 20 C | 15.75 to 17.0 C | tt, ss, ff, sf |
| tsd_once: 1 C past the trip, 10 mV of supply noise | OT rises once | 1 edge | tt, ss, ff, sf |
| tsd_once_inside: 1 C inside the trip, same noise | never rises | 0 edges | tt, ss, ff, sf |
| tsd_kick: VREF when OT rises (noise included) | <= 1 mV | 0.12 to 0.16 mV | tt, ss, ff, sf |
| tsd_powerup: OT through 10 us and 1 ms ramps, 10 C below the trip | <= 0.5 V | 1.3 mV | tt, ss, ff, sf |
| tsd_enable: VREF when TSEN turns on and off, 10 C past the trip | <= 1 mV | 0.46 to 0.59 mV | tt, ss, ff, sf |
| tsd_enable_off: OT while TSEN is low, 10 C past the trip | <= 0.5 V | 0.9 mV | tt, ss, ff, sf |
| tsd_comp_current: comparator | <= 1 uA | 0.49 to 0.71 uA | tt, ss, ff, sf, 118 to 152 C |
| tsd_ladder_current: string, from VREF | <= 1 uA | 0.33 to 0.50 uA | tt, ss, ff, sf, 118 to 152 C |

At fs the run printed no figures: its TSEN transient stopped on a too-small time step at both
step limits, after the calibration had put the trip 0.4 C from 140 C. In an earlier run of the
same bench (0.2 C steps) fs gave every figure within its row. The nominal figures above are from
the CI run of 45fe355 (0.25 C steps).

The flip code at 125 C is 17 (ss) to 31 (ff) at the five corners, so the untrimmed trip spreads
over about 20 C with process; the calibration takes it out. The supply current at tt, 27 C, is
31.9 uA with the sense on (bench idd on that commit).

The trip and the release come from DC temperature sweeps (up from 118 C, down from 152 C, 0.25 C a
step), the filter's behaviour from transients at fixed temperatures: ngspice holds temperature
constant within a transient. The HV MOS model cards state a valid range of length and width only,
and were measured at 27 C; the specification's range ends at 125 C. Every trip figure above 125 C
(the wanted 140 C, and every code above the flip code) is the kit's model taken past the
temperature range that the specification covers, and is marked so. The release at 140 C's code
(122 to 125 C) lies inside it.

Not done yet: the model does not carry the sense (its trip against code and corner, the
calibration and a 300-sample yield of the trip error), and no error budget of the calibration is
written; the accuracy above is from the transistor runs alone. The sense's cells are not drawn.

## Area

![The drawn core](core_layout.png)

| Part | Area | How it is known |
|---|---|---|
| core (vtx and trim) | 0.047 mm2 | drawn (layout/core.py), signoff's core.area_um2 |
| startup, v25gen, vsum, buf, ready | about 0.032 mm2 | estimate, not drawn |
| whole | about 0.08 mm2 | drawn core plus the estimate |

The estimate scales the other blocks' device areas from their netlists (1488 um2 of MOS gate,
4630 um2 of poly resistor, 4934 um2 of MIM capacitor) by what the drawn core needed for its MOS
(about 8 times its gate area, with the HV spacing, dummies and routing), by 3 for the resistors
and by 1.2 for the capacitors. The plan's budget was 0.03 mm2 for the core and 0.1 mm2 in all;
most of the core is the trim array, whose 16 um long unit devices are sized for matching.

## Where the figures come from

- The results table, the TC, trim-procedure, start-up, brown-out, rejection, current, stability
  and noise figures, the model's corner figures and the plots other than plot_yield.png:
  `signoff run signoff/alcvtref.toml` in `.ci/run` on a clean clone of 9d88572 with an empty HOME
  (extracted core, the other blocks as schematics), on this machine on 2026-12-26; doc/plots.py
  read its build/signoff/alcvtref/spec.
- Yield and plot_yield.png: `make yield` on 91241e6 (300 samples at tt, model, 298 with figures).
- The error budget: `make budget` on the working tree that became 4e3a128, before the curvature
  term; not made again.
- The gate's mismatch figures: `signoff sim signoff/alcvtref.toml startup --samples 20` on the
  tree that became 108ac77, before the curvature term; not made again.
- The procedure's target: the bench model at tt, nominal (`make procedure`), 13.45 ppm/C, on the
  tree that became 867fb3a.
- The area: signoff's core.area_um2 of the drawn core, and the estimate above.
