* The cells of bench loop
* core, extracted by the project
* core
.subckt core VDD VSS VTHN
.ends core
* buf
.subckt buf VDD VSS INP OUT
.ends buf
