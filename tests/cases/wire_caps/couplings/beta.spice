* beta, extracted by Magic
.subckt beta in out vss
C0 in vss 5e-15
C2 in out 1e-15
C1 out
+ vss 1e-15
.ends
