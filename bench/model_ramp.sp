* model_ramp: gate against VDD on a fast supply ramp, both modes
* ----------------------------------------------------------------------------
* model_ramp.sp  ideal 1 V/ns supply ramp, gate and supply current
* ----------------------------------------------------------------------------

.include ../netlist/railclamp.spice
.include ../netlist/clamp_array.spice

* Ideal sources, so the array current does not hold VDD down. The slope is
* that of the unpowered rail in the first nanoseconds of the 1 A pulse.
vsups   vdds 0 pwl(0 0 3.5n 3.5 14n 3.5)
vsupf   vddf 0 pwl(0 0 3.5n 3.5 14n 3.5)

* standard mode with MODE open, fast mode with MODE at VDD
xstd    vdds 0 modes railclamp
xfast   vddf 0 vddf  railclamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdds vddf xstd.gate xfast.gate vsups#branch vsupf#branch
tran 5p 14n 0 5p
let isup_std  = -vsups#branch
let isup_fast = -vsupf#branch
wrdata model_ramp.txt v(vdds) v(xstd.gate) isup_std v(vddf) v(xfast.gate) isup_fast
.endc
.end
