# x_vthn, attempt 4: MSH at W/L 1/4, with the curvature on its own knob

Attempts 2 and 3 met the bow by weakening the shunt MSH, and lost 3 to 9 ppm/C of box TC each
time, because the bow of X - VTHN had been taking part of VREF's curvature out. Since then vsum
has its own curvature term (MPCT, DV-5), so the curvature that the bow gave up can be put back
there. We set MSH to 2/8 um (W/L 1/4, attempt 3's size) and raised MPCT from W/L 1/12 to 1/10.

Runs: the whole circuit with the core as schematic, codes 0, 4, ..., 28 and 31 swept from 125 to
-40 C in 5 C steps at each corner, VREF read between adjacent codes for the least box TC (the
figure of the row residual_tc), and X - VTHN's bow about its end-to-end line at codes 0 and 31
(the figure of x_vthn). A trial deck, not kept; the rows themselves are in the signoff run below.

| corner | bow (mV), MSH 2/4, MPCT 1/12 | box TC, best setting (ppm/C) | bow (mV), MSH 2/8, MPCT 1/10 | box TC, best setting (ppm/C) |
|---|---|---|---|---|
| tt | 0.55 | 1.5 (code 13.6) | 0.36 | 1.9 (code 17.0) |
| ss | | 5.1 (code 18.4) | 0.38 | 2.0 (code 22.0) |
| ff | | 3.1 (code 10.4) | 0.29 | 4.5 (code 13.4) |
| sf | | 9.4 (code 19.7) | 0.41 | 6.1 (code 23.8) |
| fs | | 5.9 (code 7.7) | 0.29 | 7.5 (code 10.3) |
| ss MOS, bcs passives | | 3.3 (code 1.8) | 0.34 | 5.0 (code 4.4) |
| ff MOS, wcs passives | | 8.2 (code 28.4) | 0.36 | 23.6 at code 31 (its best setting lies past 31) |

With MSH 2/4 only tt's bow was taken. The change of X - VTHN between codes 0 and 31 fell from
0.68 to 0.10 mV at tt.

Result: the bow is under 0.5 mV at every corner on the schematic and the worst box TC at the
best setting among the five corners falls from 9.4 to 7.5 ppm/C, so the TC loss of attempts 2 and
3 is gone. The price is the trim's reach at the ff-MOS, wcs-resistor crossing: its zero-slope
code lies past 31, and code 31 leaves 23.6 ppm/C there (under 30 and 60). MSH stays 2/8 and
MPCT 1/10. The figures of the extracted core are in the README's signoff run.
