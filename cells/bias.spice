* bias distribution for haste-slicer

.subckt bias iref lp nbias nslc pslc pcas prect lpb vdd vss

* reference diode, two 0.5 uA units
xn_ref1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ref2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rectifier gate line filter, carries no dc current
xr_filt iref nbias vss sky130_fd_pr__res_high_po w=0.35 l=50

* prect branch, 1 uA
xn_pr1 prect nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_pr2 prect nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_pr1 prect prect vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_pr2 prect prect vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slicer gate line, 0.5 uA into a diode of its own. the slicer's output edges kick
* its tail gates; a pmos drain feeds this diode, so the kick stays off nbias and
* prect, which set the follower's gate through the replica
xp_slc nslc prect vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_slc nslc nslc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slicer pmos line: a diode unit of the folding sources over the cascode-gate drop, fed
* from nslc. the sink is four units in series, three of them shorted in the fast range,
* so the line carries 0.5 uA fast and a quarter of it low-power, as the tail does
xp_psl pslc pslc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_cas pslc pcas vss sky130_fd_pr__res_high_po w=0.35 l=100
xn_ps1 pcas nslc ps1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ps2 ps1 nslc ps2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ps3 ps2 nslc ps3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ps4 ps3 nslc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_psw ps1 lpb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* range inverter
xn_lp lpb lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_lp lpb lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends bias
