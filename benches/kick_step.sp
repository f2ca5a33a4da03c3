kick_step: the assembled macro from its own extraction, a steady 300 mV carrier, and env less thr stepped across zero by charge into thr
.param lp_level=0
.include benches/macro_drive.inc

* steady 300 mV carrier from 0.2 us
vamp amp 0 pwl(0 0 0.1u 0 0.2u 0.3)
.include benches/carrier_source.inc

* thr is held 20 mV under env through 20 kohm until 1.8 us, so that the averager settles within
* a microsecond instead of 8 us; the open switch leaves thr to its own averager
ecopy envcopy 0 xdut.env 0 1
vset settle envcopy dc -20m
rsettle settle settle_end 20k
ssettle settle_end xdut.thr settle_gate 0 bench_switch
vsettle settle_gate 0 pwl(0 1 1.8u 1 1.81u 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* charges of 190 fC over 0.1 us, each moving env less thr by about 45 mV: down across zero at
* 2.6 us and up again at 4.2 us. they go onto the fast averager's capacitor behind the range
* selector, because at slow_cold the selector's 70 kohm would drop 0.14 V under the step's
* current at thr and take the pair beyond its linear range
.param q_current=1.9u
istep 0 xdut.xthr_tfast pwl(0 0
+ 2.6u 0 2.605u {q_current} 2.7u {q_current} 2.705u 0
+ 4.2u 0 4.205u {-q_current} 4.3u {-q_current} 4.305u 0)

* the second run holds the slicer's first-stage output o1 at its own mean from 0.55 us before
* each step, so that the slicer does not decide, and lets it go between the steps. the kick is the
* first run's move of env less thr less the second's, which takes the bench's own step out
eo1 o1copy 0 xdut.xslc_o1 0 1
strack o1copy o1track track_gate 0 bench_switch
rtrack o1track o1held 10k
cheld o1held 0 1p
eclamp o1drive 0 o1held 0 1
sclamp o1drive xdut.xslc_o1 clamp_gate 0 bench_switch
vwindow window 0 pwl(0 0 2.05u 0 2.051u 1 3.3u 1 3.301u 0 3.65u 0 3.651u 1)
venable enable 0 dc 0
bclamp clamp_gate 0 v = v(window) * v(enable)
btrack track_gate 0 v = 1 - v(clamp_gate)

* the slicer's inner nodes beside env and thr are saved for their swings at a decision
.save v(dout) v(xdut.env) v(xdut.thr) v(xdut.xslc_o1) v(rfin)
.save v(xdut.xslc_da) v(xdut.xslc_db) v(xdut.xslc_tail) v(xdut.pcas) v(xdut.pslc)

.control
set wr_singlescale
set wr_vecnames
ac lin 1 433.92meg 433.92meg
let kpin = 1 / mag(v(rfin))
alter vkcal dc = kpin
tran 1n 4.8u 0 200p
wrdata kick.dat v(dout) v(xdut.env) v(xdut.thr) v(xdut.xslc_o1)
wrdata nodes.dat v(xdut.xslc_da) v(xdut.xslc_db) v(xdut.xslc_tail) v(xdut.pcas) v(xdut.pslc)
rusage time
alter venable dc = 1
tran 1n 4.8u 0 200p
wrdata held.dat v(dout) v(xdut.env) v(xdut.thr) v(xdut.xslc_o1)
wrdata held_nodes.dat v(xdut.xslc_da) v(xdut.xslc_db) v(xdut.xslc_tail) v(xdut.pcas) v(xdut.pslc)
rusage time
.endc
.end
