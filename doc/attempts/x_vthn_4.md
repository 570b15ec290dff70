# x_vthn, attempt 4: MSH at W/L 1/4, with the curvature on its own knob

Attempts 2 and 3 met the bow by weakening the shunt MSH, and lost 3 to 9 ppm/C of box TC each
time, because the bow of X - VTHN had been taking part of VREF's curvature out. Since then vsum
has its own curvature term (MPCT, DV-5), so the curvature that the bow gave up can be put back
there. We set MSH to 2/8 um (W/L 1/4, attempt 3's size) and raised MPCT from W/L 1/12 to 1/10.

## Trial runs

The whole circuit with the core as schematic, codes 0, 4, ..., 28 and 31 swept from 125 to -40 C
in 5 C steps at each corner. The box TC is taken at the best setting between adjacent codes (the
figure of the row residual_tc). The trial deck was not kept.

| corner | MSH 2/4, MPCT 1/12 | MSH 2/8, MPCT 1/10 |
|---|---|---|
| tt | 1.5 ppm/C (code 13.6) | 1.9 ppm/C (code 17.0) |
| ss | 5.1 (code 18.4) | 2.0 (code 22.0) |
| ff | 3.1 (code 10.4) | 4.5 (code 13.4) |
| sf | 9.4 (code 19.7) | 6.1 (code 23.8) |
| fs | 5.9 (code 7.7) | 7.5 (code 10.3) |
| ss MOS, bcs passives | 3.3 (code 1.8) | 5.0 (code 4.4) |
| ff MOS, wcs passives | 8.2 (code 28.4) | 23.6 at code 31; the best setting lies past 31 |

The same trial deck read X - VTHN's bow at tt as 0.55 mV with MSH 2/4 and 0.36 mV with 2/8, and
its change between codes 0 and 31 as 0.68 and 0.10 mV.

## The rows, extracted core

Bench xvthn in the signoff run of the clean-clone CI of 9d88572:

| corner | bow (mV) | change with code (mV) |
|---|---|---|
| tt | 0.37 | 0.10 |
| ss | 0.38 | 0.09 |
| ff | 0.29 | 0.11 |
| sf | 0.41 | 0.09 |
| fs | 0.29 | 0.11 |

## Result

x_vthn is met at the five corners with 0.09 mV of margin, so the row leaves signoff/pending and
loses its out_of_reach. The worst box TC at the best setting among the five corners falls from
9.4 to 7.5 ppm/C, so the TC loss of attempts 2 and 3 is gone. The price is the trim's reach at the
crossing of ff MOS with wcs resistors: its zero-slope code lies past 31, and code 31 leaves
23.6 ppm/C there, under the 30 and 60 ppm/C rows. MSH stays 2/8 and MPCT 1/10.
