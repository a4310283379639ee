* release: release behind a source resistance, both modes
* ----------------------------------------------------------------------------
* release.sp  10 ns step to 1.32 V through rsrc, run to 12 us
* ----------------------------------------------------------------------------

.include ../netlist/railclamp.spice
.include ../netlist/clamp_array.spice

.param rsrc=1

* supplies, fixed by the step rather than the corner
vsupstd   supstd  0       pwl(0 0 10n {1.32 + 0} 30u {1.32 + 0})
rsupstd   supstd  vddstd  {rsrc}
vsupfast  supfast 0       pwl(0 0 10n {1.32 + 0} 30u {1.32 + 0})
rsupfast  supfast vddfast {rsrc}

* standard mode with MODE open, fast mode with MODE at VDD
xstd      vddstd  0 modes   railclamp
xfast     vddfast 0 vddfast railclamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save vddstd vddfast xstd.gate xfast.gate xstd.dets xfast.dets
save xstd.xrestorer.rst xfast.xrestorer.rst xstd.xrestorer.lock xfast.xrestorer.lock xstd.detb xfast.detb
save xstd.tmr xfast.tmr xstd.xrestorer.trip_b xfast.xrestorer.trip_b xstd.xrestorer.gpd xfast.xrestorer.gpd
* The 20 ns step limit resolves the reset pulse at the timer trip, which a
* longer step can pass over without a truncation error. The run ends about
* 4 us after the latest gate pull-down, 7.8 us at ss_cold.
tran 2n 12u 0 20n

* gate fall, lockout and gate pull-down of the last firing
* The lockout and pull-down measures may fail on a clamp that stays on, so no
* other line uses them, and the fall and lag rows are still read. A failed
* measure keeps the value set before it, so a clamp that never trips or
* never falls reads a gate fall of zero or less and its lag to the end.
foreach mode std fast
  let trip_{$mode} = 0
  let fall_{$mode} = 0
  meas tran trip_{$mode}     when v(x{$mode}.xrestorer.rst)=0.4  rise=last
  meas tran fall_{$mode}     when v(x{$mode}.gate)=0.3           fall=last
  meas tran lock_off_{$mode} when v(x{$mode}.xrestorer.lock)=0.4 fall=last
  meas tran dets_{$mode}     find v(x{$mode}.dets) when v(x{$mode}.xrestorer.lock)=0.4 fall=last
  meas tran hold_{$mode}     when v(x{$mode}.xrestorer.gpd)=0.6 rise=last
  meas tran gate_hold_{$mode}_v find v(x{$mode}.gate) when v(x{$mode}.xrestorer.gpd)=0.6 rise=last
  let lag_{$mode} = v(vdd{$mode}) - v(x{$mode}.detb)
  meas tran lag_hold_{$mode}_v find lag_{$mode} when v(x{$mode}.xrestorer.gpd)=0.6 rise=last
  meas tran lag_fall_{$mode}_v find lag_{$mode} when v(x{$mode}.gate)=0.3 fall=last
  let from_t = trip_{$mode}
  let to_t   = fall_{$mode} + 0.2u
  if to_t <= from_t
    let to_t = 12u
  end
  meas tran lag_peak_{$mode} max lag_{$mode} from=$&from_t to=$&to_t
  let gate_fall_{$mode}_us  = (fall_{$mode} - trip_{$mode})*1e6
  let detb_lag_{$mode}_mv   = lag_peak_{$mode}*1e3
  print gate_fall_{$mode}_us detb_lag_{$mode}_mv
end
wrdata release.txt vddstd vddfast xstd.gate xfast.gate xstd.tmr xfast.tmr xstd.xrestorer.trip_b xfast.xrestorer.trip_b xstd.xrestorer.rst xfast.xrestorer.rst xstd.detb xfast.detb
.endc
.end
