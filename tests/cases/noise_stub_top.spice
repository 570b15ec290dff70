* noise_stub_top: stand-in for cells/alcvtref.spice in tests/test_noise.py, with the same instance
* paths (xi.xsum.xmpf, xi.xbuf); its leaf cells are in noise_stub_cells.spice.
.subckt alcvtref_open VDD VSS VREF T4 T3 T2 T1 T0
xsum VDD VSS VREFC X vsum
xv25 VREFC MID VSS v25gen
xbuf MID VREF VSS buf
.ends alcvtref_open
.subckt alcvtref VDD VSS VREF T4 T3 T2 T1 T0
xi VDD VSS VREF T4 T3 T2 T1 T0 alcvtref_open
.ends alcvtref
