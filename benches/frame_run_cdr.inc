* frame run with the clock recovery: carrier source, the logic, the transient and the saved
* waveform for the post script
.include benches/carrier_source.inc
.include benches/pin_correction.inc
.include benches/cdr_cosim.inc
.csparam frame_logic = 1
.save v(cdr_chip) v(cdr_valid) v(cdr_locked)

.control
* the co-simulated logic runs only in the first analysis of an ngspice process, so the pin's
* correction for the 50 ohm divider is the fixed one that the bench pin_correction checks
alter vkcal dc = $&kcal_fixed
* with xspice devices in the circuit ngspice lowers trtol from 7 to 1, which cost these frames
* half again as many iterations in shorter and rejected steps; they keep the step control of
* the frames without the logic
set xtrtol = 7
.endc

.include benches/frame_tran.inc
