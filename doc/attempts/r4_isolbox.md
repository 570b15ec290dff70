# R4: the extractor at 4:1 with its body effect removed (three attempts)

The route was M2B, M1A and vsum's replica MF each in the kit's isolated p-well (isolbox: nBuLay
under an nwell ring) with body tied to source, which brings the ratio back to 4:1. Each attempt was
run on a trial cell, isotrial: one sg13_hv_nmos (2u/1u) inside an isolbox PCell (12 x 12 um,
contact ring), a ptap inside the box for the body and one outside for VSS, drawn by a short
KLayout script with the kit's PCells. Its schematic is the MOS with body at source plus
`XI1 S NW VSS isolbox l=12u w=12u`. The trial files stayed in build/ and are not kept.

1. `signoff extract` on the trial cell (configuration kind analog, layout and schematic only).
   Result: `FAIL isotrial: Magic can't extract the isolbox of isotrial: name the project's own
   netlist as its 'extracted'`.
2. The kit's own KLayout LVS deck (`run_lvs.py --layout iso.gds --netlist trial.spice`) as the
   project's extraction. It extracts the device and the isolbox (`D$2 ... isolbox a=144p p=48u`)
   but carries no wire capacitance, so as `extracted` it can't hold half of Magic's capacitance.
   With `signoff run` on the trial configuration, lvs reported `isotrial was extracted by the
   kit's KLayout deck, for its isolbox` and failed on the schematic side: `XI1 uses isolbox,
   which is neither a defined subcircuit nor a device of the kit`.
3. The kit's isolbox subcircuit (from diodes.lib) written into the trial schematic, so that the
   schematic defines it. `signoff run --only lvs` failed the same way: `XI1 uses isolbox, which is
   neither a defined subcircuit nor a device of the kit`. signoff's list of device kinds holds no
   isolbox and no p-well or nwell diode model, so no schematic with an isolbox can be compared.

Result: the isolated p-well can't pass LVS in the project's sign-off, which is a limit of the
command, not of the kit. The extractor keeps 5.7:1 (its reason in doc/design_review.rst, R4), and
the item stands in signoff/pending with a reason that starts with 'tool:'. On the schematic alone
the isolbox variant (M2B, M1A and MF each in an isolbox, 4:1) gave vtx_loop_gain 0.29 to 0.48
and X - VTHN from -3.2 to -7.8 mV at the five corners (its core current then lies outside the
benches' window, so M1VTH would need resizing); that variant was not simulated further.
