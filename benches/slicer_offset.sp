slicer_offset: input-referred offset of the slicer at the envelope's operating common mode

.param lp_level=0
vdiff diff 0 0
.include benches/slicer_common.inc

.control
dc vdiff -0.025 0.025 0.0001
meas dc trip when v(dout)=$&half cross=1
let offset_mv = trip * 1000
print offset_mv
alter vdiff dc = trip
op
let tail_vds_mv = v(xslc.tail) * 1000
let pair_vds_mv = (v(xslc.da) - v(xslc.tail)) * 1000
let common_mode_v = v(cm)
print tail_vds_mv pair_vds_mv common_mode_v
.endc
.end
