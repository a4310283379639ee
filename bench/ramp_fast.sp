* ramp_fast: 1 us power-up ramp in fast mode
* ----------------------------------------------------------------------------
* ramp_fast.sp  1 us ramp to 1.32 V through 1 ohm, fast mode
* ----------------------------------------------------------------------------

.include ../netlist/railclamp.spice
.include ../netlist/clamp_array.spice

* supply, fixed by the ramp rather than the corner
vsup    sup 0 pwl(0 0 1u {1.32 + 0} 10u {1.32 + 0})
rsup    sup vdd 1

xdut    vdd 0 vdd railclamp

.control
set num_threads=1
save vsup#branch xdut.on xdut.gate
tran 2n 10u 0 10n
meas tran isup_min min vsup#branch
meas tran on_max   max xdut.on
meas tran gate_max max xdut.gate
let iclamp_peak_ma = -isup_min*1e3
let on_peak_mv     = on_max*1e3
let gate_peak_mv   = gate_max*1e3
print iclamp_peak_ma on_peak_mv gate_peak_mv
.endc
.end
