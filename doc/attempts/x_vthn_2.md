# x_vthn, attempt 2: MSH at W/L 1/8

The other way to match MF to M1A is to lift MF's drain. DF is MSH's gate, so a weaker MSH puts DF
higher. With MSH at 1/8 um in place of 2/4 um, DF sits 0.80 to 1.22 V above X at tt (0.43 to
0.56 V before) and MF stays saturated across temperature.

Runs on the extracted core with the schematic of vsum:
`signoff sim signoff/alcvtref.toml xvthn --corner C`, `... trimsweep --corner C --samples 0`,
`... trim --corner C`, `... vsumloop --corner tt`.

| corner | bow (mV) | by code (mV) | best-code box TC (ppm/C) | with MSH 2/4 | procedure's code, TC |
|---|---|---|---|---|---|
| tt | 0.13 | 0.09 | 36.8 (code 11) | 32.2 (code 13) | 10, 40.6 (12, 35.9 before) |
| ss | 0.09 | 0.08 | not run | 34.0 | 18, 42.7 (20, 36.5 before) |
| ff | 0.30 | 0.09 | 40.7 (code 4) | 31.8 | 3, 41.6 (5, 41.4 before) |
| sf | 0.10 | 0.08 | 47.0 (code 16) | 43.2 | 15, 53.9 (17, 48.9 before) |
| fs | 0.23 | 0.10 | 24.9 (code 5) | 21.2 | 4, 33.7 (6, 30.6 before) |

vsum_phase_margin at tt rose to 72.9 to 96.3 deg.

Both rows are met, but the box TC at the best code is 3.7 to 8.9 ppm/C worse at every corner
that was run, and the tc_trimmed margin at sf falls to 6 ppm/C. X - VTHN is not flat at all with
MSH 2/4: it falls from -2.9 mV at -40 C to -7.5 mV at 125 C at tt, and the convex part of that
curve is opposite in sign to the curvature that VTHN + V25 leaves after the slope trim, so the
bow takes part of that curvature out. Removing it puts the curvature back. MSH was returned to 2/4.
