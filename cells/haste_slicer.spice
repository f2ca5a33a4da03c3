* haste-slicer top level

* supply current by branch at typical, fast and low-power range, in uA:
*   iref 1.0 and 1.0, prect 1.0 and 1.0, nslc 0.5 and 0.5, pslc 0.5 and 0.125,
*   follower sink 2.0 and 2.0, replica 1.0 and 1.0,
*   folding sources 6.0 and 1.5 (the tail, 4.0 and 1.0, plus two cascode currents),
*   second stage 2.0 and 0.5 while out is low, about half of a frame,
*   hysteresis 0.04 and 0.01 while out is low, shaper under 0.02 on average;
* about 12.5 uA fast and 7.1 uA low-power over a frame

.subckt haste_slicer vdd vss rfin iref lp dout

xbias iref lp nbias nslc pslc pcas prect lpb vdd vss bias
xrect rfin env nbias prect vdd vss rectifier
xthr env thr lp lpb vdd vss threshold
xslc env thr sout nslc pslc pcas lp lpb vdd vss slicer
xshp sout dout vdd vss shaper

.ends haste_slicer
