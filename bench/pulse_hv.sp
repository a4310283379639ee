* pulse_hv: 1 A pulse on a clamp settled at 1.32 V behind 24 ohm
* ----------------------------------------------------------------------------
* pulse_hv.sp  powered pulse at the top of the supply range
* ----------------------------------------------------------------------------

.include ../netlist/railclamp.spice
.include ../netlist/clamp_array.spice

* The supply sits at the top of its range whatever the corner, because the
* rail starts from it and slow devices let the gate go latest.
.param vs={1.32 + 0} tp=30u

* supply behind 24 ohm, 20 us power-up
vsup    sup 0 pwl(0 0 20u {vs} 40u {vs})
rsup    sup vdd 24

* TLP line resting at the supply, 52.5 V above it, edge as in pulse_powered
vtlp    tlp 0 pwl(0 0 20u {vs} {tp} {vs} {tp+0.1n} {vs+0.01} {tp+10n} {vs+52.5} {tp+110n} {vs+52.5}
+                 {tp+120n} {vs} 40u {vs})
rtlp    tlp vdd 50

* standard mode, MODE open
xdut    vdd 0 mode railclamp

.control
set num_threads=1
save vdd xdut.gate
tran 10n 30.3u 0 1u
meas tran rest avg v(vdd) from=29u to=30u
meas tran peak max v(vdd) from=30u to=30.3u
let vdd_rest_v    = rest
let vdd_peak_hv_v = peak
print vdd_rest_v vdd_peak_hv_v
.endc
.end
