* haste-slicer top level

.subckt haste_slicer vdd vss rfin iref lp dout

xbias iref lp nbias nslc prect lpb vdd vss bias
xrect rfin env nbias prect vdd vss rectifier
xthr env thr lp lpb vdd vss threshold
xslc env thr sout nslc lp lpb vdd vss slicer
xshp sout dout vdd vss shaper

* top-level wire estimates
cw_env env vss 30f
cw_thr thr vss 20f
cw_nbias nbias vss 30f
cw_nslc nslc vss 20f
cw_lpb lpb vss 30f
cw_sout sout vss 5f

.ends haste_slicer
