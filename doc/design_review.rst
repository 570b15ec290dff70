Design review
=============

We keep every fault found by reading the plan or by running the first cut here, with the case
that shows it, how bad it is, what was done and the run that covers it. Figures are from the
schematic (xschem leaf cells, cells/alcvtref.spice above them) unless a row says otherwise.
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
     - M1A at 1/5.7 of the stack's W/L (failures.md 5)
     - row vtx_loop_gain (bench vtxloop, max 0.5): 0.40 at tt, 0.22 to 0.506, missed at fs,
       pending (signoff run)
   * - DR-3 stacked replica of the network
     - a copy on VTHN loses 0.9 V of gate drive, so k is not 1 and VDD moves it 60..90 mV
     - high
     - one network only, on X in vsum, overdrive referenced to X through MD
     - rows line_reg and v25_slope: line 0.25 mV at tt (signoff run)
   * - DR-4 trimmed current shifts X
     - I25 returned through the follower moves X by 10..100 mV with code and T
     - medium
     - flipped replica follower in vsum, the follower's current fixed (failures.md 2)
     - row x_vthn (bench xvthn, codes 0 and 31, -40 and 125 C, max 2 mV): 5.9 to 7.8 mV, missed,
       pending (signoff run)
   * - DR-5 no turnaround, 2Vthp stage not 2Vthp
     - shared-well stack: Vsg gains 0.28 V of body effect, 1.6 to 2.9 times the current
     - high
     - NMOS turnaround MNI in v25gen; stack PMOS in own wells
     - row iref_vthp (bench iref): 0.79 to 0.87 against a 0.9..1.2 window written before the
       first run, no figure at ss; pending until recast on a threshold the stack shares
   * - DR-6 trim reach cannot cover the corners
     - V25 size moves about 30 % over corners while the reach is -20/+27 %
     - high
     - rppd, not rhigh; code solved through r(x) and clamped
     - row trim_cover (20 samples a corner): met in all 100, worst 56.6 ppm/C; code-0 and code-31
       slopes straddle zero at every corner (signoff run)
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
     - A = B = 250, set from the measured LSB (failures.md 7)
     - row trim_step (lsb_ppm every corner): 12.3 to 18.6 ppm/C, met (signoff run)
   * - DR-12 sampled trim sweep breaks CI time
     - 114,000 whole-circuit points for one bench
     - low
     - samples run the procedure's code +-2 at 15 C steps
     - ``.ci/run`` on a clean clone 641 s on 8 cores, the rows 568 s and the faults 67 s
   * - DR-13 slew and current
     - at the low bias end stage 2 slews at 0.06 V/us
     - medium
     - slew budget 0.06 V/us within the 50 us
     - row startup_10us at ss: 0 % at -40 and 125 C (signoff run)
   * - DR-14 headroom without body effect
     - at ss, 3.0 V, -40 C the core regulates only from 2.75 V
     - medium
     - own wells for the v25gen stack; low-voltage cascodes
     - tc_trimmed and start-up met at ss; the ss operating point fails for line, psrr and loop
       (R2); crossings not run yet (pending ``crossings``)
   * - DR-15 curvature decides the TC row
     - V25 as T^1.7 leaves 48 ppm/C after the best slope
     - high
     - MD's share of the triode overdrive chosen for curvature (failures.md 6)
     - row tc_typ: 38.6 ppm/C at tt with the procedure's code 16 (signoff run)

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
     - two fixed temperatures (-40, 125 C) and one target (zero chord slope) at every corner and
       sample (benches/measure.py: T1, T2, solve_code)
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
       settles (VREF 0.737 V)
     - high
     - open
     - rows line_reg, psrr, phase_margin give no figure at ss (psrr also at fs), pending
   * - R3 vsum holds a limit cycle
     - 10 us ramp at fs, -40 C: VREFC swings 0.35 to 1.23 V between 410 and 560 us while VREF
       averages 0.833 V behind 100 pF (trial on the startup deck of signoff sim startup --corner fs)
     - high
     - open; the start-up benches see it only through the 20 mV VREF-VREFC check
     - row startup_10us has no figure at fs, -40 C, pending
   * - R4 extractor ratio 5.7:1
     - the specification asks for 4:1; at 4:1 the body effect of M2B and M1A raised the loop gain
       to 0.88
     - medium
     - open; 5.7:1 kept until an isolated p-well is tried
     - row vtx_loop_gain
   * - R5 vsum's loop not shown stable
     - the flipped follower (MF, MSH, CDF) is a feedback loop with no stability bench
     - high
     - open, with R3
     - none yet
   * - R6 uneven trim steps
     - steps grow at high codes where V25 bends: 24.1 ppm/C at ff
     - medium
     - open
     - row trim_step_max, pending
   * - R8 devices outside the model's range
     - 51 devices of the built netlists have L above 10 um or a finger wider than 10 um (buf,
       startup, trim, v25gen, vsum, vtx), so their temperature behaviour is extrapolated
     - high
     - open
     - a range check over build/netlist run once by hand; no product test yet

Changes to the plan, with their reasons
---------------------------------------

- **vtx**: no port SU, because the start-up pulls PB and PC directly. M1A is 1/5.7 of the stack's
  W/L, not 1/4, to hold the loop gain under 0.5 (failures.md 5). M1VTH has W/L 30 in moderate to
  weak inversion, 0.86 uA at tt, 27 C (0.45 at -40 C, 1.42 at 125 C). An NMOS cascode MCV on
  M1VTH holds line regulation.
- **vsum**: a flipped replica follower replaces copying I25 out of X (failures.md 2), and the
  trim's output feeds VREFC directly. The triode's gate chain (Iref copy, RG, diode MD on X) sets
  the overdrive. V25 is 0.18 V and Vref 0.70 V at tt; the plan's 0.27 and 0.97 V assumed a
  constant overdrive, which no node here gives.
- **v25gen**: extra Iref copies IGP (gate chain) and PR (buffer bias line).
- **buf**: biased from PR, since Iref moves far less with temperature than the loop current
  (0.45 to 1.42 uA). No degenerated input pair (failures.md 8).
- **trim**: A = B = 250, not 120 (failures.md 7). The reach is +-11 % of r about code 15.5.
- **startup**: weak injectors and 150 fF on SEN (failures.md 9).
- **trim procedure**: -40 and 125 C with a zero chord-slope target (second review, case 3).
- **zerostart**: released from an operating point solved with the ``.ic`` nodes held, not with
  ``uic`` (R1).
- **iref_vthp window**: the window (0.9..1.2) was an estimate written before the first run. The
  design gives 0.82 because the reference threshold is taken at 0.1 uA per square while the stack
  runs deeper in weak inversion. DR-5's failing case is 1.6 to 2.9. The window is kept as written
  and the row stays in signoff/pending until it is recast on a threshold the stack shares.
