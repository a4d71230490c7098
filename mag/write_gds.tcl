# write build/gds/$CELL.gds from mag/$CELL.mag
set cell $env(CELL)
addpath mag
load $cell -silent
select top cell
gds write build/gds/$cell.gds
quit -noprompt
