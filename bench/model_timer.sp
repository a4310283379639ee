* model_timer: on-time timer and Schmitt trip point, both modes
* ----------------------------------------------------------------------------
* model_timer.sp  timer charged from a forced latch output at 1.32 V
* ----------------------------------------------------------------------------

.include ../netlist/restorer.spice
.include ../netlist/mode_switch.spice

* The supply is ramped so that the presets settle. The latch output is then
* forced high at 5 us, and the keeper's own reset cannot pull it back.
vsup    sup  0 pwl(0 0 1u {1.32 + 0} 40u {1.32 + 0})
von     on   0 pwl(0 0 5u 0 5.01u {1.32 + 0})
vonb    onb  0 pwl(0 0 1u {1.32 + 0} 5u {1.32 + 0} 5.01u 0)

* fast mode with MODE at VDD, standard mode with MODE open
xresf   sup 0 on onb gatef tmrf tmrxf 0 0 sup restorer
xmodef  sup 0 sup 0 setsf tmrf tmrxf mode_switch
xress   sup 0 on onb gates tmrs tmrxs 0 0 sup restorer
xmodes  sup 0 modes 0 setss tmrs tmrxs mode_switch

.control
set num_threads=1
save tmrf tmrs xresf.trip_b xress.trip_b
* A step limit above about 200 ns lets the standard-mode Schmitt trip early,
* so the limit is kept at 100 ns.
tran 10n 40u 0 100n
meas tran charged_fast when v(tmrf)=0.8344 rise=1
meas tran charged_std  when v(tmrs)=0.8344 rise=1
meas tran tripped_fast when v(xresf.trip_b)=0.66 fall=1
meas tran tripped_std  when v(xress.trip_b)=0.66 fall=1
meas tran tmr_fast find v(tmrf) at=tripped_fast
meas tran tmr_std  find v(tmrs) at=tripped_std

* tau at 63 % of 1.32 V, from the middle of the latch output's edge
let tau_fast_s = charged_fast - 5.005u
let tau_std_s  = charged_std - 5.005u
let trip_fast_v = tmr_fast
let trip_std_v  = tmr_std
print tau_fast_s tau_std_s trip_fast_v trip_std_v
.endc
.end
