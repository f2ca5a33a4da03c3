* envelope rectifier for haste-slicer

.subckt rectifier rfin env nbias prect vdd vss

* input coupling, 3.3 pF in four units, so that the gate's own 70 fF costs under 2% of the carrier.
* the gate is the top plate (listed first); the metal 3 bottom plate and its parasitic sit on rfin,
* where the 50 ohm source drives them
xc_in1 gate rfin sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc_in2 gate rfin sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc_in3 gate rfin sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc_in4 gate rfin sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate bias from the replica, 400 kohm
xr_g1 vb g1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_g2 g1 g2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_g3 g2 g3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_g4 g3 gate vss sky130_fd_pr__res_high_po w=0.35 l=100

* follower, body tied in its own p-well; wide for a low vgs, which leaves the
* replica's pmos source 0.2 V at 1.62 V and -40 C, and short so that the carrier's
* conversion gain holds at 125 C
xn_fol vdd gate env env sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* hold capacitor, 1.7 pF in two units. the follower's gate-source capacitance couples the
* carrier onto env, and against about 2 pF in all that costs half what it did against 1.1 pF
xc_hold1 env vss sky130_fd_pr__cap_mim_m3_1 w=20.47 l=20.47
xc_hold2 env vss sky130_fd_pr__cap_mim_m3_1 w=20.47 l=20.47

* follower sink, 2 uA, so that the decay slew holds with the doubled hold capacitor
xn_snk1 env nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_snk2 env nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_snk3 env nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_snk4 env nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica stack, 1 uA
xp_src1 vb prect vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_src2 vb prect vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the follower's width at half its current, so that the rest level is unchanged
xn_rep vb vb rs rs sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr_drop rs rd vss sky130_fd_pr__res_high_po w=0.35 l=145
xn_dio rd rd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias decoupling where the lines enter, 0.2 pF each: with the 100 to 300 kohm that set each
* line, a kick from elsewhere on it is filtered over 20 ns and more
xc_dn nbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_dp prect vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* no junction is written for the follower's and the replica's p-wells, because magic
* extracts each as capacitance to vdd and not as a diode
.ends rectifier
