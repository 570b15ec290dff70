# Design failures met

Each note: symptom, cause, fix. Runs are ngspice 45 on the kit's tt models unless a corner is named.

1. **The triode saturated and VREFC went to the rail.** Symptom: VREFC at 3.2 V, box TC in the
   thousands of ppm/C (first sizing, W/L of MT 1/5.5). Cause: the triode's overdrive (0.4 V) was below
   what I25 needs, so MT ran as a current source. Fix: the gate chain's rppd RG carries Iref and sets
   about 0.9 V of overdrive; MT longer (13 um) for the V25 size.
2. **X sat 12 mV from VTHN and moved with code.** Symptom: X - VTHN = 12..15 mV. Cause: the first vsum
   sank I25 and the gate-chain current from X with NMOS copies whose Vds differed from their diodes'
   (1.3 % of 6 uA into a 1.2 uA follower). Fix: a flipped replica follower (MF at a fixed current,
   shunt MSH absorbing the network current); the copies at X are gone. X - VTHN is still 6 to 7 mV
   (row x_vthn, open: see signoff/pending).
3. **A kink in VTHN(T) near -20 C.** Symptom: the loop current fell, then rose, with temperature.
   Cause: at cold the start-up pull-up (0.35 uA) out-pulled the half-size sense copy, SEN rose to
   0.58 V and the injectors leaked 20 nA into PB. Fix: pull-up of two 150 um PMOS in series (about
   0.15 uA), sense copy as large as M1VTH.
4. **Line regulation 10 mV over 3.0..3.6 V.** Cause: M1VTH (L = 2 um) had its drain on PB, which
   follows VDD; its channel-length modulation moved the loop current by 30 %. Fix: NMOS cascode MCV
   (gate N2) on M1VTH's drain: 0.25 mV.
5. **The extractor's current ran away to 13 uA.** Symptom: with M1VTH widened, Iout > Iin at every
   current (loop bench vtxloop). Cause: M2B's body effect makes VTHN rise with current; with the
   square-law quarter (M1A = stack/4) the loop's current gain was 0.88. Fix: M1A at 1/5.7 of the
   stack's W/L: gain 0.40 (row vtx_loop_gain), M1VTH W/L 30 for 0.86 uA.
6. **Curvature too large (50 to 100 ppm/C left at the best slope).** Cause: V25 rose as T^1.65
   (deep triode, overdrive from Iref*RG, which cancels Iref) while Vthn's bow needed T^1.47. Fix: MD,
   the diode in the gate chain, narrowed from 20 um to 2 um: it adds 16 % of the overdrive, rising with
   T. Box TC at the procedure's code, tt: 38.6 ppm/C.
7. **LSB 20..25 ppm/C with A = B = 120..170.** Cause: V25's slope grows faster than I25 (the triode is
   not deep), so one unit moves more than the linear estimate. Fix: A = B = 250 unit widths: 14.8 ppm/C
   at tt, 12.3 to 18.6 over the corners (trial runs outside CI).
8. **No operating point ("timestep too small" in the transient fallback) at random corners.**
   Cause found in part: the buffer's resistor-degenerated input pair (rppd under a floating tail
   well) and its first-stage nodes; with an ideal buffer every operating point of a 45-point battery
   converged. Fixes: input pair without degeneration (W/L 0.1 for the low gm), bodies at the pair's
   source node; `rshunt=1e12` (1 pA/V on each node) and a `.nodeset` on the buffer's first stage in
   every bench; temperature sweeps run from 125 C down to -40 C and each code starts from `reset`.
   Not fixed: some fresh operating points at -40 C and in ss still fail; the rows that need one at
   those corners stand in signoff/pending.
9. **The start-up transient stopped at 8 us ("timestep too small").** Cause: the hand-over loop
   (injector, mirrors, sense copy, SEN) rang faster than ngspice could step: the injectors (W/L 1)
   swung PB and PC by volts and SEN had 5 fF. Fix: injectors at W/L 1/8 and 150 fF (CSU) on SEN.
10. **A zero-state release at -40 C (tt) ended with VREF 307 mV away from VREFC.** Symptom found by
    a check added to the start-up benches (VREF must follow VREFC within 20 mV at the end); before it,
    settle_err_pct read 0.0005 % on a wrong state. Cause: the bench, not the start-up. `.tran ... uic`
    does not hold `.ic` values on the kit's compiled MOS models, so PB began at 1.04 V instead of
    VDD, and the disturbed start left vsum oscillating (VREFC 0.40 to 1.14 V, VREF averaging 0.807 V
    behind 100 pF). Fix: zerostart runs without `uic`, so ngspice holds the `.ic` nodes for the
    operating point and releases them, and the bench gives no figure unless its first point is the
    zero state. From there it starts at every corner, -40 and 125 C. The oscillation itself is a
    fault of vsum's loop and is still open (it also ends the 10 us ramp at fs, -40 C).
11. **Bench bugs found by the measurement tests.** `reset` drops the `save` list, so the core
    current column held one value (fixed: `save` after each `reset`). A `meas ... at={expr}` inside
    `.control` is not evaluated (fixed: times computed as vectors). A `meas` at exactly t = 0 fails
    (removed). A DC sweep to 3.6 V in 0.01 V steps stops at 3.5999 (sweep to 3.61).
    In a `let`, `<` and `>` are read as file redirection, so the vector is never made (use `lt`, `gt`).
12. **Buffer block design (bias fixture, outside CI).** Temperature did not change inside a
    `foreach` with `option temp` (one run per temperature instead); `.param ln=` shadowed ngspice's
    log function; the first run's vectors of Tian's probe were lost with the plot (keep the plot name);
    systematic offset -1.1 to -1.6 mV with a 2u/10u mirror (longer mirror: -0.35 to -0.58 mV); random
    offset sigma 3.1 mV with a 4u/20u mirror (6u/30u: 1.37 mV).
13. **No operating point at ss, then at ff once the long devices were split (R2).** `op` and the
    line bench's DC sweep failed, and the corner that failed moved with every netlist change. Cause,
    as far as traced: the kit's PSP has no voltage limiting, and Newton starts with the buffer's
    feedback input VREF at 0 V, so the loop is railed and the nodes between two off devices run to
    non-physical values (n6 at -4.2 V, a stack node at +10 V) or NaN. No single node carries it: a
    nodeset on one trim pin alone let ss converge. With every node set from a converged solution the
    operating point converges at full tolerance, so the solution is sound. Fix in the benches, with
    the options unchanged: `v(vref)=0.7` joins the buffer's nodesets in line, psrr, loop and iref, and
    the line sweep runs down from 3.61 V (2.99 V failed at ff, 3.61 V converged everywhere).
    Not proven robust: a later netlist change can move the failure again.
14. **DR-5's row could not fail.** iref_vthp read 0.79 to 0.87 against a window guessed before the
    first run. Cause: it compared Iref * R with a bench-only PMOS at a fixed current density, not with
    a threshold the stack shares. Fix: the ratio is now taken against MS1's own Vsg (0.86 to 0.92 with
    own wells); with the stack in a shared well (MS2's body at VDD) it reads 1.25 to 1.34, outside the
    new window of 0.80 to 1.10. A well shared by M3 as well cancels MS2's body effect (0.90 to 0.95)
    and this row can't see it.
15. **vsum oscillated after a large disturbance (R3).** The limit cycle at fs, -40 C after the 10 us
    ramp. Cause: Tian's probe at the gate of MSH gives 9.1 degrees of phase margin at tt with unity
    gain at 10.7 MHz; the second pole, at X (MF's source, with MD, MT and VREFC's capacitance behind
    MT), sits near 2 MHz, and CDF (37 fF) was not dominant. Fix: CDF 1.35 pF with RZ (40 kohm rppd)
    in series, its zero near X's pole. Now 69.7 to 87.1 degrees at every corner, codes 0 and 31,
    -40, 27 and 125 C, and the start-up benches give no figure unless VREFC and X are quiet at the end.
16. **Splitting M1A raised the extractor's current and loop gain.** At the same 5.7:1, two 8 um
    segments in place of one 16 um device raised the loop current from 0.87 to 1.20 uA (tt) and
    vtx_loop_gain to 0.66 at fs. The 16 um figures were an extrapolation outside the model's range.
    Narrowing M1A (1.2 um: 0.36 uA, and no longer 5.7:1) and narrowing M1VTH (more gain) did not work.
    Fix: 30 kohm rppd source degeneration (RSV) on M1VTH, widened to 120 um so the current is back at
    0.84 uA; MSEN stays its exact copy with RSS. vtx_loop_gain 0.18 to 0.38.
17. **vsumloop had no operating point at several corners.** Newton fails in the whole circuit (note
    13). The bench first runs a 400 us power-up, hands every node's final voltage to its AC deck as a
    nodeset, and gives no figure if ngspice falls back to a transient operating point, if the core
    current is outside its window, or if VREF or X is off VREFC or VTHN.
18. **xvthn swept code 0 twice.** `reset` drops `alter` as well; the alters now follow the reset.
19. **Trim steps grew from code 0 to 31 (24.1 ppm/C at ff, R6).** r(x) = (A + x)/(B + 31 - x) is
    convex (the last step 1.25 times the first), and V25 rises faster than I25 because the triode is
    not deep (another 1.10 at ss to 1.29 at ff). With binary weights the step between adjacent codes
    depends only on the code's trailing ones, so no choice of weights cancels the bend. Fix: the
    concave law r(x) = (A + 3x)/(B + x), the units steered to the output side, the diode side or a
    dump node CD held by a cascode on PC. A first cut (A = 212, B = 240, 2 um side fingers) raised
    the mean step by 8 %; A and B were refitted from the measured slope against r to 236 and 262
    with 1 um fingers.
20. **The trim generator wrote cells/trim.sch on import.** The layout script imports its constants;
    the file is now written only when the generator is run.
21. **The core alone landed in its low-current state.** The core's own bench (no start-up cell)
    swept from -40 C found VTHN at 0.25 V and I25 at 49 nA, which a 1 ms transient did not leave.
    Swept down from 125 C with the nodesets it finds the running state. With the start-up cell the
    same core at -40 C powers up to VTHN 0.586 V.
22. **The trimmed TC rose from 40 to 72 ppm/C once M1A was split.** The rppd degeneration (RSV)
    flattened the loop current to 0.60 / 0.83 / 1.16 uA at -40 / 27 / 125 C (it was 0.45 / 0.86 /
    1.42). That current biases v25gen's stack through PB, so Iref bent less and V25 more, while
    VTHN's own concave bend, which cancels V25's convex one, shrank. With an ideal current of the
    old profile in place of M1VTH the split M1A gave 37.8 ppm/C, so the profile is the cause (0.40 /
    0.86 / 1.60 gave 28.5, 0.60 / 0.83 / 1.16 gave 80.0). Fix: RSV and RSS in rhigh (0.5/11 um,
    36 kohm at 27 C), whose falling resistance steepens the current to 0.61 / 0.94 / 1.51 uA, and
    M1A at 1.5 um (5.33:1) with MF in vsum matched. 30.6 to 48.6 ppm/C at the five corners
    (schematic core), loop gain 0.22 to 0.40. Left open: X - VTHN's bow grew to 1.0 to 1.8 mV.
23. **M1A at 1.55 um took the fs current out of the benches' window** (0.902 uA at -40 C against
    0.90). Fix: 1.5 um.
24. **A cascode on M1A's drain (MCA) stopped the 10 us ramp at tt, -40 C.** It was tried to give
    M1A the drain voltage of its replica MF and so shrink X - VTHN's bow (0.69 to 1.50 mV with it).
    Fix: removed; the bow stays open.
25. **Start-up transients stop at -40 C on the schematic core** ("timestep too small", trouble with
    node vdd_ic: the 10 us ramp at ss, ff, sf and fs, the 1 ms ramp at fs, the zero-state release
    at ff). The same runs on the extracted core (the benches' netlist in CI) settle, 0 % at every
    corner. Not traced; the schematic core has no wire capacitance on its inner nodes.
26. **The extracted core ran the trim sweep five times slower than the schematic.** Magic writes
    each finger as its own device (955 of them against 180 instances); ngspice updates every
    instance at each temperature step. Fix: layout/merge_fingers.py joins parallel fingers of one
    device into one instance with their widths, areas and perimeters summed (the project's
    `extracted` netlist, which LVS and pex check against the schematic and Magic's capacitance).
27. **DRC M1.b on the drawn core after a row grew taller** (a clean-clone CI run). A tie's stub
    ended 0.1 um above the row's base while the ptap1 PCell, drawn taller for that row, starts its
    Metal1 0.11 um up, so a 10 nm notch was left. Fix: a tie's stub reaches the middle of the tie.
28. **Removing X - VTHN's bow made the trimmed TC worse.** With MSH at 1/8 or 2/8 um (2/4 um kept),
    MF stays saturated, the bow falls to 0.09 to 0.40 mV and x_vthn is met, but the box TC at the
    best code rises by 2.9 to 8.9 ppm/C (sf 48.6 against 43.2). The bow is convex and opposes the
    curvature that VTHN + V25 leaves after the slope trim. Fix: none; MSH stays 2/4 and x_vthn is
    recorded out of reach (doc/attempts/x_vthn_1.md to _3.md).
29. **The zero-chord procedure missed the best code by one or two codes** (tt 12 against 13, sf 17
    against 18, fs 6 against 7; 35.9 against 32.2 ppm/C at tt). The residual after the slope trim is
    S-shaped, so the best box has a positive chord slope. On the extracted core's trim sweeps of
    the last clean-clone run, a target chord slope of +15 ppm/C picks the best code at all five
    corners. Fix: the procedure aims at the chord slope of the typical model's best box
    (model/procedure.py).
30. **.noise stopped at once** ("Noise input source vsup has no AC value"). Fix: `ac 1` on the
    supply source of the noise deck (model/noise.py); the output noise does not depend on it.
31. **The noise raw file held the integrated plot, not the spectra.** ngspice numbers its noise
    plots after the analyses that ran before. Fix: `setplot previous` right after `noise`, and the
    parser checks the plot's name.
32. **ngspice's per-device integrated noise is wrong for the kit's OSDI devices** (buf xm4c 5.9 mV
    against 27.6 uV from its own spectrum, 127 uV in all). Fix: only the spectra are read, the
    integral is taken in Python, and the devices must add up to the total spectrum within 0.1 %.
33. **.noise refused under `option klu`.** Fix: the noise deck sets `option sparse`.
34. **The loop bench found no operating point at ss MOS with bcs passives, 33 pF** (a crossing).
    Fix: initial guesses for VREFC and VTHN beside the buffer's (benches/loop.sp, since replaced by benches/loop.py, whose operating point comes from a power-up); the figures at
    the locked corners are unchanged.
35. **The model's V25 law missed the vsum block by 0.67 mV at 125 C** with V25 quadratic in I25.
    At 125 C the triode carries V25 at up to half its overdrive. Fix: the triode law
    I25 Rtri = V25 - V25^2 / (2 Vov), fitted per temperature (largest miss 46 uV over the corners
    and samples run).
36. **The model's bias block took 61 s for its 32 codes.** Each code's operating point needs
    dynamic gmin stepping (about 1450 Newton iterations). Nodesets, gminfactor and a nested sweep
    gave nothing. Fix: no `reset` between the runs of a block deck (same results, 11 s less).
37. **With trim_bit_swapped at ss the model bench printed no figure**: the procedure found no code
    ("needs r = -0.149") and its error voided the run, which is no catch. Fix: without a procedure
    code only the procedure's figures are left out; the rest stand and the rows on those fail.
38. **modeltests printed spurious figures** (`want=0.55`): pytest's tracebacks have
    `name = value` lines, and sign-off reads both stdout and stderr. Fix: pytest's report goes to
    pytest.log in the run folder.
39. **The whole-circuit DC sweep settles slightly off its own operating point** (I25 2.4e-4 high
    once the sweep leaves its start, even at reltol 1e-6, only with buf in the circuit). It puts
    -30 to -120 uV into model_fit, which stays at 0.10 to 0.16 mV. Not traced further.
40. **VREF follows the supply during a slow ramp** (found in the datasheet's start-up plot, not
    by a row). On the 1 ms ramp VREF peaks at 1.33 to 1.49 V (VDD 1.9 to 2.3 V) at every corner
    and temperature run, then falls to its final value; on the 10 us ramp it overshoots by 82 to
    255 mV. Cause (startup deck at tt, -40 C, 1 ms, with vsum's nodes saved): the buffer only
    follows VREFC, and VREFC sits 20 to 40 mV under VDD from VDD = 1.2 V until VDD = 2.15 V,
    although the triode MT is on (G25 near VDD, X at 0.43 to 0.59 V). The bias has not
    regulated yet (PR, PC and IREF low), so the trim's mirror sources more current than MT can
    sink; at VDD = 2.15 V VREFC drops to 0.9 V within 25 us. A starvation detector that clamps
    VREF while the buffer's mirror carries no current (tried on a copy of the netlist) only cut
    the peak to 1.18 V and set the buffer chattering between clamp and loop; not kept. Open: the
    rows judge VREF 50 us after the ramp and are met; doc/datasheet.md states the hazard. Fix
    candidates, not tried: a clamp from VREFC to X, or I25 held off until the bias regulates.
41. **The whole-circuit sweeps gave two answers 0.12 mV apart** (39 traced further; trimsweep's
    slopes at tt jumped by 0.45 ppm/C at 13 of the 32 codes). At code 31, 120 C, an operating
    point taken fresh gives VREF 765.58 mV and one reached by the sweep from 125 C 765.70 mV; both
    hold at reltol 1e-6. They differ in the trim's dump node CD (1.4 mV, it carries only leakage
    at code 31) and the start-up's pull-up stacks (0.12 mV). ngspice's gmin stepping, tried first
    for every fresh point, lands on one or the other and costs three times the iterations of
    source stepping. Fix: the whole-circuit decks of benches/measure.py (trim, trimsweep, the
    model's circuit runs) take source stepping first, and ngspice's whole chain only if that deck
    fails; every code now follows the sweep from 125 C (trimsweep at tt: slopes in even steps of
    13.5 to 14.7 ppm/C, tc_typ 31.7 against 32.2 ppm/C, 57 s against about 150 s). The model's
    bias block keeps gmin stepping: source stepping there left I25 2.6e-4 off and lost a line
    run. Which of the two states a transient settles to is not traced.
42. **A fault's core build failed in CI** (`FileNotFoundError: /tmp/via_stack_code_pre.py`): the
    kit's PCell library writes its preprocessed modules under fixed names in the temp folder and
    removes them, and the faults trim_bit_swapped and trim_bit_swapped_model built their cores at
    the same time. Fix: every KLayout run in the Makefile gets its own TMPDIR under build/tmp.
43. **VREF rode the supply during power-up** (40 traced further; DV-2). Two causes, one after the
    other: until the bias regulates, the trim's mirror sources more than the triode MT sinks; after
    that, vsum's gate chain (G25 = X + Vgs(MD) + Iref RG) has no headroom yet. At ss, -40 C, G25
    sits 2.68 V up, and with MPGO cascoded on PC the chain reached 95 % of its current only at
    VDD 2.84 V and was 0.3 % short at 3.0 V. Fixes: MPGO and MPGD lose their cascodes and become
    W/L 4 near weak inversion (95 % at 2.73 V); the new cell `ready` holds the buffer until a
    quarter-scale replica of MPGO, RG and MD into X carries 80 % of a saturated copy, plus a share
    of the core current that raises the threshold hot, where VREFC is four times as sensitive to
    G25. Tried and dropped on the way (trial decks on build/netlist, signoff sim at the five
    corners, -40 and 125 C): holding the buffer by pulling its first-stage node to VDD (it slewed
    out at release and overshot 10 to 22 %); holding its input at VSS behind a 500 kohm, 8 pF
    filter with the bias on (the first stage wound up against the output pull-down, 3 to 13 % on
    the 1 ms ramp); a 2 Mohm, 8 pF filter (under 1 % overshoot, but 4 to 19 % short 50 us after a
    10 us ramp); a filter loading VREFC while held (VREFC sagged toward X, the replica saw it and
    the gate chattered hundreds of times). Kept: while held the
    buffer's bias line is at VDD, its output and its input filter (1.5 Mohm, 2.5 pF) at VSS, and the
    filter is joined to VREFC only after MH lets go, so the follower tracks its own rising input.
44. **Whole-circuit operating points failed once the ready gate was in** (trim at tt: box TC
    1211 ppm/C at code 31). Newton, gmin and source stepping all fail on the comparator and its
    inverters, and ngspice's transient operating point, 10 us long by default, ended with the
    buffer's filter half charged, so the first point of each DC sweep (125 C) sat 100 to 150 mV
    low. Nodesets of the gate's nodes, and of every node from a power-up at code 0, did not help at
    code 31. Fix: `optran 1 1 1 0.2u 100u 0`, which benches/measure.py adds to the start-up file
    of the bench scripts' whole-circuit DC decks (the plain decks xvthn.sp and dv25.sp set it in
    their control sections, note 52): the transient operating point now runs 100 us from the
    zero state, a power-up that settles the gate and the filter (trim at tt: code 13, 31.3 ppm/C
    against 31.7 before the gate).
45. **Transient runs stopped at the gate's flip** ("Timestep too small", trouble with node
    vdd_ic) at a few corners: tt, -40 C on the 10 us ramp, ff and sf, 125 C in a 10 us power-up
    with 0.5 us steps. Each small change to the circuit or the options moved the failure
    elsewhere. Bare switch gates and a hysteresis current steered through a floating node were
    the two parts that made it likely: 96 fF on the gates of the switches and no hysteresis
    removed it in every run since. The comparator's threshold replaces the hysteresis margin:
    release_edges is 1 at every corner on both ramps and after the brown-out.
46. **VREF rose 2 to 5 % in the first microseconds of a brown-out** (brownout bench, 3.3 V to
    1.5 V in 1 us). The buffer's output moves up before the gate takes hold of it, most at 125 C.
    With the hysteresis of the first sizing the gate did not take hold at all at ff, 125 C (at
    1.5 V the replica still carried 77 % of the copy, over the lowered threshold) and VREF rode up
    20 %. Twice the core-current share met the row (4.8 % at fs, 125 C) but put the threshold at
    0.97 of the replica at ff, 125 C, too close for mismatch (G1 in the review table). Kept: no
    hysteresis, copy at 0.8, the single share; brownout_peak is 5.3 % at ff and 5.2 % at fs,
    125 C, in signoff/pending. The first-microsecond rise itself is not traced.
47. **Supply rejection at 100 kHz: levers tried** (own row psrr_margin, 26 dB). VREF follows VREFC
    within 1 dB at 100 kHz, so the dip is in VREFC, not in the buffer (ff: VREFC -19.2 dB).
    2 pF from VDD to the buffer's bias PR, to PC, to PB or to IGP: no change (under 0.5 dB). 5 pF
    on VREFC: +3 dB; 20 pF: +12 dB. Kept: the start-up filter in front of the buffer (1.5 Mohm,
    2.5 pF with MT as the source), 29.6 to 38.1 dB at the five corners (signoff sim psrr).
48. **DRC off grid once the core was packed into rows of one length.** Spreading a row's slack
    evenly between its devices put their origins off the kit's 5 nm grid (7540 contacts, 2044
    Metal1 shapes). Fix: device origins rounded to 10 nm.
49. **The trim array's paired devices had centroids up to 0.2 um apart in y**, although every
    piece had its partner in the point-mirrored slot. The rows were symmetric by index, not by
    position: the channels between them held 10 to 14 tracks. Units of narrower fingers also sat
    on the strip edge, so M1A and MF lay 1.25 um below the extractor's 4 um units. Fix: the
    channels facing each other across the array's middle are made equally tall (2.5 um more
    height), and narrow units are lifted onto their array's middle line; every paired device now
    shares one centroid within 2 nm.
50. **A curvature term in the gate chain moved the trim's centre past code 31.** A PB copy of
    47 nA into G25 (W/L 1/20 of the unit) cut the best-setting box TC at tt from 35 to 15 ppm/C,
    but moved the slope at every code by about -165 ppm/C: the best setting went from code 14 to
    29.8, and 0.12 uA put it past 31. A 3 Mohm rppd across the triode did the same (16 ppm/C at
    code 28.9). Both bend V25 by letting part of it saturate, which also takes its slope. Fix:
    the triode made longer (2 x 7.7 um, was 2 x 6.5 um), so V25 and the trim's steps grow back by
    the part the term takes (trial decks at tt, codes 0 to 31 in steps of 4).
51. **RG as the re-centring knob made the trim steps run away.** RG cut from 1100 to 900 um moved
    the code-0 slope by +318 ppm/C and stretched the steps to 17 to 70 ppm/C a code, growing
    with code; 800 um gave up to 1300 ppm/C a code. The triode is then near the edge of
    saturation and V25 follows 1/(Vgt - V25/2). MT's length scales V25 without moving the
    overdrive, so the steps stay even (12.4 to 13.6 ppm/C).
52. **x_vthn read 0.43 to 0.71 mV on the extracted core, 0.29 to 0.41 mV in a trial deck of the
    same circuit.** The plain decks xvthn.sp and dv25.sp take ngspice's own transient operating
    point, 10 us, at their first point (125 C), and it left X 0.4 mV off its settled value there,
    which the bow read as curvature. Fix: `optran 1 1 1 0.2u 100u 0` in both decks' control
    sections, as the bench scripts run it (note 44).
53. **The model's bias block lost its operating point at some corners and samples** once the
    extractor was cut into series units (sf nominal; 7 to 10 of 20 mismatch samples at tt):
    "Transient op failed, timestep too small, trouble with node vdd_ic", at a different code each
    time. The old extractor, or the new one with M1A and MF put back as two 8 um segments, ran
    every failing sample; 10 or 100 pF on the supply, nodesets of the bias lines, other optran
    steps and source stepping first did not. The inner nodes of the 4 um units carry almost no
    capacitance. Fix: `.options cshunt=1e-15` (1 fF from every node to ground) in the model's
    block decks, which are DC only; the seven failing samples then ran every code.
    `make yield` on 91241e6 still lost samples 61 and 265 of 300 the same way; 10 fF per node did
    not save sample 61. Not solved yet.
54. **CI took 2622 to 2697 s against the 30 minutes aimed at.** The trim sweep was 7800 of the
    13,200 CPU seconds of the alcvtref rows: every mismatch sample ran nine temperature sweeps,
    the procedure's two, the same two again in the second deck (to show it loaded the same draw)
    and the code +-2. Each sweep costs one operating point of about 5 s, 4 s of which is
    ngspice's source stepping failing before the 100 us transient (note 44); the points cost
    next to nothing. A shorter transient, source stepping off, a supply ramp in the transient
    and nodesets from an earlier solution all landed the whole circuit 24 uV to 2 mV elsewhere,
    or failed at some codes, so the operating point stays as it is. A 1 or 2 us transient step
    saved nothing and lost one of 32 operating points; sweeping the codes inside one 2-D DC sweep
    made ngspice solve an operating point at every outer step and lose most inner ones. The faults then took 1017 s,
    because signoff runs them side by side with its jobs shared out, and the trim sweep's fault
    ran its five corners two at a time. Fix: a sample sweeps the code +-1; the second deck checks
    the mismatch draw (the threshold and mobility draws of two devices, echoed by ngspice)
    instead of repeating the procedure; `make test` runs signoff with three jobs a core. The
    clean-clone CI of 9d7cc3c then took 2427 s: the faults 613 s, but the rows 1742 s, longer than
    the 1680 s at one job a core before the cut. signoff starts the benches in the order of their
    rows, and the model bench's 25 runs, about 100 to 190 s of CPU each, started 989 s in, on
    cores three times oversubscribed. The clean-clone CI of d5ff87a, with nothing else on the
    machine, took 1983 s (rows 1386 s, faults 527 s). Still over 30 minutes; not solved.
55. **The shutdown ladder made of one unit resistor was 592 rhigh instances (1800 nodes).** Every
    whole-circuit bench simulates the ladder, and one ladder bench run took 14 s instead of 3 s.
    The kit's rhigh model gives a long resistor and the unit the same temperature coefficient
    (R(66 um) / 20 R(3.3 um) constant to 11 digits from -40 to 160 C), so each segment is now one
    device whose length makes exactly its units, end resistance included, and each switched
    segment is longer by its switch's on-resistance: 22 resistors, m0 and m63 within 0.01 LSB of
    the count ratios at tt, 27 C.
56. **The shutdown comparator drew 1.06 uA at ff and fs** (tail and second stage, each a PB copy
    at half the unit's W/L). Fix: three 2u/4u in series for each (a third of the unit), 0.52 to
    0.71 uA over the corners, under the 1 uA budget.
57. **The trip sweep stopped at sf, 139.4 C**: at the trip the comparator, the Schmitt trigger and
    the tap all switch between two DC points, Newton ran out of its 50 iterations, and ngspice's
    transient operating point at that temperature failed. Fix: `.options itl2=500` in the sense's
    decks.
58. **The calibration found the flip two codes late at sf and in some mismatch samples (trip 3.3
    to 4.1 C early).** Between two codes the comparator's output sat at 1.5 V while the filter
    node behind 2 Mohm read 1.0 V, with no DC path between them: the sweep's DC points had kept
    the filter and its release delay where ngspice's 100 us transient operating point left them,
    still charging. An operating point at the same code with 500 us of transient gives OT high.
    Fix: the sense's decks run the transient operating point for 500 us.
59. **With the sense in the product, the clean-clone CI of 45fe355 failed.** The trim sweep at sf
    had not finished after its 30 minutes (it took about 4 before), the 1 ms start-up at sf, -40 C,
    stopped on a too-small time step near 2.8 V ("trouble with node vdd_ic"), and zerostart at ff,
    125 C, printed no settling figure; the rows took 2964 s against 1742 s. Not traced yet. The
    sense's cells, bench and calibration stay in the tree, and the product's top is the one
    without them until these runs are understood.
