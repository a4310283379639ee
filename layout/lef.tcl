# ----------------------------------------------------------------------------
# lef.tcl  LEF abstract of the macro from its GDS
# ----------------------------------------------------------------------------

# The GDS keeps the pin labels but not Magic's port marks, so every label of
# the top cell is made a port before the abstract is written. -hide covers
# the inside with obstructions and leaves only the pins open.
gds readonly true
gds read build/layout/railclamp.gds
load railclamp
select top cell
port makeall

file mkdir build/lef
lef write build/lef/railclamp.lef -hide
quit -noprompt
