* slicer under test with its bias and the shaper as load

.include benches/slicer_drive.inc

xshp sout dout vdd 0 shaper
xload dout 0 0 vdd vdd dout_buf sky130_fd_sc_hd__buf_2
cload dout 0 20f

.csparam half = {vdd/2}
