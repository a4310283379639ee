* block_restorer: fast-mode on-time and reset pulse of the restorer alone
* ----------------------------------------------------------------------------
* block_restorer.sp  keeper set at 5 us on a powered restorer
* ----------------------------------------------------------------------------

.include ../netlist/restorer.spice

* supply, 1 us ramp through 1 ohm, then held
vsup    sup 0 pwl(0 0 1u {vdd} 16u {vdd})
rsup    sup vdd 1

* fast mode, tmrx held at VSS as the mode switch does
xmtmrx  tmrx vdd 0 0 sg13_lv_nmos w=0.3u l=0.13u

* slow detector node and lockout output, each held by 250 kohm (at tt)
xrdets  dets 0 0 rhigh w=0.5u l=77u
xrsets  sets 0 0 rhigh w=0.5u l=77u

* loads, 15 pF of driver gate and 10 fF of wire
xcgate  gate 0 cap_cmim w=100u l=100u
con     on   0 10f

* detector set NMOS, 20 ns pulse at 5 us
vset    setp 0 pulse(0 {vdd} 5u 1n 1n 20n 20u)
rset    setp setg 1k
xmset   on_b setg 0 0 sg13_lv_nmos w=1u l=0.13u

* detb settled at VDD, so the timer hold stays off
xdut    vdd 0 on on_b gate tmr tmrx dets sets vdd restorer

.control
set num_threads=1
save vdd setp on xdut.rst xdut.gpd
tran 5n 16u 0 5n

* set pulse midpoint, from the two half-supply crossings at the source
meas tran vdd_end find v(vdd) at=4.9u
let half = vdd_end/2
meas tran t_set_rise when v(setp)=$&half rise=1
meas tran t_set_fall when v(setp)=$&half fall=1
meas tran t_on_fall  when v(on)=$&half fall=1 from=5u
let t_set = (t_set_rise + t_set_fall)/2
let timer_on_us = (t_on_fall - t_set)*1e6

* reset pulse width, and the delay until the gate pull-down takes hold
meas tran t_rst_rise when v(xdut.rst)=$&half rise=1 from=5u
meas tran t_rst_fall when v(xdut.rst)=$&half fall=1 from=5u
meas tran t_gpd_rise when v(xdut.gpd)=$&half rise=1 from=5u
let reset_pulse_ns = (t_rst_fall - t_rst_rise)*1e9
let hold_delay_us  = (t_gpd_rise - t_on_fall)*1e6
print timer_on_us reset_pulse_ns hold_delay_us
.endc
.end
