* alpha, extracted by Magic
.subckt alpha in out vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 in vss 10e-15
C1 out vss 20e-15
C2 out mid 0.5e-15
.ends
