threshold_alone: averager time constants of the threshold block on its own

vsup vdd 0 {vdd}

* range select from buffers of 10 kohm, fast range from 1 us
vlp lpdrv 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rlp lpdrv lp 10k
vlpb lpbdrv 0 pwl(0 0 1u 0 1.002u {vdd})
rlpb lpbdrv lpb 10k

* 0.2 V envelope step from the follower's impedance
venv envdrv 0 pwl(0 0.70 20u 0.70 20.05u 0.90)
renv envdrv env 40k

xthr env thr lp lpb vdd 0 threshold

* slicer input as the load
cload thr 0 50f

.save v(env) v(thr) v(xthr.tlp)

.control
tran 20n 70u
* a failed meas keeps its old value, so it starts from a sentinel
let t63 = -1
meas tran t63 when v(thr)=0.8264 rise=1 from=20u
if t63 < 0
  echo "error: thr never reached 63% of the step in the fast range"
  quit 1
end
let tau_fast_us = (t63 - 20.025e-6) * 1e6
print tau_fast_us

* the low-power averager is always charged, so its plate is read in the same run
let t63_lp = -1
meas tran t63_lp when v(xthr.tlp)=0.8264 rise=1 from=20u
if t63_lp < 0
  echo "error: the low-power averager never reached 63% of the step"
  quit 1
end
let tau_lp_us = (t63_lp - 20.025e-6) * 1e6
print tau_lp_us
.endc
.end
