# x_vthn, attempt 1: a cascode on M1A's drain

X - VTHN bows because vsum's replica follower MF and the extractor's M1A, the device it copies,
sit at different drain voltages. M1A's drain is at VDD (about 2.7 V across it), while MF's drain
DF is held at one Vgs of the shunt MSH, only 0.43 to 0.56 V above X (tt, -40 to 125 C).

We put an NMOS cascode MCA on M1A's drain so that M1A would see about the drain voltage of MF.

- Runs: the bench xvthn (`signoff sim signoff/alcvtref.toml xvthn`) and the bench startup.
- Result: the bow of X - VTHN was 0.69 to 1.50 mV with MCA (1.0 to 1.8 mV without it), still
  above 0.5 mV, and the 10 us supply ramp of the bench startup stopped at tt, -40 C.
- MCA was removed (doc/failures.md, note 24).
