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
spread with process and mismatch (below). VREF is about 0.72 V at code 16, tt, 27 C.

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
| tc_typ: box TC -40..125 C at the procedure's code | <= 60 ppm/C | 31.5 ppm/C (code 13) | tt | circuit |
| tc_trimmed | <= 60 ppm/C | 24.2 to 43.6 ppm/C | five corners | circuit |
| tc_trimmed_30 (stretch) | <= 30 ppm/C | 24.2 to 43.6 ppm/C, met at fs only | five corners | circuit |
| trim_step, mean step per LSB | 5 to 20 ppm/C | 11.8 to 15.9 ppm/C | five corners | circuit |
| trim_monotonic | 0 reversals | 0 | five corners | circuit |
| trim_cover: some code meets 60 ppm/C | <= 60 ppm/C | 16.5 to 48.6 ppm/C | 20 mismatch samples at each corner | circuit |
| line_reg, 3.0 to 3.6 V, 27 C, code 16 | <= 6 mV | 0.47 to 0.51 mV | five corners | circuit |
| psrr at 100 kHz, 100 pF | >= 20 dB | 29.6 to 38.1 dB | five corners | circuit |
| phase_margin, 10 to 100 pF | >= 50 deg | 66.3 to 84.9 deg | five corners | circuit |
| startup_10us, startup_1ms, startup_zero | <= 1 % | 0 to 0.17 % | five corners, -40 and 125 C | circuit |
| idd | <= 50 uA | 29.8 uA | tt | circuit |
| model_fit: model against circuit, codes 0, 16, 31 | <= 1 mV | 0.12 mV | tt | model and circuit |
| model_reversals | 0 | 0 | five corners | model |
| model_proc_tc: box TC at the procedure's code | <= 60 ppm/C | 29.5 to 35.6 ppm/C | 20 mismatch samples, tt | model |
| model_yield30 (stretch) | >= 0.9 | 0.05 | 20 mismatch samples, tt | model |
| model_tests | 0 failed | 0 | | model's own tests |
| v25_slope (design review) | 300 to 1500 uV/K | 815 to 930 uV/K | five corners | circuit |
| vtx_loop_gain | <= 0.5 | 0.22 to 0.40 | five corners | circuit |
| iref_vthp | 0.8 to 1.1 | 0.88 to 0.93 | five corners | circuit |
| trim_step_min, trim_step_max | >= 5, <= 20 ppm/C | 11.3 and 16.5 ppm/C | five corners | circuit |
| vsum_phase_margin | >= 50 deg | 57.2 to 78.0 deg | five corners, codes 0 and 31 | circuit |
| x_vthn: bow of X - VTHN | <= 0.5 mV | 0.52 to 1.21 mV, missed, out of reach | five corners | circuit |
| x_vthn_code | <= 1 mV | 0.41 to 0.71 mV | five corners | circuit |
| vref_overshoot: VREF over final during power-up | <= 5 % (goal 2) | 0 % (10 us ramp), 1.3 to 3.3 % (1 ms) | five corners, -40 and 125 C | circuit |
| ready_vdd: supply at release, 1 ms ramp | 1.7 to 2.7 V | 1.87 to 2.62 V | five corners, -40 and 125 C | circuit |
| release_edges, power-up and after the dip | exactly 1 | 1 | five corners, -40 and 125 C | circuit |
| vref_held: VREF while held | <= 100 mV | 0.10 mV | five corners, -40 and 125 C | circuit |
| brownout_peak: VREF over final, 20 us dip to 1.5 V | <= 5 % | 1.9 to 5.3 %, missed at ff and fs, 125 C | five corners, -40 and 125 C | circuit |
| brownout_settle: 50 us after the dip | <= 1 % | 0.05 % or less | five corners, -40 and 125 C | circuit |
| psrr_margin (goal 30 dB) | >= 26 dB | 29.6 to 38.1 dB | five corners | circuit |
| idd_budget | <= 35 uA | 29.8 uA | tt | circuit |

x_vthn and x_vthn_code are the design review's own rows. Three recorded attempts (doc/attempts)
show that meeting them costs 3 to 9 ppm/C of box TC at the best code, so the design keeps the bow.
The drawn core alone (`signoff run signoff/alcvtref_core.toml`) passes DRC with the kit's deck,
LVS and its own row vthn_slope (-896 uV/K at tt).

## Temperature coefficient and trim

![VREF against temperature](plot_vref_t.png)

![TC slope against code](plot_slope_code.png)

Before trim, at code 16, VREF's box TC is 57 ppm/C at tt (model) and 56 to 168 ppm/C (model, worst at ff) over the
corners, and 65 ppm/C on average over 300 mismatch samples at tt, with a
standard deviation of 25 ppm/C and a worst sample of 205 ppm/C. The trim moves the least-squares
slope by 12.0 to 16.4 ppm/C a code (row trim_step), with no reversal over the 32 codes, so its
reach of about 430 ppm/C covers every corner and sample that was run.

VREF at 27 C, code 16, is 724.9 mV at tt. Over 300 mismatch samples at tt its standard deviation
is 5.2 mV (709.5 to 741.5 mV); over the corners it runs from 690.8 mV (ff) to 759.5 mV (ss) (model). The trim moves
this value as well, by about 1.7 mV a code (697 to 749 mV from code 0 to 31 at 25 C, tt, model),
so a trimmed part's VREF also carries its code.

After trim the residual is the curvature of VTHN + V25, which the slope trim can't take out:
30.2 ppm/C at the best continuous code at tt (model), and 31.7 ppm/C at the code the procedure
picks on the transistors. The stretch row (30 ppm/C) is met at fs alone.

## Production trim procedure

The procedure needs VREF at two codes and two temperatures, and nothing else about the part.
Its constants are fixed once, from the typical model, and are the same at every corner and on
every part (model/procedure.py):

| Constant | Value |
|---|---|
| Tester temperatures T1, T2 | -40 C and 125 C |
| Codes read | 0 and 31 |
| Target chord slope | +18.23 ppm/C of the mean of the four readings |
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
code (12.74 at tt); `make procedure` computes it and writes it into model/procedure.py.

The procedure against the zero-chord one, run on the transistors (bench trim, extracted core,
the clean-clone CI run named at the end):

| Corner | Procedure's code | Box TC (ppm/C) | Zero-chord code | Box TC (ppm/C) | Best code (trimsweep) |
|---|---|---|---|---|---|
| tt | 13 | 31.7 | 12 | 35.6 | 13, 31.7 |
| ss | 21 | 34.0 | 20 | 36.5 | 21, 34.0 |
| ff | 6 | 31.5 | 5 | 41.4 | 6, 31.5 |
| sf | 18 | 43.2 | 17 | 48.6 | 18, 43.2 |
| fs | 8 | 24.9 | 6 | 30.6 | 7, 20.9 |

The procedure gains 2.5 to 9.9 ppm/C at every corner. On the 100 mismatch samples of the row
trim_cover (20 at each corner, transistors, box TC on their 15 C grid) the procedure's box TC
averages
32.8 ppm/C (worst 50.7) against 38.4 ppm/C (worst 59.4) for the zero-chord code, a mean gain of
5.6 ppm/C. The gain is not positive on every sample (-10.3 to +13.9 ppm/C): the target is one
constant, and it picks the best of the codes swept around it in 76 of the 100 samples. At fs it
picks code 8, one above the best code 7 (24.9 against 20.9 ppm/C).

## Trim yield

![Box TC at the procedure's code over 300 mismatch samples](plot_yield.png)

The model (`make yield`: `signoff sim signoff/alcvtref.toml model --corner tt --samples 300`,
block runs with the kit's mismatch, fixed seeds 1 to 300) puts each sample through the
procedure and takes the box TC at the code it picks:

| Over 300 samples at tt (model) | Procedure | Zero chord | Best code |
|---|---|---|---|
| Meet 60 ppm/C | 100 % | 100 % | 100 % |
| Meet 30 ppm/C | 11 % | 0 % | 11 % |
| Mean box TC | 32.5 ppm/C | 40.3 ppm/C | 32.4 ppm/C |
| Worst box TC | 38.0 ppm/C | 48.9 ppm/C | 38.0 ppm/C |

The procedure picks the best whole code in 92.7 % of the samples and gains 7.8 ppm/C on
average over the zero chord. No sample failed to simulate. In CI the same bench runs 20 of
these samples (rows model_proc_tc, every sample at most 60 ppm/C, and the stretch row
model_yield30).

## Error budget

Each contributor against the 60 ppm/C row and for VREF's value at 27 C, from the model
(`make budget`: the 300 samples of `make yield` and the model bench's corner runs of the CI run).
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

- Supply current: 29.8 uA at tt, 3.3 V, 27 C, code 16 (bench idd, the mean over 400 to 500 us
  after a 10 us ramp). The ready gate's replica and comparator take about 0.8 uA of it.
- Start-up: VREF stays under 0.2 mV until the ready gate releases the buffer, then rises with the
  buffer's input filter (about 4 us) to its final value. On the 1 ms ramp the gate releases at
  1.87 V (ff, 125 C) to 2.62 V (ss, -40 C), once, and VREF's peak is 1.3 to 3.3 % over its final
  value; on the 10 us ramp the core starts after the ramp and VREF never passes its final value.
  50 us after either ramp VREF is within 0.17 % of its final value, and within 0.08 % after a
  release from the zero-current state. The gate releases when a quarter-scale replica of vsum's
  gate chain (MPGO, RG, MD into X) carries 80 % of a saturated copy of the same mirror, plus a
  share of the core current that lifts the threshold hot, where VREFC is most sensitive to the
  chain's headroom.
- Brown-out: after a 20 us dip of the supply to 1.5 V (1 us edges) VREF is within 0.05 % of its
  final value 50 us after the supply is back, and the gate releases once. In the first
  microsecond of the dip, before the gate takes hold, VREF rises 1.9 to 5.3 % (5.3 % at ff and
  5.2 % at fs, 125 C, over the project's 5 %; doc/failures.md, 46).
- Mismatch of the gate (not a row): over 20 samples at ss, -40 C on the 1 ms ramp the release
  is 2.52 to 2.70 V and the overshoot up to 2.8 %; at ff, 125 C the release is 1.74 to 1.99 V
  and the overshoot up to 7.5 %, over the 5 % that the corner row holds. Every sample releases once.
- Supply rejection: 29.6 to 38.1 dB at 100 kHz with 100 pF (34.8 dB at tt; 62.4 dB at DC, tt).
  The dip at 100 kHz is in VREFC, so the buffer's input filter (a 40 kHz pole with vsum's triode
  as its source resistance) is what lifts it. Every AC bench takes its operating point from a
  power-up: it differs from the settled power-up by at most 0.003 mV on VREF, VREFC, X and the
  buffer's first stage.
- Buffer stability: phase margin 66.3 to 84.9 deg from 10 to 100 pF at every corner; the loop
  crosses unity near 100 kHz at tt. vsum's loop, now with the gate's replica on X: 57.2 to 78.0 deg.

## Noise

![Output noise density](plot_noise.png)

Output noise at VREF, code 16, from ngspice's .noise on the whole circuit (model/noise.py, run by
the bench model at each corner; the noise of each device is summed by the block it sits in):

| Corner | 0.1 to 10 Hz (uV rms) | 10 Hz to 100 kHz (uV rms) |
|---|---|---|
| tt | 62.7 | 110.8 |
| ss | 48.2 | 88.6 |
| ff | 110.7 | 193.8 |
| sf | 103.7 | 184.1 |
| fs | 50.3 | 87.4 |

At tt the density is 8.0 uV/rtHz at 10 Hz and 0.71 uV/rtHz at 1 kHz. From 0.1 to 10 Hz the noise
is flicker noise of PMOS mirrors: vsum 48 % (its gate-chain copies MPGO, MPGD and the follower's
current source MPF), the core 22 %, the buffer 21 % and v25gen 9 %. The kit's poly resistors do
make noise in ngspice (a lone rppd and rhigh match 4kTR, tests/test_noise.py), but here they carry
0.008 % of the 0.1 to 10 Hz power and 0.55 % of the 10 Hz to 100 kHz power. The specification has
no noise row; 62.7 uV rms is about 90 ppm of VREF, so a user that needs less must filter VREF or
the mirrors must be made larger.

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

- The results table, the start-up, brown-out, rejection, current and stability figures, the area
  estimate and the plots plot_startup.png and plot_psrr.png: `signoff run signoff/alcvtref.toml`
  (extracted core, the other blocks as schematics) on the working tree that became 108ac77 (its circuits and benches), on this machine on
  2026-12-26; doc/plots.py read its build/signoff/alcvtref/spec. The gate's mismatch figures:
  `signoff sim signoff/alcvtref.toml startup --samples 20` on the same tree.
- Not made again since the ready gate and the gate chain's change (both move VREF by under
  1 mV and tc_typ by 0.2 ppm/C): the corner table of the trim procedure, the noise table, the
  error budget's corner columns and the other plots, from `.ci/run` on a clean clone of dafd5fc
  with an empty HOME on 2026-12-25 (`signoff run` in `make test`).
- Yield and the budget's mismatch columns: `make yield` on the working tree that became 4e3a128
  (300 samples at tt, model), and `make budget`.
- The procedure's target: the bench model at tt, nominal (`make procedure`), 18.23 ppm/C.
- The area: signoff's core.area_um2 of the drawn core, and the estimate above.
