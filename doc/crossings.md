# Crossings

The specification asks for each block's shortest bench to be run once, outside CI, where its
ranges cross: slow and cold, fast and hot at the lowest supply, and passives against transistors.
`make crossings` runs them on the whole circuit with the extracted core, from
signoff/crossings/alcvtref_crossings.toml (the five locked corners plus three of its own):

| Corner | MOS | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss (locked, run in CI) | ss | 3.0 V | -40 C | wcs |
| fast_hot_low | ff | 3.0 V | 125 C | bcs |
| ss_bcs | ss | 3.0 V | 27 C | bcs |
| ff_wcs | ff | 3.6 V | 27 C | wcs |

The benches are vtxloop (vtx), zerostart (startup), iref (v25gen), xvthn (vsum) and loop (buf),
each at fast_hot_low, ss_bcs and ff_wcs, and trimsweep (trim) at ss_bcs and ff_wcs. Slow and cold
at 3.0 V is the locked corner ss, so every row already runs there in CI.

## Second version, with the curvature term

`make crossings` on 9d88572 with this machine's 8 cores (extracted core, the other blocks as
schematics), 2026-12-26, while `make yield` ran beside it. Each figure is what `signoff sim`
printed; the logs stay in build/crossings/.

| Bench (block) | fast_hot_low | ss_bcs | ff_wcs | Row |
|---|---|---|---|---|
| vtxloop (vtx): loop gain | 0.131 | 0.212 | 0.213 | vtx_loop_gain <= 0.5, met |
| zerostart (startup): error 50 us after release, -40 and 125 C | 0.0001 %, 0.001 % | 0.0001 %, 0.001 % | 0.007 %, 0.071 % | startup_zero <= 1 %, met |
| iref (v25gen): Iref R against Vsg1 | 0.938 | 0.896 | 0.891 | iref_vthp 0.8..1.1, met |
| xvthn (vsum): bow, change with code (mV) | 0.30, 0.11 | 0.35, 0.11 | 0.37, 0.10 | x_vthn, x_vthn_code, met |
| loop (buf): phase margin at 10, 33, 100 pF (deg) | 82.3, 77.9, 66.4 | 83.5, 79.8, 70.0 | 84.2, 80.7, 71.4 | phase_margin >= 50, met |
| trimsweep (trim), nominal: best box TC and its code; best setting between codes; steps (ppm/C) | | 5.7 at code 4; 5.0 at 4.4; 12.2 to 13.2 | 23.4 at code 31; past 31; 10.6 to 12.0 | trim_step, trim_monotonic met; best code under 60 and 30 |

Every block works at the three crossings. The curvature term widens the spread of the zero-slope
code over the corners: at ss_bcs it sits near code 4.4, and at ff_wcs the slope at code 31 is still
-24.6 ppm/C, so the best setting lies just past the trim's end and code 31 leaves 23.4 ppm/C (the
best setting at the locked corners runs from 10.3 at fs to 23.7 at sf). The run before the
curvature term (below) had the ff_wcs zero near code 26. The residual bow at ss_bcs, 5.0 ppm/C,
is inside the 22 ppm/C that residual_tc_all holds at the locked corners.

## The first version

### What was run

`make crossings` on fc8dea0 with this machine's 8 cores (extracted core, the other blocks as
schematics), 2026-12-25. Its trim sweep was first started with the mismatch samples and stopped;
the nominal sweep at the two passive crossings was then run alone with `--samples 0`, as the
target now does. Each line is what `signoff sim` printed; the logs stay in
build/crossings/.

| Bench (block) | fast_hot_low | ss_bcs | ff_wcs | Row |
|---|---|---|---|---|
| vtxloop (vtx): loop gain | 0.219 | 0.302 | 0.303 | vtx_loop_gain <= 0.5, met |
| zerostart (startup): error 50 us after release, -40 and 125 C | 0 %, 0 % | 0 %, 0 % | 0 %, 0 % | startup_zero <= 1 %, met |
| iref (v25gen): Iref R against Vsg1 | 0.932 | 0.889 | 0.884 | iref_vthp 0.8..1.1, met |
| xvthn (vsum): bow, change with code (mV) | 1.83, 1.20 | 1.31, 0.97 | 1.41, 0.89 | x_vthn, x_vthn_code: missed, as at the locked corners (pending) |
| loop (buf): phase margin at 10, 33, 100 pF (deg) | 82.0, 77.4, 65.7 | 83.4, no figure (79.7 with the added guesses, below), 73.5 | 84.1, 80.6, 71.1 | phase_margin >= 50 |
| trimsweep (trim), nominal: best box TC, its code, steps (ppm/C) | | 30.9 at code 4, 13.7 to 15.3 | 50.6 at code 23, 12.6 to 15.0 | trim_step, trim_monotonic, best code under 60: met |

At ss_bcs the slope at code 0 is -66 ppm/C, so the zero-slope code sits near 4, four codes from
the low end of the trim; at ff_wcs the slope at code 31 is +79 ppm/C (zero near code 26).

At ss_bcs with 33 pF the loop bench found no operating point ("timestep too small" in ngspice's
transient fallback, failures.md 13); the 10 and 100 pF runs of the same corner gave 83.4 and 73.5
degrees. With two more initial guesses in benches/loop.sp (VREFC 0.7 V, VTHN 0.55 V; the deck is since replaced by benches/loop.py) the case
solves: `signoff sim signoff/crossings/alcvtref_crossings.toml loop --corner
ss_bcs,fast_hot_low,ff_wcs` gave 83.4, 79.7 and 73.5 degrees at ss_bcs (10, 33, 100 pF), 65.7 to
84.1 degrees over the three crossings, and the locked corners stayed at 65.8 to 84.9 degrees
(`signoff sim signoff/alcvtref.toml loop --corner tt,ss,ff,sf,fs`), the same as before. The x_vthn
rows miss at the crossings as at the corners; they are recorded out of reach (doc/attempts). No block stopped working at a
crossing; the loop current ran from 0.79 uA (ff_wcs, 27 C) to 1.85 uA (fast_hot_low, 125 C), inside
the benches' window.

### An earlier trial

Before the extractor's rework (failures.md 22) the trim sweep was tried at two passive crossings
from a copy of the configuration with two extra corners at 3.0 V, ss MOS with bcs passives and ff
MOS with wcs passives (the sweep sets its own temperatures):

| Crossing | Slope zero near code | Steps (ppm/C) | Best box TC |
|---|---|---|---|
| ss MOS, bcs passives, 3.0 V | 5 | 16.3 to 17.4 | 55.5 ppm/C at code 5 |
| ff MOS, wcs passives, 3.0 V | 31 (slope -1.2 ppm/C at code 31) | 13.9 to 16.2 | 87 ppm/C at code 28 |

On that state the trim's upper reach was at its end at ff with wcs passives, and the best code
missed 60 ppm/C there. The circuit has changed since, so these figures do not stand for it.
