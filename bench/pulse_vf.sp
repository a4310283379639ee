* pulse_vf: very fast 1 A pulse on the unpowered clamp, both modes
* ----------------------------------------------------------------------------
* pulse_vf.sp  1 A pulse, 0.2 ns rise, unpowered clamp
* ----------------------------------------------------------------------------

.include ../netlist/railclamp.spice
.include ../netlist/clamp_array.spice

* TLP line, 52.5 V behind 50 ohm
vtlps   tlps 0 pwl(0 0 0.2n 52.5 5.2n 52.5 5.4n 0)
rtlps   tlps vdds 50
vtlpf   tlpf 0 pwl(0 0 0.2n 52.5 5.2n 52.5 5.4n 0)
rtlpf   tlpf vddf 50

* standard mode with MODE open, fast mode with MODE at VDD
xstd    vdds 0 modes railclamp
xfast   vddf 0 vddf  railclamp

.control
set num_threads=1
save vdds vddf
tran 2p 20n 0 100p
meas tran vdd_peak_std_v  max v(vdds)
meas tran vdd_peak_fast_v max v(vddf)
.endc
.end
