* haste-slicer top level

.subckt haste_slicer vdd vss rfin iref lp dout

xbias iref lp nbias nslc pslc pcas prect lpb vdd vss bias
xrect rfin env nbias prect vdd vss rectifier
xthr env thr lp lpb vdd vss threshold
xslc env thr sout nslc pslc pcas lp lpb vdd vss slicer
xshp sout dout vdd vss shaper

.ends haste_slicer
