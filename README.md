# alcvtref — trimmed MOS-only voltage reference (IHP SG13G2, sg13_hv)

alcvtref is the voltage reference of a power-management chip: `Vref = Vthn + k·V25` (k = 1), a
threshold-voltage summation reference after "Exploiting the Vth behavior to design CMOS Voltage
References and Temperature Sensors" (Amaral, Siqueira Dias, Bueno de Moraes), sections II and III.
Only sg13_hv MOS devices, rppd and rhigh resistors and cap_cmim capacitors; 3.0–3.6 V, −40–125 C. Its TC is
slope-trimmed by a static 5-bit code (pins T4..T0) and its output is buffered into 10–100 pF.
A thermal-shutdown sense is designed (cells tsd_ladder, tsd_comp, tsd_filt and bench
benches/tsd.py) but not yet in the product's top: OT rises when the die passes a trip set by the
static 6-bit code TS5..TS0 (calibrated to 140 C at the hot insertion) and falls about 16 C below
it; TSEN turns it off. With the sense in, the CI lost three runs (failures.md 59).

    VDD ──┬──────────┬───────────────┬──────────────┬──────────────┐
          │          │               │              │              │
     ┌────┴───┐ ┌────┴────┐ PB,PC ┌──┴─────┐ IREF ┌─┴────┐  I25  ┌──┴─────────┐ VREFC ┌─────┐
     │startup │ │   vtx   │──────▶│ v25gen │─────▶│ trim │──────▶│    vsum    │──────▶│ buf │──▶ VREF
     │ MI1,2  │◀│ Vthn    │  N2   │|Vthp|/R│  PR  │ r(x) │       │ X = Vthn   │  PR   │Miller│ 10..100 pF
     └────────┘ │ extract │──────────────────────────────────────▶│ + I25·Rtri │       └─────┘
        SEN     └─────────┘                  T4..T0 ▲             └────────────┘
     core = vtx + trim (cells/core.sch), drawn by layout/core.py and simulated extracted;
     ready (replica of vsum's gate chain) holds buf off, VREF at VSS, until the chain has headroom

     designed, not in the top yet:
     VREF ──▶ tsd_ladder (TS5..TS0, TSEN) ──TAP──▶ tsd_comp ◀── X
                   ▲                                  │ RAW
                   └──── OT ◀── tsd_filt (RC, Schmitt) ◀┘   held by HOLD and TSEN

- `vtx` sets VTHN, a copy of Vthn, with a self-biased loop (stack M1B, M2B; follower M1A at
  1/5.33 of their W/L; M1VTH with rhigh source degeneration).
- `startup` pulls PB and PC down while the extractor's sense copy (SEN) carries no current.
- `v25gen` makes Iref = (|Vthp| + 2Vov − Vov3)/R in rppd, with its copies (IREF, IGP, PR).
- `trim` scales Iref by r(x) = (236 + 3x)/(262 + x) into I25: each bit sends a group of A units to
  the output side and a group of B units to the diode side, or both to a dump node.
- `vsum` copies VTHN to X (flipped replica follower; its follower device MF is drawn in the core
  beside M1A) and adds V25 = I25·Rtri across a triode NMOS whose overdrive (Iref through RG, diode
  MD on X) makes V25 rise with temperature. A small copy of the core current (MPCT) joins Iref in
  RG: it rises faster than Iref and bends upward, so it takes V25's T^1.5 bow out.
- `buf` is a two-stage Miller follower biased from PR, behind a 1.5 Mohm, 2.5 pF input filter.
- `ready` holds the buffer off (bias line at VDD, VREF and the filter at VSS) until a quarter-scale
  replica of vsum's gate chain into X (with a quarter of MPCT) carries 76 % of a saturated copy,
  plus a small share of the core current; then the buffer follows the filter up to VREFC. It has
  no hysteresis.
- `tsd_ladder` divides VREF in a string of 517 rhigh units (2.6 Mohm, 0.3 uA); each TS bit and OT
  short one of two equal segments above or below TAP, so the string's total never changes. A code
  step lowers TAP by VREF/517 (1.5 mV, about 1.4 C); OT raises it by 11 units (the hysteresis),
  RAW by one (the comparator's own). TSEN opens the string slowly (a 17 nA Miller ramp, about
  40 us), so VREF does not see a load step.
- `tsd_comp` compares X with TAP (PMOS pair, about 0.7 uA at most); RAW rises when X falls below
  TAP, that is when V25 = VREF − X passes (1 − m) VREF.
- `tsd_filt` passes RAW through a 2 Mohm, 10 pF filter into an HV Schmitt trigger and an inverter,
  whose output is OT. It holds the filter discharged while HOLD is high or TSEN low and for about
  50 us after, so OT never rises in a power-up.

There is no logic: the trim codes are static pin sets, and their complements are made by HV
inverters inside `trim` and `tsd_ladder`. The specification's logic checks (self-checking bench,
reset test, OpenROAD flow, a logic fault) therefore have nothing to judge.

## Results

The datasheet (doc/datasheet.md) has every figure with its plots, the production trim procedure,
the trim yield, the error budget, noise and area. The figures below are from
`signoff run signoff/alcvtref.toml` in the clean-clone CI run of 9d88572 (this machine,
2026-12-26); the clean-clone CI run of d5ff87a printed the same figures in its table. Both ran with the core (vtx + trim) drawn by layout/core.py and simulated from its extraction
(Magic's, parallel fingers merged), and the other five blocks as xschem schematics, as the
specification places them. signoff prints such a row as "met on the schematic" because the bench
also holds blocks without a layout. "tt" is 3.3 V, 27 C. Rows marked "model" are the Python
model's (model/, fitted from block runs at each corner); the rest are the circuit's.

| Row (limit) | Figure | Where | Status |
|---|---|---|---|
| tc_typ: box TC with the procedure's code (<= 60 ppm/C) | 2.1 ppm/C, code 17 | tt | met |
| tc_trimmed (<= 60 ppm/C, every corner) | 2.0 to 10.0 ppm/C | all five corners | met |
| tc_trimmed_30, stretch (<= 30 ppm/C) | 2.0 to 10.0 ppm/C | all five | met |
| trim_step (5..20 ppm/C per LSB) | 10.7 to 12.8 | all five | met |
| trim_monotonic (0 reversals) | 0 | all five | met |
| trim_cover (<= 60 ppm/C, 20 samples a corner) | 1.0 to 12.5 ppm/C (worst sf, sample 19) | 100 samples | met |
| line_reg (<= 6 mV) | 0.52 to 0.62 mV | all five, 27 C, code 16 | met |
| psrr (>= 20 dB at 100 kHz) | 41.6 to 49.1 dB | all five | met |
| phase_margin (>= 50 deg, 10..100 pF) | 66.4 to 84.9 deg | all five | met |
| startup_10us, startup_1ms, startup_zero (<= 1 %) | 0 to 0.17 % | all five, -40 and 125 C | met |
| idd (<= 50 uA) | 31.3 uA | tt | met |
| model_fit (<= 1 mV), model against circuit | 0.12 mV | tt | met |
| model_reversals (0), model | 0 | all five | met |
| model_proc_tc (<= 60 ppm/C), model | 1.4 to 9.2 ppm/C | 20 samples, tt | met |
| model_yield30, stretch (>= 0.9), model | 1.0 | 20 samples, tt | met |
| vref_overshoot (<= 5 %, goal 2), own | 0 % on 10 us ramps, up to 3.1 % on 1 ms | all five, -40 and 125 C | met (goal missed at 8 of 20) |
| ready_vdd (1.7 to 2.7 V), own | 2.12 to 2.69 V | all five, -40 and 125 C, 1 ms ramp | met |
| release_edges, brownout_edges (exactly 1), own | 1 | all five, -40 and 125 C | met |
| vref_held (<= 100 mV), own | 0.10 mV | all five, -40 and 125 C | met |
| brownout_peak (<= 5 %), own | 2.2 to 3.8 % | all five, -40 and 125 C | met |
| brownout_settle (<= 1 %), own | 0.04 % or less | all five, -40 and 125 C | met |
| psrr_margin (>= 26 dB, goal 30), own | 41.6 to 49.1 dB | all five | met |
| idd_budget (<= 35 uA), own | 31.3 uA | tt | met |
| curvature_term (<= -2 uV/K2 per uA), own | -21.3 to -13.3 | all five, code 16 | met |
| residual_tc (<= 12 ppm/C, goal 10), own | 1.9 ppm/C | tt | met |
| residual_tc_all (<= 22 ppm/C, goal 15), own | 1.9 to 7.4 ppm/C | all five | met |
| model_tests (0 failed) | 0 | | met |

Own rows of the design review (doc/design_review.rst), same run: v25_slope 817 to 940 uV/K;
vtx_loop_gain 0.13 to 0.31; iref_vthp 0.89 to 0.94; trim_step_min 10.2 and trim_step_max
13.6 ppm/C; vsum_phase_margin 62.4 to 85.6 deg; x_vthn 0.29 to 0.41 mV and x_vthn_code 0.09 to
0.11 mV (met since attempt 4, doc/attempts/x_vthn_4.md). residual_tc is the box TC with the
slope set exactly, VREF read between adjacent codes: the bow that the curvature term MPCT leaves.
The AC and noise benches (psrr, loop, iref, vsumloop, the model's .noise) take their operating
point from a power-up and print op_tran_mv, its largest difference from the settled power-up on
VREF, VREFC, X and the buffer's first stage.

The production procedure reads VREF at codes 0 and 31 at -40 and 125 C and solves for a target
chord slope of 13.45 ppm/C, taken once from the typical model (`make procedure`). It picks the
best whole code at every corner on the circuit; the box TC at its code was 24.2 to 43.6 ppm/C
before the curvature term and is 2.0 to 10.0 ppm/C now.

The drawn core (`signoff run signoff/alcvtref_core.toml`): DRC clean with the kit's KLayout deck,
LVS matching the core's schematic, extraction checked against Magic's capacitance, its own row
vthn_slope (VTHN's slope, core alone, tt) at -919 uV/K, the goal on its area, and the layout fault
core_unit_miswired caught by LVS. The own rule scripts (rules/lu_b.py, rules/metal_space.py) find
no violation on it. The core measures 4.68e4 um2 (signoff's core.area_um2, held under 60000 by a
goal row) in 23 rows of one length, most of it the trim array; the extractor's units, M1VTH with
MSEN and the PMOS mirrors are common-centroid arrays between dummies, and vsum's replica follower
MF sits beside M1A. doc/core_layout.png shows it.

Planted faults: trim_bit_swapped (caught by trim_monotonic, and as trim_bit_swapped_model by the
model's model_reversals), startup_never_injects (startup_zero), model_sign and model_step (the
model's own tests, row model_tests), ready_wrong_node (vref_overshoot: the replica's mirror gate
on VSS instead of IGP lets the buffer go early) and core_unit_miswired (LVS in alcvtref_core).
`make crossings` was run again outside CI for this version (doc/crossings.md).

## Use

    make          # netlists, the core's layout and extraction, then the main job: the trim procedure at tt and Vref(T)
    make test     # what CI runs: netlists, layout, extraction, pytest, own rule scripts, every signoff configuration

Longer runs outside CI, each recorded in doc/datasheet.md or doc/crossings.md:

    make procedure   # the procedure's target chord slope from the typical model (writes model/procedure.py)
    make yield       # the model's trim yield over 300 mismatch samples at tt (build/yield/)
    make budget      # the error budget from those samples and the last signoff run's model corners
    make plots       # the datasheet's plots (doc/plot_*.png) from the last signoff run and the yield
    make crossings   # each block's shortest bench where the corner ranges cross

and one whose figures are design checks of the thermal sense's cells, kept in its logs only:

    make tsd-blocks  # the sense's block decks at tt, with the kit's .spiceinit (build/tsd_blocks/)

The project needs the sign-off command `signoff` (installed on this machine; `signoff help`),
ngspice, xschem, KLayout and the IHP SG13G2 kit under `$PDK_ROOT` (/opt/pdk). `signoff run` ends
with one verdict line: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending; `make test` fails on SIGNOFF FAIL or ERROR. CI (`.ci/run`)
installs what it uses and calls `make test`. On a clean clone of a8ca5e7 with an empty HOME,
`.ci/run` took 3285 s on 8 cores and 22,718 CPU seconds (user plus sys) and exited 0: alcvtref
SIGNOFF PASS (36 of 36 rows in 2391 s, its six faults caught in 790 s) and alcvtref_core SIGNOFF
PASS, pytest 375 passed (this machine, 2026-12-27). That is over the 30 minutes aimed at and
nearly twice the 12,000 CPU seconds that keep a 2-core run under 120 minutes (signoff/pending
ci-cpu-time; the clean clone of d5ff87a took 1983 s on 8 cores). Nearly every run's time is whole-circuit operating points, about 5 s each (ngspice's source stepping
fails on the self-biased core and a 100 us transient finds the point), and the trim sweep alone
needs 160 of them at the nominal corners and five for each of its 100 mismatch samples
(failures.md 54). signoff/pending holds, besides that, parts that are not rows: the 4:1
extractor ratio, which signoff's LVS can't compare; the thermal sense, designed but not in the
product yet; and the third version's parts not built (every node defined at DC, the ready gate
on accuracy with RDY, the other blocks drawn, the integrator's datasheet tables).
`signoff run --release` was not run on this version.

## Tree

    cells/      leaf cells as xschem schematics and symbols; cells/trim.sch and cells/tsd_ladder.sch
                are generated by cells/trim_gen.py and cells/tsd_ladder_gen.py (with cells/sheet.py,
                their schematic writer); cells/alcvtref.spice is the hand-written top level
    layout/     core.py (draws the core with the kit's PCells), merge_fingers.py (the simulated
                extraction), png.py (the layout picture)
    rules/      own rule scripts: LU.b on every part of N+, wide-metal spacing; the device-range check
    benches/    plain ngspice decks (line, startup, brownout, zerostart, idd; blocks/ for the review
                rows; core/ for the core alone) and the command benches trim.py, trimsweep.py,
                psrr.py, loop.py, tsd.py (the thermal-shutdown sense, for a top with the sense in;
                not in signoff/alcvtref.toml yet), vrefmodel.py (bench model),
                modeltests.py, blocks/iref.py, blocks/vsumloop.py, blocks/curvature.py with
                benches/measure.py; blocks/tsd_*.sp are the sense's block decks (make tsd-blocks)
    model/      the Python model: blocks.py (fits of the block runs), vref.py (Vref and the trim),
                noise.py (.noise at VREF), procedure.py (the production trim procedure),
                set_target.py, yield_report.py, budget.py
    tests/      pytest of the measurement code, the model, the procedure, the noise integration,
                the yield and budget scripts, the plots, the rule scripts, the device-range check,
                the finger merge, the AC benches' power-up operating point, zerostart's gates and
                the ready gate's figures; tests/cases (own inputs, stand-in tops);
                tests/faults (planted bugs)
    signoff/    alcvtref.toml (every row), alcvtref_core.toml (the drawn core), the locked
                alcvtref.limits.toml, pending; extract/ (Magic's extraction for make extracted) and
                crossings/ (make crossings), which CI does not run as configurations
    doc/        datasheet.md with its plots (plot_*.png, made by doc/plots.py; core_layout.png by
                layout/png.py), design_review.rst (review tables, plan changes), failures.md,
                crossings.md, attempts/ (recorded attempts)

cells/buf.sch was first typed out during its design by a short script that is not kept, and has
been edited by hand since; its start-up switches and filter, and cells/ready.sch, were typed out by
another such script and edited by hand since. The other schematics but trim.sch and tsd_ladder.sch
are written by hand.
