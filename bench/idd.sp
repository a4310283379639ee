* idd: settled supply current and keeper start-up, both modes
* ----------------------------------------------------------------------------
* idd.sp  100 us power-up, 100 us hold, supply current
* ----------------------------------------------------------------------------

.include ../netlist/railclamp.spice
.include ../netlist/clamp_array.spice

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
save vsups#branch vsupf#branch xstd.gate xfast.gate
tran 100n 200u 0 200n
meas tran isups avg vsups#branch from=180u to=200u
meas tran isupf avg vsupf#branch from=180u to=200u
meas tran gates max xstd.gate
meas tran gatef max xfast.gate
let idd_std_na   = -isups*1e9
let idd_fast_na  = -isupf*1e9
let gate_std_mv  = gates*1e3
let gate_fast_mv = gatef*1e3
print idd_std_na idd_fast_na gate_std_mv gate_fast_mv
.endc
.end
