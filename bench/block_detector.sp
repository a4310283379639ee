* block_detector: fast edge RC of the detector alone
* ----------------------------------------------------------------------------
* block_detector.sp  10 ns supply step through 1 ohm, keeper stand-ins
* ----------------------------------------------------------------------------

.include ../netlist/detector.spice

* supply, 10 ns step from 0 starting at 10 ns
vsup    sup 0 pwl(0 0 10n 0 20n {vdd})
rsup    sup vdd 1

* sets held at VSS
vsets   setss 0 0
rsets   setss sets 1k

* keeper stand-ins holding on low and on_b high
cloadn  on   0   50f
xmloadn on   vdd 0   0   sg13_lv_nmos w=0.5u l=1u
cloadp  on_b 0   50f
xmloadp on_b 0   vdd vdd sg13_lv_pmos w=0.5u l=1u

xdut    vdd 0 on on_b detb dets sets detector

.control
set num_threads=1
save vdd detb
tran 0.1n 300n 0 0.1n

* lag of detb behind VDD, from the step midpoint at 15 ns to 1/e of its peak
let lag = v(vdd) - v(detb)
meas tran lag_peak max lag
let lag_e = lag_peak/exp(1)
meas tran t_fall when lag=$&lag_e fall=1
let detb_tau_ns = (t_fall - 15n)*1e9
print detb_tau_ns
.endc
.end
