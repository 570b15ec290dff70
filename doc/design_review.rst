Design review
=============

We keep every fault found by reading the plan or by running the first cut here, with the case
that shows it, how bad it is, what was done and the run that covers it. Figures of the plan
review are from the schematic (xschem leaf cells, cells/alcvtref.spice above them); those of the
later sections are from signoff run with the core extracted from its layout, unless a row says
otherwise.
"signoff run" is ``signoff run signoff/alcvtref.toml`` as ``make test`` runs it, with its table in
build/signoff/alcvtref/spec/table.md. "signoff sim" is ``signoff sim signoff/alcvtref.toml BENCH
--corner ...`` on the same netlists. A trial is an ngspice run outside CI on build/netlist, named
by what it swept. Severity: high stops the reference from meeting a binding row at some corner,
medium lets a check pass a wrong result or costs margin, low costs time or clarity.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, result
   * - DR-1 V25 falls with T
     - I25 as a square-law current into a triode: mobilities cancel and V25 falls about 0.9 mV/K
     - high
     - Iref = \|Vthp\|/R in rppd, mobility-free; the triode alone makes V25 rise
     - row v25_slope (bench dv25, 27 C, code 16, 300..1500 uV/K): +855 uV/K at tt, 796 to 929
       over the corners, met (signoff run)
   * - DR-2 extractor loop gain grows with current
     - body effect of M2B and M1A gives a current gain near 1 at Vov 0.25 V: runaway or no
       operating point
     - high
     - M1A at 1/5.7 of the stack's W/L (failures.md 5); now 1/5.33 with rhigh degeneration (V1)
     - row vtx_loop_gain (bench vtxloop, max 0.5): 0.22 to 0.40 at the five corners, met
       (signoff run)
   * - DR-3 stacked replica of the network
     - a copy on VTHN loses 0.9 V of gate drive, so k is not 1 and VDD moves it 60..90 mV
     - high
     - one network only, on X in vsum, overdrive referenced to X through MD
     - rows line_reg and v25_slope: line 0.25 mV at tt (signoff run)
   * - DR-4 trimmed current shifts X
     - I25 returned through the follower moves X by 10..100 mV with code and T
     - medium
     - flipped replica follower in vsum, the follower's current fixed (failures.md 2)
     - rows x_vthn and x_vthn_code (bench xvthn, recast below): bow 0.29 to 0.41 mV, change with
       code 0.09 to 0.11 mV, both met since attempt 4 (signoff sim xvthn, five corners)
   * - DR-5 no turnaround, 2Vthp stage not 2Vthp
     - shared-well stack: Vsg gains 0.28 V of body effect, 1.6 to 2.9 times the current
     - high
     - NMOS turnaround MNI in v25gen; stack PMOS in own wells
     - row iref_vthp (bench iref, recast below): 0.88 to 0.93 at the five corners, its operating
       point from a power-up (signoff run)
   * - DR-6 trim reach cannot cover the corners
     - V25 size moves about 30 % over corners while the reach is -20/+27 %
     - high
     - rppd, not rhigh; code solved through r(x) and clamped
     - row trim_cover (20 samples a corner): met in all 100, worst 48.6 ppm/C (sf, sample 6);
       code-0 and code-31 slopes straddle zero at every corner (signoff run)
   * - DR-7 start-up senses its own injection
     - a PMOS copy on PB turns the injector off before PC moves; dead at ss, -40 C
     - high
     - sense copy MSEN on VTHN, which conducts only with the NMOS side; injectors on PB and PC
     - row startup_zero (bench zerostart, release from the zero state): 0 % at all five corners,
       -40 and 125 C (signoff sim zerostart --corner tt,ss,ff,sf,fs)
   * - DR-8 ramps cannot see a dead start-up
     - junction charge starts the loop on a ramp, so a dead injector passes the ramp rows
     - medium
     - locked row startup_zero; fault startup_never_injects
     - the fault patch run on a copy at all five corners: no figure at nine of ten points, 99.9 %
       at ff 125 C (leakage starts it late); caught by startup_zero in ``.ci/run`` (faults 2 of 2)
   * - DR-9 a partial run passes a trim row
     - a sweep cut short, a code flat at a rail or a NaN slope reads as the best code
     - medium
     - benches/measure.py counts a code only with every point, its pins and the core current in
       window
     - tests/test_measure.py (dropped point, NaN, flat at a rail, current out of window each fail):
       77 tests pass (``python3 -m pytest -q tests/test_measure.py``)
   * - DR-10 dead-core check must be a window
     - a check for zero passes a core started to 10 %
     - medium
     - every bench prints icore_ua and gives no figure outside 0.5..2 times the typical curve
       (benches/icore_window.inc); start-up benches also need VREF within 20 mV of VREFC
     - every bench (signoff run); the VREFC check is what exposed the vsum oscillation of R3
   * - DR-11 corner allowance assumed
     - A = B = 150 leaves too little reach at ff and sf
     - medium
     - A = B = 250, set from the measured LSB (failures.md 7); since replaced by the concave law
       r(x) = (236 + 3x)/(262 + x) (R6)
     - row trim_step (lsb_ppm every corner): 12.3 to 18.6 ppm/C, met (signoff run)
   * - DR-12 sampled trim sweep breaks CI time
     - 114,000 whole-circuit points for one bench
     - low
     - samples run the procedure's code +-2 at 15 C steps; since cut to +-1, and the second deck no
       longer repeats the procedure's two sweeps (it checks the mismatch draw instead)
     - ``.ci/run`` on a clean clone of 6e13bdb with an empty HOME: 1819 s on 8 cores, the alcvtref
       rows 1075 s and its six faults 690 s, just over the 30 minutes aimed at; on 9d7cc3c, with
       the curvature term, ready gate and series-unit core since added, 2427 s (rows 1742 s,
       faults 613 s), and on d5ff87a 1983 s (rows 1386 s, faults 527 s), over it
   * - DR-13 slew and current
     - at the low bias end stage 2 slews at 0.06 V/us
     - medium
     - slew budget 0.06 V/us within the 50 us
     - row startup_10us at ss: 0 % at -40 and 125 C (signoff run)
   * - DR-14 headroom without body effect
     - at ss, 3.0 V, -40 C the core regulates only from 2.75 V
     - medium
     - own wells for the v25gen stack; low-voltage cascodes
     - tc_trimmed, the start-up rows and psrr met at ss, psrr and loop with their operating point
       from a power-up; ``make crossings`` (doc/crossings.md, run before the ready gate): every
       block worked; ready_vdd 2.62 V at ss, -40 C (signoff run)
   * - DR-15 curvature decides the TC row
     - V25 as T^1.7 leaves 48 ppm/C after the best slope
     - high
     - MD's share of the triode overdrive chosen for curvature (failures.md 6)
     - row tc_typ: 31.5 ppm/C at tt with the procedure's code 13 (signoff run)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, result
   * - 1 corners hide the trim-range spread
     - slow MOS with low rppd adds instead of cancelling: +26 to +31 % of slope, beyond code 0
     - high
     - none yet. V25 here goes as 1/(beta R_G), so MOS and poly corners that part add up
     - trial (tt temperatures, codes 0/16/31): code-16 slope +183 ppm/C at ss MOS with bcs
       resistors, -205 at ff MOS with wcs; zero slope at codes about 2 and 30. Not a row yet,
       pending ``crossing-trim-cover``
   * - 2 series rppd makes the spread worse
     - the series drop falls at 2300 ppm/K, so the triode keeps its full 1/R spread
     - medium
     - no series rppd in the network; the triode's overdrive is Iref times R_G, ratio-metric to
       Iref's rppd
     - its spread with rppd +-10 % is part of the pending ``crossing-trim-cover``
   * - 3 trim constants fitted per corner
     - a tester uses typical constants, so a corner's bench code is not the production code
     - high
     - two fixed temperatures (-40, 125 C) and one target chord slope at every corner and
       sample (model/procedure.py: T1, T2, TARGET_PPM, code_from_readings)
     - rows tc_typ and tc_trimmed (signoff run)
   * - 4 only the mean step is checked
     - 17 units in bit 4 gives one 30 ppm/C step while the mean stays near 15
     - medium
     - trimsweep prints step_min_ppm and step_max_ppm
     - own rows trim_step_min (>= 5) and trim_step_max (<= 20) at every corner: 10.6 to 14.9 and
       14.6 to 24.1 ppm/C, max missed at ff, pending (signoff run)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, result
   * - R1 zero-state bench not at the zero state
     - with ``uic`` the kit's compiled MOS models drop the ``.ic`` values: at tt, -40 C PB starts
       2.26 V below VDD and the run ends with vsum oscillating (VREFC 0.40 to 1.14 V between 400
       and 550 us, VREF 0.807 V), read as a false start
     - high
     - no ``uic``: the operating point is solved with the ``.ic`` nodes held, then released. The
       bench gives no figure unless its first point has PB and PC within 50 mV of VDD and N2,
       VTHN under 50 mV
     - signoff sim zerostart --corner tt,ss,ff,sf,fs: first points at the zero state, 0 % at every
       corner, -40 and 125 C. Same deck with ``uic`` at tt, -40 C: pb_start_mv 2259, no figure.
       tests/test_zerostart.py runs the deck on a stand-in top: the known 2.0 % error, and no
       figure with any of PB, PC, N2, VTHN held off its start value, PB 60 mV off, the core at
       0.3 times typical, VREF 30 mV off VREFC, or a node missing
   * - R2 no operating point at ss
     - ``op`` at ss, 3.0 V, 27 C fails with the benches' options while a power-up transient
       settles (VREF 0.737 V); after the long devices were split the failure moved to ff
     - high
     - traced in part (failures.md 13): the kit's PSP has no voltage limiting and Newton starts
       with the buffer's feedback input at 0 V. The whole-circuit decks add ``v(vref)=0.7`` to
       the buffer's nodesets and the line sweep runs down from 3.61 V; vsumloop hands its AC deck
       the nodes of a 400 us power-up. Options unchanged. Not proven robust to later netlist changes
     - signoff run: psrr, phase_margin and iref_vthp give figures at all five corners, some only
       through ngspice's transient fallback for the operating point (signoff notes it). The DC
       sweep of line still failed at ss once the extractor changed, so line now reads VREF on a
       slow supply ramp (3.0 to 3.6 V over 500 us, quiet plateaus): 0.29 to 0.31 mV
   * - R3 vsum holds a limit cycle
     - 10 us ramp at fs, -40 C: VREFC swings 0.35 to 1.23 V between 410 and 560 us while VREF
       averages 0.833 V behind 100 pF (trial on the startup deck of signoff sim startup --corner fs)
     - high
     - CDF 1.35 pF with RZ 40 kohm in series (failures.md 15). startup and zerostart give no
       figure unless VREFC and X move less than 1 mV peak to peak over the last 50 us
     - signoff run: startup_10us met at every corner, -40 and 125 C. tests/test_zerostart.py: a
       2 mV peak-to-peak ring on VREFC or on X gives no figure, 0.8 mV does
   * - R4 extractor ratio 5.7:1
     - the specification asks for 4:1; at 4:1 the body effect of M2B and M1A raised the loop gain
       to 0.88
     - medium
     - no 4:1 (now 5.33:1, V1). The isolated p-well that removes the body effect can't pass LVS in the
       project's sign-off: three attempts on a trial cell are recorded in doc/attempts/r4_isolbox.md
       (Magic does not extract an isolbox, the kit's KLayout extraction carries no capacitance,
       and signoff's LVS knows no isolbox device). Pending row ``vtx-ratio-4to1`` (tool)
     - row vtx_loop_gain at every corner (signoff run)
   * - R5 vsum's loop not shown stable
     - the flipped follower (MF, MSH, CDF) is a feedback loop with no stability bench
     - high
     - benches/blocks/vsumloop.py breaks the loop at MSH's gate with Tian's probe (two injections,
       the AC deck's operating point from a power-up transient)
     - own row vsum_phase_margin (>= 50 deg) at every corner, codes 0 and 31, -40, 27 and 125 C
   * - R6 uneven trim steps
     - steps grow at high codes where V25 bends: 24.1 ppm/C at ff
     - medium
     - concave law r(x) = (236 + 3x)/(262 + x) with a dump node (failures.md 19); reviewed by
       reading, findings T1 to T3 below
     - rows trim_step_min, trim_step_max at every corner (signoff run)
   * - R7 the review table
     - the review was kept as Markdown under docs/ without a severity column
     - low
     - this file, in reStructuredText, with R1 to R8 and the findings of the reviews of the changes
     - none needed
   * - R8 devices outside the model's range
     - 51 devices of the built netlists have L above 10 um or a finger wider than 10 um (buf,
       startup, trim, v25gen, vsum, vtx), so their temperature behaviour is extrapolated
     - high
     - series stacks of equal segments with tied gates, more fingers for width; the layout draws
       the trim's stacks as multi-finger devices whose inner strips are the stack's inner nodes, and
       the extractor's units as single devices joined by routed nets
     - rules/device_range.py on every netlist the Makefile builds, in tests/test_device_range.py
       (pytest in CI): 0 devices outside the range
   * - x_vthn recast
     - |X - VTHN| of 6 to 8 mV is a constant shift of Vref; what matters is its change
     - low
     - the row now judges the bow of X - VTHN about its end-to-end line and its change with code
     - own rows x_vthn and x_vthn_code (signoff run)
   * - x_vthn out of reach
     - the bow of X - VTHN is 1.0 to 1.8 mV (0.5 allowed) because MF's drain DF sits only 0.43 to
       0.56 V above X while M1A's drain is at VDD
     - low
     - first kept: a weaker MSH (1/8 or 2/8 um) met the row but cost 2.9 to 8.9 ppm/C of box TC at
       the best code, since the bow opposes VREF's residual curvature (failures.md 28). With the
       curvature term of the second version MSH is 2/8 um (attempt 4)
     - doc/attempts/x_vthn_1.md to _4.md; rows x_vthn and x_vthn_code met, 0.29 to 0.41 and 0.09
       to 0.11 mV (signoff sim xvthn, extracted core, five corners)

Reviews of the changes
----------------------

Each change of architecture was read once, by reading alone; only faults shown with a failing
case are listed.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, result
   * - V1 the extractor's degeneration spoils the trimmed TC
     - RSV (30 kohm rppd) on M1VTH flattens the loop current over temperature (0.60 / 0.84 /
       1.16 uA at -40 / 27 / 125 C against 0.45 / 0.87 / 1.42), which v25gen's stack sees through
       PB: box TC at the procedure's code 72.5 ppm/C at tt, 62.8 to 85.5 at the other corners, and
       no code under 60 at tt, ff, sf. Splitting M1A alone (in range) gives 57.1 at tt, 73.8 at ss
     - high
     - RSV and RSS in rhigh, whose falling resistance steepens the loop current again, and M1A at
       1.5 um (5.33:1) with MF matched (failures.md 22); X - VTHN's bow grew to 1.0 to 1.8 mV
     - rows tc_typ, tc_trimmed, trim_cover at every corner, extracted core: 30.6 to 48.9 ppm/C
       (tt 35.9), trim_cover worst 47.3 ppm/C over 100 samples (signoff run)
   * - T1 ff steps still above 20 ppm/C
     - trimsweep at ff: mean step 19.75, largest 21.4 ppm/C (code 30 to 31), fitted on an earlier
       state of the other blocks
     - high
     - no refit was needed: after V1's fix the steps at ff are 16.1 to 17.1 ppm/C (A, B, P, Q
       unchanged); the margin to 20 is 2.9 ppm/C
     - row trim_step_max at every corner, extracted core: 12.8 to 17.1 ppm/C (signoff run)
   * - T2 unit and side fingers differ in width
     - units are 0.5 um fingers, MA and MB 1 um: at tt, 27 C r(16) = 1.0411 and r(31) = 1.1572
       against the law's 1.0216 and 1.1229; a 0.5 um finger carries 1.36, 1.17 and 1.07 times the
       current per um of a 1 um finger at -40, 27 and 125 C
     - medium
     - the procedure's target chord slope is taken from the typical model, whose ratio r(code, T)
       comes from the bias block as built, so the law's departure is carried into the target
       (18.23 ppm/C) rather than redrawn; the fingers stay as they are
     - rows tc_typ, tc_trimmed and trim_cover (signoff run), the procedure's code against the best
       code at every corner; model tests on a trim 3 % off its law (tests/test_model.py)
   * - T3 the dump node floats at code 31
     - tt, 27 C: CD 2.87 V at code 0, 0.47 V at code 31, where MDC carries no current
     - low
     - no effect on I25 (dumped current is discarded); the schematic note no longer says that MDC
       holds CD where CA and CB sit
     - none

Second version: power-up and rejection
--------------------------------------

The finding DV-2 comes from the review of the second-version plan; G1 to G7 from a reading
of the ready gate as built (cells/ready.sch, buf.sch, vsum.sch and the benches), before
the last sizing. "signoff run" here is the run named at the end of the README.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, result
   * - DV-2 VREFC stays high after the bias regulates
     - tt, -40 C, 1 ms ramp: VREF 0.906 V at VDD 2.20 V, 0.789 V at 2.40 V, final 0.726 V, because
       vsum's gate chain has no headroom; a gate on the bias alone releases into about +23 %
     - high
     - the ready gate (cells/ready.sch) holds the buffer until a replica of MPGO, RG and MD reaches
       80 % of a saturated copy plus a share of the core current; MPGO and MPGD without cascodes
       (failures.md 43)
     - rows vref_overshoot, ready_vdd, release_edges, vref_held, brownout_* (signoff run):
       0 % on 10 us ramps, 1.3 to 3.3 % on 1 ms ramps; release at 1.87 to 2.62 V, one edge everywhere;
       VREF under 0.2 mV while held; brown-out peak 1.9 to 5.3 % (missed at ff and fs, 125 C),
       0.05 % or less 50 us after the dip; fault ready_wrong_node caught by vref_overshoot
   * - G1 hot threshold against mismatch
     - ff, 125 C: with twice the core-current share the threshold sat at 0.97 of the replica, and
       one of 20 mismatch samples of trimsweep at ff read VREF at 0 V in its DC sweep
     - high
     - share halved (MPL1-3 W/L 1/60), copy at 0.8
     - trim_cover at ff, 20 samples: every sample valid (signoff sim trimsweep --corner ff
       --samples 20); startup with 20 mismatch samples on the 1 ms ramp (signoff sim startup --samples 20):
       every sample releases once, at 2.52 to 2.70 V at ss, -40 C and 1.74 to 1.99 V at ff, 125 C;
       VREF's overshoot reaches 2.8 % at ss, -40 C and 7.5 % at ff, 125 C, over the 5 % that
       vref_overshoot holds at the corners (no row on samples)
   * - G2 ready_vdd at ss, -40 C without margin
     - sizes of the trial runs put the release at 2.69 to 2.74 V at ss, -40 C
     - high
     - copy and share sized for 2.62 V at ss, -40 C
     - row ready_vdd: 2.62 V at ss, -40 C, 1.87 V at ff, 125 C (signoff run)
   * - G3 no hysteresis
     - 20 mV of 100 kHz ripple on a 1 ms ramp crosses the threshold several times near the trip
     - medium
     - none: a hysteresis current steered through a switch stopped the transient solver at the
       flip (failures.md 45); the threshold has no margin of its own against ripple
     - not run; release_edges is 1 on clean ramps and after the dip
   * - G4 a gate that never holds passes the edge count
     - a gate released already at VDD 1.0 V counts one edge, ready_vdd 1.0 V
     - medium
     - ready_vdd has a floor of 1.7 V, under which no corner's gate chain has headroom
     - row ready_vdd (min 1.7 V); tests/test_release.py holds the edge rule
   * - G5 brown-out peak margin
     - fs, 125 C: VREF rises during the first microsecond of the dip, before the gate holds it
     - medium
     - none at first (failures.md 46). Since the ready gate's threshold was set again for the
       curvature term (MPCTR in the replica, MPGS at 0.76, share at W/L 1/23) the row is met; the
       first-microsecond rise itself was not traced
     - row brownout_peak: 5.3 % at ff and 5.2 % at fs, 125 C before; 2.2 to 3.8 % after (signoff
       run, spec part of the clean-clone run of 867fb3a)
   * - G6 line at 125 C
     - without its cascode the gate chain's current follows VDD: about -2 mV/V on VREFC at 125 C
       (trial deck, 2.9 to 3.6 V, ff and tt), 1.3 mV over 3.0 to 3.6 V
     - low
     - none: line_reg is judged at 27 C; inside its 6 mV
     - row line_reg at 27 C: 0.47 to 0.51 mV at the five corners (was 0.29 to 0.31 with the cascodes)
   * - G7 notes against figures
     - buf.sch said the follower never slews and that VREFC moves by tens of mV at release; it
       slews at about 0.04 V/us at ss, -40 C and VREFC dips by up to 80 mV
     - low
     - notes rewritten
     - none needed

Second version: the extractor common-centroid and curvature
-----------------------------------------------------------

DV-1 and DV-5 come from the review of the second-version plan. The DV-1 runs used a copy of the
configuration with the core as schematic and the crossing corners added (signoff sim vthn and
trimsweep), once on the tree before the change (751dfc6) and once on the unit schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - VTHN slope before (uV/K)
     - after (uV/K)
     - best code before
     - after
   * - tt
     - -895.7
     - -919.1
     - not run
     - 14
   * - ss
     - -909.0
     - -928.0
     - 21
     - 22
   * - ss MOS, bcs passives
     - -926.1
     - -953.9
     - 2
     - 4
   * - ff MOS, wcs passives
     - -873.3
     - -892.9
     - 25
     - 26

The 4 um segments move VTHN by about +14 mV and its slope by -20 to -28 uV/K, one or two codes.
That is the series cut, not the width (the 1/W flat-band term is unchanged), so the trim law's
constants stay.

X - VTHN at 25 C, code 0, over the 20 mismatch samples of bench xvthn at tt (``signoff sim xvthn
--samples 20``): sigma 4.06 mV on 751dfc6 (MF in vsum as two 8 um segments) and 5.48 mV on the
final tree (MF in the core's array as four 4 um segments, beside M1A). Simulation knows no
gradient, so the common-centroid placement can't show here; the kit's Pelgrom terms give both
cuts the same sigma. A 20-sample sigma is known to about 16 %, so the two figures are about two
of those apart; the rise was not traced further.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, result
   * - DV-1 unit fingers of 0.5 um move VTHN's slope past the trim
     - the plan's 0.5 um units: the HV NMOS flat-band TC goes with 1/W (STVFBW), about -114 uV/K on
       VTHN, 10 to 13 codes, the ss code past 31 (figures of the review, not run here)
     - high
     - every unit keeps its device's finger width (4 um for the stack and sinks, 1.5 um for M1A
       and MF) and is cut along its length into 4 um segments; no width changed, so the trim law
       stays
     - vthn and trimsweep on the unit schematic at tt, ss and both passive crossings (table above);
       alcvtref_core signoff run on the drawn units
   * - DV-5 a resistor mix in Iref can't bend V25
     - V25 ratios Iref out (d ln V25 / d ln Iref 0 to 0.08); the best rppd/rhigh mix bends Iref by
       0.43 %, 64 uV at V25 against 3.9 mV needed (figures of the review)
     - high
     - the term is MPCT, a PB copy at W/L 1/10 of the unit into the gate chain beside MPGO: the
       core current rises faster than Iref and bends upward, so the triode's overdrive grows most
       at both ends. It also takes about 200 ppm/C of V25's rise, which the triode's length puts
       back (MT 2 x 7.7 um, was 2 x 6.5 um); failures.md 50 and 51
     - bench curvature, row curvature_term: -21.3 to -13.3 uV/K2 per uA of MPCT's current, which
       is about 0.1 uA at 27 C; rows residual_tc 1.86 ppm/C at tt and residual_tc_all 1.86 to 7.43
       ppm/C (goals 10 and 15 met); tc_trimmed 2.0 to 10.0 ppm/C against 24.2 to 43.6 before
       (signoff run); the crossings again (doc/crossings.md): every block works, the ff-MOS, wcs
       crossing's best setting lies past code 31, where 23.4 ppm/C is left
   * - x_vthn, attempt 4
     - attempts 2 and 3 met the bow but lost 3 to 9 ppm/C of box TC, because the bow held part of
       the curvature
     - low
     - MSH at W/L 1/4 (2/8 um) with MPCT at 1/10 instead of 1/12 (doc/attempts/x_vthn_4.md)
     - rows x_vthn and x_vthn_code (signoff run)
   * - Datasheet overstated trim reach at ff-MOS, wcs
     - 10 fixed-seed mismatch samples there: 8 clamp at code 31, one at 64.1 ppm/C
     - low
     - datasheet now says so; no row binds that crossing
     - none in CI; that run not repeated

Second version: the thermal-shutdown sense
------------------------------------------

DV-3 and DV-4 come from the review of the second-version plan. The runs are bench tsd (benches/
tsd.py), ``signoff sim signoff/alcvtref.toml tsd`` at the five corners and over 20 mismatch samples
at tt, on 45fe355, whose top held the sense (the sense's cells as schematics, the core extracted).
The product's top does not hold it yet (failures.md 59), so the rows named below are not in
signoff/alcvtref.toml now.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, result
   * - DV-3 a large hysteresis ahead of the filter latches one glitch for good
     - 125 C with the code set for 135 C leaves 8.7 mV of margin; a 14 mV VREF overshoot or 0.97 mV
       of supply noise on VREF at 1 C inside the trip flips the comparator, the 13 mV tap step then
       holds it (figures of the review, not run here)
     - high
     - the comparator's own hysteresis is one string unit (1.5 mV), driven by its output RAW; RAW
       goes through a 2 Mohm, 10 pF filter into the Schmitt trigger, and OT, not RAW, moves the tap
       by 11 units; the filter is held while HOLD is high or TSEN low and for about 50 us after.
       Every device is sg13_hv, rhigh, rppd or cap_cmim on VDD alone
     - rows tsd_once (one rising edge 1 C past the trip with 10 mV of seeded supply noise),
       tsd_once_inside (none 1 C inside) and tsd_powerup (OT at most 1.3 mV through both ramps,
       10 C below the trip), every corner, met
   * - DV-4 the trip calibration's budget counts half a step where the procedure has two
     - a 2.6 mV step is 2.8 to 3.2 C; the flip code anywhere within one step and the added count
       rounded by half a step give 3.2 C from quantisation, plus 2 C of slope spread and 0.7 C of
       VREF's slope above 125 C: 4.3 to 5.9 C against 4 C (figures of the review)
     - high
     - six bits of 1.5 mV (about 1.4 C); the part sits half a step above its flip code, and the
       added count uses the part's own X slope from the slope trim's readings, times the typical
       ratio of the slope at the trip to the readings' chord (0.85). The model's error budget is
       not written yet (signoff/pending, tsd-model)
     - rows tsd_trip_err (five corners) and tsd_trip_err_mc (20 samples at tt); see the datasheet
   * - the readings' X is not the node X
     - X = VREF(0) - r(0) V25 from the readings falls 1.30 mV/K at tt, the node 1.10 mV/K near 135 C,
       because V25 is not proportional to r; with the readings' chord alone the first trip landed
       at 144.5 C, tt
     - medium
     - TSD_SLOPE_RATIO 0.85 in the procedure, from the tt run
     - bench tsd at tt: 140.5 C after the change
   * - DC points hold slow nodes where the operating point left them
     - at sf the calibration's flip came two codes late (trip 3.3 C early; 4.1 C in one sample):
       RAW at 1.5 V, the filter node at 1.0 V with no DC path between them, the release delay
       still charging (failures.md 58)
     - high
     - the sense's decks run ngspice's transient operating point for 500 us instead of 100 us
     - bench tsd at the five corners: 0.1 to 1.1 C
   * - the comparator over its current budget
     - 1.06 uA at ff and fs with the tail and the second stage at half the PB unit's W/L
     - medium
     - a third of the unit's W/L, three 2u/4u in series (failures.md 56)
     - row tsd_comp_current: 0.49 to 0.71 uA

Changes to the plan, with their reasons
---------------------------------------

- **vtx**: no port SU, because the start-up pulls PB and PC directly. M1A is four 1.5/4 um segments,
  1/5.33 of the stack's W/L, not 1/4, to hold the loop gain under 0.5 (failures.md 5, 16, 22). M1VTH
  (120/2 um, 16 fingers) has 36 kohm of rhigh source degeneration (RSV), which holds the loop gain
  and, by its falling resistance, keeps the loop current's rise with temperature (0.61 / 0.94 /
  1.51 uA at -40 / 27 / 125 C, tt) that the trimmed TC needs. An NMOS cascode MCV on M1VTH holds
  line regulation. MSEN is M1VTH's exact copy with RSS.
- **vsum**: a flipped replica follower replaces copying I25 out of X (failures.md 2), and the
  trim's output feeds VREFC directly. The triode's gate chain (Iref copy, RG, diode MD on X) sets
  the overdrive. V25 is 0.18 V and Vref 0.70 V at tt; the plan's 0.27 and 0.97 V assumed a
  constant overdrive, which no node here gives.
- **v25gen**: extra Iref copies IGP (gate chain) and PR (buffer bias line).
- **buf**: biased from PR, since Iref moves far less with temperature than the loop current
  (0.45 to 1.42 uA). No degenerated input pair (failures.md 8).
- **trim**: r(x) = (236 + 3x)/(262 + x), not (A + x)/(B + 31 - x): each bit steers a group of A
  units to the output side and a group of B units to the diode side, or both to a dump node CD
  (failures.md 7, 19). The law is concave so the steps stay even where V25 bends.
- **startup**: weak injectors and 150 fF on SEN (failures.md 9).
- **trim procedure**: -40 and 125 C, codes 0 and 31, solved through the written law r(x) for a
  target chord slope of 18.23 ppm/C of the mean reading, not zero (failures.md 29). The target is
  the one at which the procedure, run on the typical model's four readings, returns the model's
  best continuous code (12.74 at tt); it is fixed once (`make procedure`) and is the same at every
  corner and on every part. -40 and 125 C stay: the widest span makes the code least sensitive to
  the tester's reading error, and the cold insertion is kept in the flow.
- **zerostart**: released from an operating point solved with the ``.ic`` nodes held, not with
  ``uic`` (R1).
- **iref_vthp**: recast on Vsg of the stack's top diode MS1 (failures.md 14). With own wells the
  ratio is 1 - (Vov3 - Vov2)/Vsg1, 0.86 to 0.92; the stack in a shared well (MS2's body at VDD)
  gives 1.25 to 1.34. The window 0.80 to 1.10 lies between the two. DR-5's 1.6 to 2.9 was a plan
  estimate and was not reproduced.
- **vsum**: MF is cut like M1A (four 1.5/4 um segments) and drawn in the core beside it, so the
  core has the ports DF and X; CDF is 1.35 pF with RZ in series (R3).
- **vsum** (curvature): MPCT, a PB copy at W/L 1/10, joins Iref in RG, and the triode is 2 x 7.7
  um long; MSH is 2/8 um (DV-5, x_vthn attempt 4). The ready gate's replica carries a quarter of
  MPCT (MPCTR), with MPGS at 0.76 of MPGR and the core-current share at W/L 1/23.
- **core layout**: layout/core.py draws the core from its netlist (build/netlist/core.spice) with
  the kit's PCells in 23 rows of one length, every other row turned over so that two rows share
  each Metal2 channel, and vertical Metal3 spines on the right. The first row holds three
  common-centroid arrays between dummies: the extractor's L 4 um units (d 1SAF2TAFFAT2FAS1 d, MF
  beside M1A), M1VTH and MSEN in finger pairs (ABBA four times) and the PMOS mirrors (d RBCCBR d,
  MPCB in the middle); then the loose devices. The trim's MA, MB and the A and B units are cut
  into two-finger pieces, one finger of each series segment, in a point-symmetric array of 22
  rows of 17 pieces (each kind spread evenly through the lower half, the upper half its turned
  image, the bit 0 units and the odd MB piece round the centre). Narrow units are centred on
  their array's wide ones, a well or substrate tie stands at most every 36 um, and a substrate
  ring closes the core.
- **extraction**: the benches simulate Magic's extraction of the core with parallel fingers
  merged (layout/merge_fingers.py, failures.md 26).
- **model**: the Python model (model/) is fitted from three block runs at each corner: the bias
  block (core, startup and v25gen with I25 into a 0.7 V source and IGP loaded by a copy of vsum's
  gate-chain diode), vsum with the ready gate on the bias block's nets, and buf alone on the
  model's VREFC. Its own rows are model_reversals,
  model_proc_tc, model_tests and the stretch row model_yield30.
- **area**: the drawn core is 0.047 mm2, 1.6 times the plan's 0.03 mm2, mostly the trim array
  (MA and MB of 236 and 262 unit widths and the 31 A and 31 B units, every device 16 um long, with
  dummies and the HV spacing). The other blocks are not drawn;
  doc/datasheet.md gives their estimate.
- **ready** (second version): the plan's 95 % replica threshold could not release by 2.7 V at
  ss, -40 C, where the gate chain reaches 95 % only at 2.73 V even without cascodes. The copy is
  at 80 % and a core-current share lifts the threshold at 125 C, where VREFC is most sensitive to
  G25. The buffer is held by three switches (bias line to VDD, output and input filter to VSS),
  and the filter is joined to VREFC only after they open. No hysteresis (failures.md 45).
- **vsum** (second version): MPGD and MPGO are W/L 4 without cascodes, for the gate chain's
  headroom at ss, -40 C (failures.md 43); X is a port, for the ready gate's replica.
- **buf** (second version): the start-up filter (1.5 Mohm, 2.5 pF) in front of the input pair is
  also the rejection lever; of the plan's levers it is the last, and the one that acts where the
  dip is, in VREFC (failures.md 47).
- **benches/measure.py**: ngspice's transient operating point runs 100 us for the whole-circuit
  DC decks (failures.md 44); the AC benches take theirs from a power-up (op_tran_mv).
- **thermal-shutdown sense** (second version): the trip is 140 C and the hysteresis 11 string units
  (about 16 C). The ladder is one string of 517 rhigh units with complementary segment pairs, so
  its current never changes, and each segment is one device whose length makes its units
  (failures.md 55); the comparator's own hysteresis is a one-unit pair driven by RAW rather than
  positive feedback in the comparator. The calibration scales the readings' X slope by a typical
  ratio (0.85), because the readings' X is not the node X.
