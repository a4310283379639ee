* model_array: clamp array voltage against current, gate on VDD
* ----------------------------------------------------------------------------
* model_array.sp  clamp array with its bus, forced current
* ----------------------------------------------------------------------------

.include ../netlist/clamp_array.spice
.include ../netlist/clamp_unit.spice

iforce  0 vdd dc 0
xdut    vdd 0 vdd clamp_array

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc iforce 0 1.5 0.05
wrdata model_array.txt v(vdd) v(xdut.vdd0) v(xdut.vss0)
.endc
.end
