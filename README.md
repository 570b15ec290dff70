# alcvtref — trimmed MOS-only voltage reference (IHP SG13G2, sg13_hv)

alcvtref is the voltage reference of a power-management chip: `Vref = Vthn + k·V25` (k = 1), a
threshold-voltage summation reference after "Exploiting the Vth behavior to design CMOS Voltage
References and Temperature Sensors" (Amaral, Siqueira Dias, Bueno de Moraes), sections II and III.
Only sg13_hv MOS devices, rppd and rhigh resistors and cap_cmim capacitors; 3.0–3.6 V, −40–125 C. Its TC is
slope-trimmed by a static 5-bit code (pins T4..T0) and its output is buffered into 10–100 pF.

    VDD ──┬──────────┬───────────────┬──────────────┬──────────────┐
          │          │               │              │              │
     ┌────┴───┐ ┌────┴────┐ PB,PC ┌──┴─────┐ IREF ┌─┴────┐  I25  ┌──┴─────────┐ VREFC ┌─────┐
     │startup │ │   vtx   │──────▶│ v25gen │─────▶│ trim │──────▶│    vsum    │──────▶│ buf │──▶ VREF
     │ MI1,2  │◀│ Vthn    │  N2   │|Vthp|/R│  PR  │ r(x) │       │ X = Vthn   │  PR   │Miller│ 10..100 pF
     └────────┘ │ extract │──────────────────────────────────────▶│ + I25·Rtri │       └─────┘
        SEN     └─────────┘                  T4..T0 ▲             └────────────┘
     core = vtx + trim (cells/core.sch), drawn by layout/core.py and simulated extracted

- `vtx` sets VTHN, a copy of Vthn, with a self-biased loop (stack M1B, M2B; follower M1A at
  1/5.33 of their W/L; M1VTH with rhigh source degeneration).
- `startup` pulls PB and PC down while the extractor's sense copy (SEN) carries no current.
- `v25gen` makes Iref = (|Vthp| + 2Vov − Vov3)/R in rppd, with its copies (IREF, IGP, PR).
- `trim` scales Iref by r(x) = (236 + 3x)/(262 + x) into I25: each bit sends a group of A units to
  the output side and a group of B units to the diode side, or both to a dump node.
- `vsum` copies VTHN to X (flipped replica follower) and adds V25 = I25·Rtri across a triode NMOS
  whose overdrive (Iref through RG, diode MD on X) makes V25 rise with temperature.
- `buf` is a two-stage Miller follower biased from PR.

There is no logic: the trim code is a static pin set, and its complements are made by HV inverters
inside `trim`. The specification's logic checks (self-checking bench, reset test, OpenROAD flow, a
logic fault) therefore have nothing to judge.

## Results (first cut, schematic)

Figures from `signoff run signoff/alcvtref.toml` on the xschem schematics (leaf cells) and
cells/alcvtref.spice above them; "tt" is 3.3 V, 27 C, typical devices. The table of every corner is
build/signoff/alcvtref/spec/table.md after `make test`; rows not met are in signoff/pending.

| Row (limit) | Figure | Where | Status |
|---|---|---|---|
| tc_typ: box TC with the procedure's code (<= 60 ppm/C) | 38.6 ppm/C, code 16 | tt | met |
| tc_trimmed (<= 60 ppm/C, every corner; extracted core not built) | 32.5 to 52.1 ppm/C | all five corners | met on the schematic |
| tc_trimmed_30, stretch (<= 30 ppm/C) | 32.5 to 52.1 ppm/C | all five | missed (stretch) |
| trim_step (5..20 ppm/C per LSB) | 12.3 to 18.6 | all five | met |
| trim_monotonic (0 reversals) | 0 | all five | met |
| trim_cover (<= 60 ppm/C, 20 samples a corner) | 18.2 to 56.6 ppm/C | 100 samples | met |
| line_reg (<= 6 mV) | 0.21 to 0.26 mV | tt ff sf fs; no operating point at ss | pending |
| psrr (>= 20 dB at 100 kHz) | 50.1 to 53.3 dB | tt ff sf; none at ss, fs | pending |
| phase_margin (>= 50 deg, 10..100 pF) | 65.5 to 83.8 deg | tt ff sf fs; none at ss | pending |
| startup_10us (<= 1 %) | 0 % | all but fs -40 C (vsum oscillates there) | pending |
| startup_1ms (<= 1 %) | 0 % | all five, -40 and 125 C | met |
| startup_zero (<= 1 %) | 0 % | all five corners, -40 and 125 C | met |
| idd (<= 50 uA) | 27.7 uA | tt | met |
| model_fit (<= 1 mV) | not built | | pending |

Own rows of the design review (doc/design_review.rst): v25_slope met (796 to 929 uV/K); vtx_loop_gain 0.22
to 0.51 (missed at fs); x_vthn 5.9 to 7.8 mV (missed); iref_vthp 0.79 to 0.87 (missed window);
trim_step_min met (10.6 to 14.9 ppm/C); trim_step_max 14.6 to 24.1 ppm/C (missed at ff). The
planted fault trim_bit_swapped is caught by trim_monotonic, and startup_never_injects by
startup_zero (no figure from the zero state).

Not built yet: the drawn core and its extraction, the Python model (row model_fit), the datasheet,
the project's own rule scripts, and three planted faults (signoff/pending lists each).

## Use

    make          # netlists from xschem, then the main job: the trim procedure at tt and Vref(T) at its code
    make test     # what CI runs: netlists, pytest, the whole sign-off, the pending list

The project needs the sign-off command `signoff` (installed on this machine; `signoff help`), ngspice,
xschem and the IHP SG13G2 kit under `$PDK_ROOT` (/opt/pdk). `signoff run` ends with one verdict line:
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending; `make test` fails on SIGNOFF FAIL or ERROR. CI (`.ci/run`) installs what it uses and
calls `make test`. On a clean clone with an empty HOME, `.ci/run` took 641 s on 8 cores (the rows 568 s,
the two faults 67 s) and ended SIGNOFF OPEN (run on this machine, 2026-12-25).

## Tree

    cells/      leaf cells as xschem schematics and symbols; cells/trim.sch is generated by
                cells/trim_gen.py; cells/alcvtref.spice is the hand-written top level
    benches/    plain ngspice decks (line, psrr, loop, startup, zerostart, idd; blocks/ for the review
                rows) and the command benches trim.py, trimsweep.py with benches/measure.py
    tests/      pytest of the measurement code and of zerostart's gates; tests/cases (own inputs,
                stand-in tops); tests/faults (planted bugs)
    signoff/    alcvtref.toml, the locked alcvtref.limits.toml, pending
    doc/        design_review.rst (review table, plan changes), failures.md (design failures met)

cells/buf.sch was first typed out during its design by a short script that is not kept, and has
been edited by hand since; the other schematics but trim.sch are written by hand.
