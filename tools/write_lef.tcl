# abstract of one drawn cell from its gds, every label a pin and the rest obstruction
set cell $::env(CELL)
gds read $cell.gds
load $cell
select top cell
port makeall
lef write $cell.lef -hide
quit -noprompt
