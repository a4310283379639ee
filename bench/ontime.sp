* ontime: on-time after a 10 ns step to 1.32 V, both modes
* ----------------------------------------------------------------------------
* ontime.sp  10 ns step through 1 ohm, run to 30 us
* ----------------------------------------------------------------------------

.include ../netlist/railclamp.spice
.include ../netlist/clamp_array.spice

* supplies, fixed by the step rather than the corner
vsups   sups 0 pwl(0 0 10n {1.32 + 0} 30u {1.32 + 0})
rsups   sups vdds 1
vsupf   supf 0 pwl(0 0 10n {1.32 + 0} 30u {1.32 + 0})
rsupf   supf vddf 1

* standard mode with MODE open, fast mode with MODE at VDD
xstd    vdds 0 modes railclamp
xfast   vddf 0 vddf  railclamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save vdds vddf xstd.gate xfast.gate
tran 2n 30u 0 100n
wrdata ontime.txt vdds vddf xstd.gate xfast.gate
.endc
.end
