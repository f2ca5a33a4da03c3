* threshold averagers and range selector for haste-slicer

.subckt threshold env thr lp lpb vdd vss

* fast averager, 2.0 Mohm and 3.6 pF for 7.8 us, 3% under the budget because the
* extraction counts each plate's fourth metal against its third, about 4% of the plate
* 52 segments of 37.8 um lie in one row under the plates, and the count
* covers the 0.7 kohm contact head that each segment adds
xr_f1 env fa1 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f2 fa1 fa2 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f3 fa2 fa3 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f4 fa3 fa4 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f5 fa4 fa5 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f6 fa5 fa6 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f7 fa6 fa7 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f8 fa7 fa8 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f9 fa8 fa9 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f10 fa9 fa10 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f11 fa10 fa11 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f12 fa11 fa12 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f13 fa12 fa13 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f14 fa13 fa14 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f15 fa14 fa15 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f16 fa15 fa16 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f17 fa16 fa17 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f18 fa17 fa18 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f19 fa18 fa19 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f20 fa19 fa20 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f21 fa20 fa21 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f22 fa21 fa22 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f23 fa22 fa23 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f24 fa23 fa24 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f25 fa24 fa25 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f26 fa25 fa26 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f27 fa26 fa27 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f28 fa27 fa28 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f29 fa28 fa29 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f30 fa29 fa30 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f31 fa30 fa31 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f32 fa31 fa32 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f33 fa32 fa33 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f34 fa33 fa34 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f35 fa34 fa35 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f36 fa35 fa36 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f37 fa36 fa37 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f38 fa37 fa38 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f39 fa38 fa39 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f40 fa39 fa40 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f41 fa40 fa41 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f42 fa41 fa42 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f43 fa42 fa43 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f44 fa43 fa44 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f45 fa44 fa45 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f46 fa45 fa46 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f47 fa46 fa47 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f48 fa47 fa48 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f49 fa48 fa49 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f50 fa49 fa50 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f51 fa50 fa51 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_f52 fa51 tfast vss sky130_fd_pr__res_high_po w=0.35 l=37.8
* four 21.1 um units, because the kit draws a plate of at most 30 um
xc_f1 tfast vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
xc_f2 tfast vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
xc_f3 tfast vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
xc_f4 tfast vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1

* low-power averager, 2.0 Mohm and 9.5 pF for 20 us, on the same segments
xr_l1 env la1 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l2 la1 la2 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l3 la2 la3 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l4 la3 la4 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l5 la4 la5 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l6 la5 la6 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l7 la6 la7 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l8 la7 la8 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l9 la8 la9 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l10 la9 la10 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l11 la10 la11 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l12 la11 la12 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l13 la12 la13 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l14 la13 la14 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l15 la14 la15 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l16 la15 la16 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l17 la16 la17 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l18 la17 la18 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l19 la18 la19 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l20 la19 la20 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l21 la20 la21 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l22 la21 la22 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l23 la22 la23 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l24 la23 la24 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l25 la24 la25 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l26 la25 la26 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l27 la26 la27 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l28 la27 la28 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l29 la28 la29 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l30 la29 la30 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l31 la30 la31 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l32 la31 la32 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l33 la32 la33 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l34 la33 la34 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l35 la34 la35 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l36 la35 la36 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l37 la36 la37 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l38 la37 la38 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l39 la38 la39 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l40 la39 la40 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l41 la40 la41 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l42 la41 la42 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l43 la42 la43 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l44 la43 la44 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l45 la44 la45 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l46 la45 la46 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l47 la46 la47 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l48 la47 la48 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l49 la48 la49 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l50 la49 la50 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l51 la50 la51 vss sky130_fd_pr__res_high_po w=0.35 l=37.8
xr_l52 la51 tlp vss sky130_fd_pr__res_high_po w=0.35 l=37.8
* eight 24.26 um units in two columns, so the top plates join on metal 4 in the gap
xc_l1 tlp vss sky130_fd_pr__cap_mim_m3_1 w=24.26 l=24.26
xc_l2 tlp vss sky130_fd_pr__cap_mim_m3_1 w=24.26 l=24.26
xc_l3 tlp vss sky130_fd_pr__cap_mim_m3_1 w=24.26 l=24.26
xc_l4 tlp vss sky130_fd_pr__cap_mim_m3_1 w=24.26 l=24.26
xc_l5 tlp vss sky130_fd_pr__cap_mim_m3_1 w=24.26 l=24.26
xc_l6 tlp vss sky130_fd_pr__cap_mim_m3_1 w=24.26 l=24.26
xc_l7 tlp vss sky130_fd_pr__cap_mim_m3_1 w=24.26 l=24.26
xc_l8 tlp vss sky130_fd_pr__cap_mim_m3_1 w=24.26 l=24.26

* selector, on while lp is low
xn_sf tfast lpb thr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_sf tfast lp thr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* selector, on while lp is high
xn_sl tlp lp thr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_sl tlp lpb thr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends threshold
