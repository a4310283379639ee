* pulse_1a: 1 A TLP pulse on the unpowered clamp, both modes
* ----------------------------------------------------------------------------
* pulse_1a.sp  1 A pulse, 10 ns rise, unpowered clamp
* ----------------------------------------------------------------------------

.include ../netlist/railclamp.spice
.include ../netlist/clamp_array.spice

* TLP line, 52.5 V behind 50 ohm
vtlps   tlps 0 pwl(0 0 10n 52.5 110n 52.5 120n 0)
rtlps   tlps vdds 50
vtlpf   tlpf 0 pwl(0 0 10n 52.5 110n 52.5 120n 0)
rtlpf   tlpf vddf 50

* standard mode with MODE open, fast mode with MODE at VDD
xstd    vdds 0 modes railclamp
xfast   vddf 0 vddf  railclamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdds vddf xstd.gate xfast.gate xstd.detb xfast.detb
tran 10p 140n 0 500p
wrdata pulse_1a.txt v(vdds) v(xstd.gate) v(vddf) v(xfast.gate)
meas tran vdd_peak_std_v  max v(vdds)
meas tran vdd_peak_fast_v max v(vddf)
* turn-on window, gate against the array threshold of about 0.6 V
meas tran vdd_1v_std   when v(vdds)=1 rise=1
meas tran gate_on_std  when v(xstd.gate)=0.6 rise=1
meas tran vdd_1v_fast  when v(vddf)=1 rise=1
meas tran gate_on_fast when v(xfast.gate)=0.6 rise=1
let t_vdd_1v_std_ns   = vdd_1v_std*1e9
let t_gate_on_std_ns  = gate_on_std*1e9
let t_vdd_1v_fast_ns  = vdd_1v_fast*1e9
let t_gate_on_fast_ns = gate_on_fast*1e9
print t_vdd_1v_std_ns t_gate_on_std_ns t_vdd_1v_fast_ns t_gate_on_fast_ns
.endc
.end
