# x_vthn, attempt 3: MSH at W/L 2/8

Attempt 2 removed nearly all of the bow. We tried the smallest step that still meets 0.5 mV,
MSH at 2/8 um (half the W/L it has), to find out whether some of the TC could be kept.

Runs on the extracted core with the schematic of vsum:
`signoff sim signoff/alcvtref.toml xvthn --corner tt,ss,ff,sf,fs -j 2` and
`signoff sim signoff/alcvtref.toml trimsweep --corner C --samples 0` at tt, ff and sf.

| corner | bow (mV) | by code (mV) | best-code box TC (ppm/C) | with MSH 2/4 |
|---|---|---|---|---|
| tt | 0.24 | 0.12 | 35.1 (code 11) | 32.2 (code 13) |
| ss | 0.18 | 0.11 | not run | 34.0 |
| ff | 0.40 | 0.14 | 37.8 (code 4) | 31.8 |
| sf | 0.21 | 0.12 | 48.6 (code 16) | 43.2 |
| fs | 0.32 | 0.13 | not run | 21.2 |

The rows x_vthn and x_vthn_code are met again, and the best-code TC is again worse, by 2.9 ppm/C
at tt, 6.0 at ff and 5.4 at sf. The TC loss follows the bow removed, so no size of MSH meets
0.5 mV without giving away margin on tc_trimmed and trim_cover, the binding rows that the bow
serves.

Result: with the slope trim as it is, x_vthn and x_vthn_code are out of reach without a loss on
the binding TC rows. MSH stays 2/4, both rows stay in signoff/pending, and the three records
(x_vthn_1.md, x_vthn_2.md, x_vthn_3.md) are their out_of_reach.
