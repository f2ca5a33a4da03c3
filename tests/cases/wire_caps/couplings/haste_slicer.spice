* haste_slicer, extracted by Magic
.subckt haste_slicer vdd vss rfin dout
C0 rfin vss 12e-15
C1 env vss 31e-15
C2 dout env 4e-15
C3 dout vss 2e-15
C4 env xa_mid 0.8e-15
C5 env net_3_1_4_2 0.3e-15
C6 env rfin 0.004e-15
.ends
