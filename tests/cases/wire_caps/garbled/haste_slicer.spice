* haste_slicer, extracted by Magic
.subckt haste_slicer vdd vss rfin dout
C0 rfin vss 12e-15
C1 env vss 31f
C2 dout env 4e-15
C3 dout vss 2e-15
.ends
