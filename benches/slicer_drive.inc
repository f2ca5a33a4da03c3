* slicer under test with its bias, inputs at the envelope's operating common mode:
* the rectifier's rest level plus the rise of a 300 mV carrier

.param cm_rise=0.20

vsup vdd 0 {vdd}
iref vdd iref 1u
vlp lpdrv 0 {lp_level*vdd}
rlp lpdrv lp 10k
xbias iref lp nbias nslc pslc pcas prect lpb vdd 0 bias
xrect rfin env nbias prect vdd 0 rectifier
rrf rfin 0 50

ecm cmrest 0 env 0 1
vrise cm cmrest {cm_rise}
einp inpdrv cm diff 0 1
rinp inpdrv inp 10k
rinn cm inn 10k

xslc inp inn sout nslc pslc pcas lp lpb vdd 0 slicer
