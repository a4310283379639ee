* model_unit: clamp unit drain current against drain and gate voltage
* ----------------------------------------------------------------------------
* model_unit.sp  clamp unit drain characteristic, DC grid
* ----------------------------------------------------------------------------

.include ../netlist/clamp_unit.spice

vdrain  drain 0 dc 0
vgate   gate  0 dc 0
xdut    drain 0 gate clamp_unit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdrain 0 5 0.05 vgate 0 5 0.1
let idrain = -i(vdrain)
wrdata model_unit.txt v(drain) v(gate) idrain
.endc
.end
