kick_step: the assembled macro from its own extraction, a steady 300 mV carrier, and env less thr stepped across zero by charge into thr
.param lp_level=0
.include benches/macro_drive.inc

* steady 300 mV carrier from 0.2 us
vamp amp 0 pwl(0 0 0.1u 0 0.2u 0.3)
.include benches/carrier_source.inc

* thr is held 5 mV under env through 20 kohm until 2.5 us, so that the averager settles within
* a microsecond instead of 8 us; the open switch leaves thr to its own averager
ecopy envcopy 0 xdut.env 0 1
vset settle envcopy dc -5m
rsettle settle settle_end 20k
ssettle settle_end xdut.thr hold 0 settle_switch
vhold hold 0 pwl(0 1 2.5u 1 2.51u 0)
.model settle_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* charge pulses of 47 fC, each moving env less thr by about 10 mV: up and down again with the slicer
* held high, then down across zero and back up. the kick is each crossing's move less the move
* of the reference pulse of the same charge, both less the drift carried on from before the pulse
.param q_current=2.35u
istep 0 xdut.thr pwl(0 0
+ 3.4u 0 3.405u {-q_current} 3.42u {-q_current} 3.425u 0
+ 4.4u 0 4.405u {q_current} 4.42u {q_current} 4.425u 0
+ 5.4u 0 5.405u {q_current} 5.42u {q_current} 5.425u 0
+ 6.4u 0 6.405u {-q_current} 6.42u {-q_current} 6.425u 0)

.save v(dout) v(xdut.env) v(xdut.thr) v(rfin)

.control
set wr_singlescale
set wr_vecnames
ac lin 1 433.92meg 433.92meg
let kpin = 1 / mag(v(rfin))
alter vkcal dc = kpin
tran 1n 7u 0 200p
wrdata kick.dat v(dout) v(xdut.env) v(xdut.thr)
rusage time
.endc
.end
