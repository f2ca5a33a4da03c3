* top-level wire loads of the macro, on the nets between its blocks; the blocks' own
* wiring comes with their extracted layouts
* estimates until the assembled macro is extracted

cw_env xdut.env 0 30f
cw_thr xdut.thr 0 20f
cw_nbias xdut.nbias 0 30f
cw_nslc xdut.nslc 0 20f
cw_lpb xdut.lpb 0 30f
cw_sout xdut.sout 0 5f
