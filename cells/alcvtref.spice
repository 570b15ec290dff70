* alcvtref top level, hand-written: instances of the leaf cells only.
* Vref = Vthn + k*V25 (k = 1): vtx extracts Vthn, v25gen makes Iref = |Vthp|/R, the trim scales it
* by r(code) into I25, vsum adds I25*Rtri to a copy of Vthn, buf drives 10 to 100 pF.
* The buffer takes its bias from PR (an Iref copy), the rest from the extractor's PB.
* ready holds the buffer off, its output and input filter at VSS, until vsum's gate chain has headroom.

* The reference with its buffer's feedback input FB brought out, for the loop-gain bench only.
.subckt alcvtref_open VDD VSS VREF FB T4 T3 T2 T1 T0
xcore VDD VSS PB PC N2 VTHN SEN IREF VREFC DF X T4 T3 T2 T1 T0 core
xsu VDD VSS PB PC SEN startup
xv25 VDD VSS PB PC IREF IGP PR v25gen
xsum VDD VSS PB PC IGP VREFC X DF vsum
xbuf VDD VSS VREFC FB VREF PR PC HOLD RDY buf
xrdy VDD VSS PB IGP X HOLD RDY ready
.ends

* The product: the buffer in unity-gain feedback, VREF = VREFC.
.subckt alcvtref VDD VSS VREF T4 T3 T2 T1 T0
xi VDD VSS VREF VREF T4 T3 T2 T1 T0 alcvtref_open
.ends
