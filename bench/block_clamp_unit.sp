* block_clamp_unit: one clamp unit sinking its share of the 1 A pulse
* ----------------------------------------------------------------------------
* block_clamp_unit.sp  clamp unit at 62.5 mA, gate on its own VDD
* ----------------------------------------------------------------------------

.include ../netlist/clamp_unit.spice

* The driver runs from the stressed rail, so the gate follows VDD.
rgate   vdd gate 100

* unit share of the pulse, ramped over 10 ns, 100 kohm source resistance
iforce  0 vdd pwl(0 0 5n 0 15n 62.5m)
rforce  vdd 0 100k

xdut    vdd 0 gate clamp_unit

.control
set num_threads=1
save vdd gate
tran 10p 60n 0 50p

* settled value, mean over the last 10 ns
meas tran vdd_at_unit_current_v avg v(vdd) from=50n to=60n
.endc
.end
