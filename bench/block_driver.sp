* block_driver: turn-on of the driver alone into the array gate
* ----------------------------------------------------------------------------
* block_driver.sp  driver turn-on into 15 pF, detb held high
* ----------------------------------------------------------------------------

.include ../netlist/driver.spice

* supply through 1 ohm
vsup    sup 0 {vdd}
rsup    sup vdd 1

* detb held at VDD, on driven with a 1 ns edge, both through 1 kohm
rdetb   vdd detb 1k
von     ons 0 pwl(0 0 5n 0 6n {vdd})
ron     ons on 1k

* array gate, 15 pF of MIM
xcgate  gate 0 cap_cmim w=100u l=100u

xdut    vdd 0 on detb gate driver

.control
set num_threads=1
save sup on gate
tran 10p 60n 0 10p

* on at half supply to gate at 90 %
let vhalf = v(sup)[0]/2
let v90   = v(sup)[0]*0.9
meas tran t_on   when v(on)=$&vhalf   rise=1
meas tran t_gate when v(gate)=$&v90   rise=1
let gate_rise_ns = (t_gate - t_on)*1e9
print gate_rise_ns
.endc
.end
