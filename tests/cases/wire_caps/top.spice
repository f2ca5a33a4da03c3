* two blocks in a row, for the wire-load known answers
.subckt haste_slicer vdd vss rfin dout
xa rfin env vss alpha
xb env dout vss beta
.ends haste_slicer
