* the whole macro from its blocks, with its top-level wiring and its pins driven

.include cells/haste_slicer.spice
.include benches/macro_wires.inc
.include benches/macro_drive.inc
