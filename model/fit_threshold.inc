* averager step responses in both ranges, from the follower's impedance, slicer as the load;
* 240 us after the step leaves room for ten times the slowest corner's time constant

vsup vdd 0 {vdd}
iref vdd iref 1u
vlp lpdrv 0 0
rlp lpdrv lp 10k
xbias iref lp nbias nslc pslc pcas prect lpb vdd 0 bias

venv envdrv 0 pwl(0 0.70 10u 0.70 10.05u 0.90)
renv envdrv env 40k

xthr env thr lp lpb vdd 0 threshold
vref ref 0 0.90
xslc ref thr sout nslc pslc pcas lp lpb vdd 0 slicer

.csparam supply = {vdd}
.save v(thr)

.control
set wr_singlescale
set wr_vecnames
tran 50n 250u
linearize v(thr)
wrdata tau_fast.dat v(thr)
alter vlp dc = supply
tran 50n 250u
linearize v(thr)
wrdata tau_lp.dat v(thr)
.endc
