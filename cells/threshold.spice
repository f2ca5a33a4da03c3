* threshold averagers and range selector for haste-slicer

.subckt threshold env thr lp lpb vdd vss

* fast averager, 2.0 Mohm and 4.0 pF for 8 us
xr_f1 env fa1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f2 fa1 fa2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f3 fa2 fa3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f4 fa3 fa4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f5 fa4 fa5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f6 fa5 fa6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f7 fa6 fa7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f8 fa7 fa8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f9 fa8 fa9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f10 fa9 fa10 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f11 fa10 fa11 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f12 fa11 fa12 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f13 fa12 fa13 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f14 fa13 fa14 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f15 fa14 fa15 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f16 fa15 fa16 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f17 fa16 fa17 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f18 fa17 fa18 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f19 fa18 fa19 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_f20 fa19 tfast vss sky130_fd_pr__res_high_po w=0.35 l=100
xc_fast tfast vss sky130_fd_pr__cap_mim_m3_1 w=42.75 l=42.75

* low-power averager, 2.0 Mohm and 10 pF for 20 us
xr_l1 env la1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l2 la1 la2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l3 la2 la3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l4 la3 la4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l5 la4 la5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l6 la5 la6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l7 la6 la7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l8 la7 la8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l9 la8 la9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l10 la9 la10 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l11 la10 la11 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l12 la11 la12 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l13 la12 la13 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l14 la13 la14 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l15 la14 la15 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l16 la15 la16 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l17 la16 la17 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l18 la17 la18 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l19 la18 la19 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_l20 la19 tlp vss sky130_fd_pr__res_high_po w=0.35 l=100
xc_lp tlp vss sky130_fd_pr__cap_mim_m3_1 w=68.9 l=68.9

* selector, on while lp is low
xn_sf tfast lpb thr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_sf tfast lp thr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* selector, on while lp is high
xn_sl tlp lp thr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_sl tlp lpb thr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimates
cw_thr thr vss 15f
cw_tfast tfast vss 10f
cw_tlp tlp vss 10f

.ends threshold
