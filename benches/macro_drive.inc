* supply, reference current, range pin and dout load around the macro instance xdut

vsup vdd 0 {vdd}
iref vdd iref 1u

* range pin through a driver's impedance
vlp lpdrv 0 {lp_level*vdd}
rlp lpdrv lp 10k

xdut vdd 0 rfin iref lp dout haste_slicer

xload dout 0 0 vdd vdd dout_buf sky130_fd_sc_hd__buf_2
cload dout 0 20f
