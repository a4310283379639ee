* pulse_powered: 1 A pulse on the clamp powered behind 24 ohm, standard mode
* ----------------------------------------------------------------------------
* pulse_powered.sp  1 A pulse on a settled, powered clamp
* ----------------------------------------------------------------------------

.include ../netlist/railclamp.spice
.include ../netlist/clamp_array.spice

.param tp=110u

* supply behind 24 ohm, 100 us power-up
vsup    sup 0 pwl(0 0 100u {vdd} 170u {vdd})
rsup    sup vdd 24

* TLP line resting at the supply, 52.5 V above it for 100 ns
vtlp    tlp 0 pwl(0 0 100u {vdd} {tp} {vdd} {tp+10n} {vdd+52.5} {tp+110n} {vdd+52.5}
+                 {tp+120n} {vdd} 170u {vdd})
rtlp    tlp vdd 50

* standard mode, MODE open
xdut    vdd 0 mode railclamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd xdut.gate vsup#branch vtlp#branch
tran 10n 170u 0 200n
meas tran vdd_peak_v max v(vdd) from=100u to=170u
meas tran isup_after avg vsup#branch from=150u to=160u
meas tran itlp_after avg vtlp#branch from=150u to=160u
let idd_after_ua = -(isup_after + itlp_after)*1e6
print idd_after_ua
wrdata pulse_powered.txt vdd xdut.gate
.endc
.end
