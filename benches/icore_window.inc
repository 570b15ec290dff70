* Window of the extractor's current (the loop current of vtx, read at its PB copy in vsum, MPF), shared by the benches.
* ityp: its typical value against temperature, from the tt schematic (code 16),
* straight between the points below and flat beyond them. A bench accepts 0.5 to 2 times it:
* the corners move the current by about +-40 %, a dead or half-started core by more.
* benches/measure.py reads the points from the next line; Bityp is the same straight lines.
* ityp points (C A): -40 0.61e-6 27 0.94e-6 125 1.51e-6
Bityp ityp 0 V = temper < 27 ? 0.61e-6 + (temper + 40) * 0.33e-6 / 67 : 0.94e-6 + (temper - 27) * 0.57e-6 / 98
