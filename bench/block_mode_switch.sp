* block_mode_switch: standard-mode timer gate of the mode switch alone
* ----------------------------------------------------------------------------
* block_mode_switch.sp  tmr charged through the timer resistor, MODE open
* ----------------------------------------------------------------------------

.include ../netlist/mode_switch.spice

* supply, 1 us ramp through 1 ohm, then held
vsup    sup 0 pwl(0 0 1u {vdd} 15u {vdd})
rsup    sup vdd 1

* slow resistor of the detector on dets, set NMOS gate on sets
xrdets  dets 0    0 rhigh        w=0.5u l=84u
xmsetn  vdd  sets 0 0 sg13_lv_nmos w=1u   l=0.13u

* restorer timer capacitors, each drawn there as an array of smaller plates
xctmrx  tmrx 0 cap_cmim w=79.6u l=79.6u   ; 9.5 pF
xctmr   tmr  0 cap_cmim w=51.6u l=51.6u   ; 4 pF

* timer resistor of the restorer, fed by a 10 ns step to VDD at 5 us
vchg    chg 0 pwl(0 0 5u 0 5.01u {vdd} 15u {vdd})
xrtmr   chg tmr 0 rhigh w=0.5u l=79u

* MODE left open, standard mode
xdut    vdd 0 mode dets sets tmr tmrx mode_switch

.control
set num_threads=1
save tmr tmrx
tran 10n 15u 0 10n

* largest lag of tmrx behind tmr while the timer charges
let gap = abs(v(tmr) - v(tmrx))
meas tran gap_max max gap from=6u to=15u
let tmrx_follow_mv = gap_max*1e3
print tmrx_follow_mv
.endc
.end
