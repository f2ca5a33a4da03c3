Large carriers at 1.62 V
========================

The amplitude sweep (doc/amplitude_sweep.rst, extracted slicer and threshold, no mismatch) lost
every chip of frame_fast_9's frame at 700 mV at slow_cold, and at 1000 mV at slow_cold and at
hot_rc_high. Both corners have a 1.62 V supply. Every other case from 100 to 1000 mV had zero
errors.

In the failed frames env sits at 1.28 to 1.40 V at 700 mV and at 1.49 to 1.61 V at 1000 mV, and
still clears thr by 25 mV or more on each chip. dout stays high at slow_cold and makes four stray
edges at 1000 mV at hot_rc_high. The slicer's input pair has its tail and the pair's Vds between env
and vdd, and at slow_cold the pair already has only 183 mV of Vds at 300 mV (slicer_pair_headroom).
A higher envelope pushes the pair and then the tail out of saturation, so the slicer loses its gain.
This reading of the waveforms has not been confirmed by an operating-point run at 700 mV.

The input range in the datasheet was therefore 100 to 500 mV. The fix is the folded-cascode first
stage (design note "Folded first stage: sizing and layout failures"), whose pair drains sit a
saturation voltage below vdd. Under a 1 V carrier the pair now keeps 398 to 767 mV of Vds at the
four corners (rectifier_op, extracted), and frame_fast_9_1000mv has no error at any corner.
