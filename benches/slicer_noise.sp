slicer_noise: input-referred noise of the slicer from .noise, with the rectifier and threshold as its sources, fast range

* band from a 1000-chip fast-range frame (2 ms) up to the slicer's own -3 dB bandwidth
.param lp_level=0 cm_rise=0.20 band_low=500

* KLU breaks .noise, so the sparse solver is named here whatever the defaults are
.options sparse

vsup vdd 0 {vdd}
iref vdd iref 1u
vlp lpdrv 0 {lp_level*vdd}
rlp lpdrv lp 10k
xbias iref lp nbias nslc pslc pcas prect lpb vdd 0 bias

* rectifier at rest behind the 50 ohm source; a carrier has no operating point
rrf rfin 0 50
xrect rfin env nbias prect vdd 0 rectifier
xthr env thr lp lpb vdd 0 threshold

* noiseless lifts to the envelope's level under a 300 mV carrier; vin is the source that
* the noise is referred to
vrise_p envup env {cm_rise}
vin inp nulled dc 0 ac 1
vrise_n inn thr {cm_rise}

* offset null: the hysteresis makes the dc transfer bistable, so no sweep reaches the
* balance point. a noiseless servo with a time constant of 1e12 s holds sout at mid-rail
* at dc and is open at every frequency that the noise run looks at
bnull_err null_err 0 v = v(sout) - vdd / 2
rnull null_err null_lag 1e12 noisy=0
cnull null_lag 0 1
bnull nulled envup v = v(null_lag)
xslc inp inn sout nslc pslc pcas lp lpb vdd 0 slicer
xshp sout dout vdd 0 shaper
xload dout 0 0 vdd vdd dout_buf sky130_fd_sc_hd__buf_2
cload dout 0 20f

* top-level wire estimates
cw_env env 0 30f
cw_thr thr 0 20f
cw_nbias nbias 0 30f
cw_nslc nslc 0 20f
cw_lpb lpb 0 30f
cw_sout sout 0 5f

* one threshold segment alone, 0.1 uA through it, its far end on a 1 pF plate
vpoly pin 0 dc 1.0 ac 1
xr_poly pin pa 0 sky130_fd_pr__res_high_po w=0.35 l=37.8
ipoly pa 0 0.1u
cpoly pa 0 1p
btemp tkelvin 0 v = temper + 273.15

.csparam half = {vdd/2}
.csparam low_hz = {band_low}

.control
* poly check: one segment's density at 100 kHz against 4kTR. the operating point is
* kept in shell variables, because vectors stay behind in their own plot, and each
* noise run leaves its densities in the plot before the current one
op
let r_poly = (1.0 - v(pa)) / 0.1e-6
let kelvin = v(tkelvin)
set r_poly = "$&r_poly"
set kelvin = "$&kelvin"
noise v(pa) vpoly lin 2 100k 101k
setplot previous
let density = onoise_spectrum[0]
let poly_noise_ratio = density^2 / (4 * 1.380649e-23 * $kelvin * $r_poly)
let r_poly_kohm = $r_poly / 1000
print r_poly_kohm poly_noise_ratio

op
let null_mv = (v(nulled) - v(envup)) * 1000
let sout_v = v(sout)
let common_mode_v = v(inn)
print null_mv
if abs(sout_v - half) > 0.05
  echo "error: sout is not at mid-rail after the null"
  quit 1
end
print sout_v common_mode_v

* small-signal gain and bandwidth at the same point
ac dec 50 10 1g
let gain = mag(v(sout))
let gain_low_db = db(gain[0])
let gain_3db = gain_low_db - 3
let bw = -1
meas ac bw when vdb(sout)=$&gain_3db fall=1
if bw < low_hz
  echo "error: no -3 dB point above the band's low edge"
  quit 1
end
let slicer_bw_mhz = bw / 1e6
let slicer_gain_db = gain_low_db
print slicer_gain_db slicer_bw_mhz

* densities of every source at sout, written for the post script. sout rather than dout
* keeps the gain the slicer's own, with the shaper as its load only. the grid starts
* just under band_low so that its last point falls on the bandwidth
let steps = ceil(50 * log10(bw / low_hz))
let start_hz = bw / 10^(steps / 50)
let stop_hz = bw * 1.000001
noise v(sout) vin dec 50 $&start_hz $&stop_hz 1
setplot previous
set wr_vecnames
set wr_singlescale
wrdata slicer_noise.dat all

.endc
.end
