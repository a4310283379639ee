* release: release behind a source resistance, both modes
* ----------------------------------------------------------------------------
* release.sp  10 ns step to 1.32 V through rsrc, run to 30 us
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
save vddstd vddfast xstd.gate xfast.gate xstd.dets xfast.dets
save xstd.xrestorer.rst xfast.xrestorer.rst xstd.xrestorer.lock xfast.xrestorer.lock xstd.detb xfast.detb
save xstd.tmr xfast.tmr xstd.xrestorer.trip_b xfast.xrestorer.trip_b
tran 2n 30u 0 20n

* reset window and lockout of the last firing
foreach mode std fast
  meas tran rst_on_{$mode}   when v(x{$mode}.xrestorer.rst)=0.4  rise=last
  meas tran rst_off_{$mode}  when v(x{$mode}.xrestorer.rst)=0.4  fall=last
  meas tran lock_off_{$mode} when v(x{$mode}.xrestorer.lock)=0.4 fall=last
  meas tran dets_{$mode}     find v(x{$mode}.dets) at=lock_off_{$mode}
  meas tran vdd_end_{$mode}  find v(vdd{$mode}) at=rst_off_{$mode}
  meas tran detb_end_{$mode} find v(x{$mode}.detb) at=rst_off_{$mode}
  let window_{$mode}_us     = (rst_off_{$mode} - rst_on_{$mode})*1e6
  let lockout_{$mode}_us    = (lock_off_{$mode} - rst_on_{$mode})*1e6
  let dets_clear_{$mode}_mv = dets_{$mode}*1e3
  let detb_lag_{$mode}_mv   = (vdd_end_{$mode} - detb_end_{$mode})*1e3
  print window_{$mode}_us lockout_{$mode}_us dets_clear_{$mode}_mv detb_lag_{$mode}_mv
end
wrdata release.txt vddstd vddfast xstd.gate xfast.gate xstd.tmr xfast.tmr xstd.xrestorer.trip_b xfast.xrestorer.trip_b xstd.xrestorer.rst xfast.xrestorer.rst
.endc
.end
