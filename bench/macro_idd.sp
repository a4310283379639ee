* macro_idd: settled supply current of the drawn macro, both modes
* ----------------------------------------------------------------------------
* macro_idd.sp  100 us power-up, 100 us hold, supply current
* ----------------------------------------------------------------------------

.include ../netlist/railclamp_devices.spice

* supplies, 1 ohm each
vsups   sups 0 pwl(0 0 100u {vdd} 200u {vdd})
rsups   sups vdds 1
vsupf   supf 0 pwl(0 0 100u {vdd} 200u {vdd})
rsupf   supf vddf 1

* standard mode with MODE open, fast mode with MODE at VDD
xstd    vdds 0 modes railclamp
xfast   vddf 0 vddf  railclamp

.control
set num_threads=1
save vsups#branch vsupf#branch
tran 100n 200u 0 200n
meas tran isups avg vsups#branch from=180u to=200u
meas tran isupf avg vsupf#branch from=180u to=200u
let idd_std_na  = -isups*1e9
let idd_fast_na = -isupf*1e9
let idd_na      = max(idd_std_na, idd_fast_na)
print idd_std_na idd_fast_na idd_na
.endc
.end
