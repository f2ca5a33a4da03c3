* two-stage continuous-time slicer for haste-slicer

.subckt slicer inp inn out nbias pbias pcas lp lpb vdd vss

* input pair, four 4/2 units a side: 32 um2 a side for 0.6 mV of vth mismatch, and
* a low vgs that leaves the tail 0.1 V above saturation at the lowest envelope
xn_pa1 da inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_pb1 db inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_pb2 db inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_pa2 da inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_pb3 db inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_pa3 da inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_pa4 da inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_pb4 db inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding sources, six 1/8 units a side on the slicer's own pmos line: half the tail plus
* the cascode current (3 uA fast, 0.75 uA low-power). the long units run at a large
* overdrive, so their gm is about a third of the pair's and their mismatch counts a third
xp_fa1 da pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_fb1 db pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_fa2 da pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_fb2 db pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_fa3 da pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_fb3 db pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_fb4 db pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_fa4 da pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_fb5 db pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_fa5 da pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_fb6 db pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_fa6 da pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascodes, short so that their low vsg leaves the folding sources their saturation
* voltage, and no wider than 2 um because cb's drain is part of o1, where each fF costs
* the delay about 2.6 ns
xp_ca ca pcas da vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_cb o1 pcas db vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos mirror, two 2/8 units a side at the cascode current; 32 um2 a side and a gm a
* quarter of the pair's keep its share of the offset small
xn_ma1 ca ca vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_mb1 o1 ca vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_mb2 o1 ca vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_ma2 ca ca vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hysteresis: while out is low about 40 nA from the pmos line (four long units in series)
* lifts o1, which holds the decision against about 1 mV of input; it scales with the tail
* by range, so the width holds in both
xp_hs1 hs1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_hs2 hs2 pbias hs1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_hs3 hs3 pbias hs2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_hs4 hs pbias hs3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the switch is 0.5 um long, because a minimum-length one leaks at 125 C about as much as
* the low-power range's 10 nA of hysteresis current
xp_hw o1 out hs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* o1 clamp: o1 would rise to within a folding source's vsd of vdd, 1.7 V at 1.98 V, and
* the falling edge would spend most of its delay coming back down from there; this pmos
* with its gate on vss, its threshold raised by the body, holds o1 near 1.1 V and is off
* well below that, where the second stage trips
xp_cl vss vss o1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage, small so that o1 slews fast; its source is four units of the pmos line,
* 2 uA fast and 0.5 uA low-power
xn_cs out o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_k1 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_k2 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_k3 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_k4 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 0.5 uA units, 4 uA in the fast range; in the low-power range the gates of six
* units are pulled to vss, leaving 1 uA. switching their gates, not their sources, keeps
* a floating source node from kicking the gate line when out swings
xn_t1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_t2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_t3 tail nsw vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_t4 tail nsw vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_t5 tail nsw vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_t6 tail nsw vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_t7 tail nsw vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_t8 tail nsw vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switched gate line: passed from nbias in the fast range, held at vss in the low-power one
xn_gp nbias lpb nsw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_gd nsw lp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends slicer
