* pulse_powered: 1 A pulses on clamps powered behind 24 ohm
* ----------------------------------------------------------------------------
* pulse_powered.sp  1 A pulse on a settled clamp, and a second pulse
* ----------------------------------------------------------------------------

.include ../netlist/railclamp.spice
.include ../netlist/clamp_array.spice

.param tp=110u tq=30u tq2s=160u tq2f=160u

* supply behind 24 ohm, 100 us power-up
vsup    sup 0 pwl(0 0 100u {vdd} 170u {vdd})
rsup    sup vdd 24

* TLP line resting at the supply, 52.5 V above it for 100 ns. Each edge
* starts with 10 mV in 0.1 ns, because a full-slope corner on a standard-mode
* clamp stops ngspice with a time step too small.
vtlp    tlp 0 pwl(0 0 100u {vdd} {tp} {vdd} {tp+0.1n} {vdd+0.01} {tp+10n} {vdd+52.5} {tp+110n} {vdd+52.5}
+                 {tp+120n} {vdd} 170u {vdd})
rtlp    tlp vdd 50

* standard mode, MODE open
xdut    vdd 0 mode railclamp

* second pulse, one clamp in each mode, 20 us power-up, first pulse at tq
vsups   sups 0 pwl(0 0 20u {vdd} 170u {vdd})
rsups   sups vdds 24
vtlps   tlps 0 pwl(0 0 20u {vdd} {tq} {vdd} {tq+0.1n} {vdd+0.01} {tq+10n} {vdd+52.5} {tq+110n} {vdd+52.5}
+                  {tq+120n} {vdd} {tq2s} {vdd} {tq2s+0.1n} {vdd+0.01} {tq2s+10n} {vdd+52.5} {tq2s+110n} {vdd+52.5}
+                  {tq2s+120n} {vdd} 170u {vdd})
rtlps   tlps vdds 50
xstd    vdds 0 modes railclamp

vsupf   supf 0 pwl(0 0 20u {vdd} 170u {vdd})
rsupf   supf vddf 24
vtlpf   tlpf 0 pwl(0 0 20u {vdd} {tq} {vdd} {tq+0.1n} {vdd+0.01} {tq+10n} {vdd+52.5} {tq+110n} {vdd+52.5}
+                  {tq+120n} {vdd} {tq2f} {vdd} {tq2f+0.1n} {vdd+0.01} {tq2f+10n} {vdd+52.5} {tq2f+110n} {vdd+52.5}
+                  {tq2f+120n} {vdd} 170u {vdd})
rtlpf   tlpf vddf 50
xfast   vddf 0 vddf railclamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save vdd xdut.gate vsup#branch vtlp#branch vdds xstd.gate vddf xfast.gate

* The second pulse is placed 1 us after the first firing ends, so a first
* run finds the fall of each gate, and the whole run is made again. Both runs
* limit the step to 1 us only, because the pulse edges and the releases set
* their own small steps.
tran 10n 40u 0 1u
meas tran fall_std  when v(xstd.gate)=0.3  fall=last
meas tran fall_fast when v(xfast.gate)=0.3 fall=last
let second_std  = fall_std + 1u
let second_fast = fall_fast + 1u
alterparam tq2s = $&second_std
alterparam tq2f = $&second_fast
reset
tran 10n 170u 0 1u

meas tran vdd_peak_v max v(vdd) from=100u to=170u
meas tran isup_after avg vsup#branch from=150u to=160u
meas tran itlp_after avg vtlp#branch from=150u to=160u
meas tran vdd_peak_second_std_v  max v(vdds) from=31u to=160u
meas tran vdd_peak_second_fast_v max v(vddf) from=31u to=160u
let idd_after_ua = -(isup_after + itlp_after)*1e6
print idd_after_ua
wrdata pulse_powered.txt vdd xdut.gate
.endc
.end
