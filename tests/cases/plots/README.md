# Made-up inputs of doc/plots.py

These files are typed-up test inputs for tests/test_plots.py, in the formats that the benches and the
yield run leave (wrdata files, '#'-headed tables, signoff's cells.spice and run.sp lines, the samples
CSV). Their numbers come from simple formulas and are no simulation result.
