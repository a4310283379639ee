* glitch: supply step, brown-out and mode change on the powered clamp
* ----------------------------------------------------------------------------
* glitch.sp  false-trigger cases at 1.32 V through 1 ohm
* ----------------------------------------------------------------------------

.include ../netlist/railclamp.spice
.include ../netlist/clamp_array.spice

.param vs={1.32 + 0} vstep={1.452 + 0} vlow=0.2

* fast mode: 10 % step at 110 us, brown-out with 1 us edges at 150 us
vsupf   supf 0 pwl(0 0 100u {vs} 110u {vs} 110.001u {vstep} 130u {vstep} 130.001u {vs}
+                  150u {vs} 151u {vlow} 152u {vlow} 153u {vs} 200u {vs})
rsupf   supf vddf 1
xfast   vddf 0 vddf railclamp

* standard mode: the same step, brown-out with 20 us edges
vsups   sups 0 pwl(0 0 100u {vs} 110u {vs} 110.001u {vstep} 130u {vstep} 130.001u {vs}
+                  150u {vs} 170u {vlow} 171u {vlow} 191u {vs} 200u {vs})
rsups   sups vdds 1
xstd    vdds 0 modes railclamp

* mode change on a third clamp, MODE driven through 1 kohm
vsupm   supm 0 pwl(0 0 100u {vs} 200u {vs})
rsupm   supm vddm 1
vmode   moded 0 pwl(0 0 120u 0 120.001u {vs} 160u {vs} 160.001u 0 200u 0)
rmode   moded modem 1k
xmode   vddm 0 modem railclamp

.control
set num_threads=1
set units = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
foreach clamp xfast xstd xmode
  foreach unit $units
    save @n.{$clamp}.xarray.xunit{$unit}.xmclamp.nsg13_hv_nmos[ids]
  end
end
tran 10n 200u 0 100n

* array current, all units
foreach clamp xfast xstd xmode
  let i{$clamp} = 0*time
  foreach unit $units
    let i{$clamp} = i{$clamp} + @n.{$clamp}.xarray.xunit{$unit}.xmclamp.nsg13_hv_nmos[ids]
  end
end

meas tran step_fast  max ixfast from=109u to=149u
meas tran brown_fast max ixfast from=149u to=200u
meas tran step_std   max ixstd  from=109u to=149u
meas tran brown_std  max ixstd  from=149u to=200u
meas tran mode_up    max ixmode from=119u to=159u
meas tran mode_down  max ixmode from=159u to=200u
let step_fast_ma  = step_fast*1e3
let brown_fast_ma = brown_fast*1e3
let step_std_ma   = step_std*1e3
let brown_std_ma  = brown_std*1e3
let mode_up_ma    = mode_up*1e3
let mode_down_ma  = mode_down*1e3
print step_fast_ma brown_fast_ma step_std_ma brown_std_ma mode_up_ma mode_down_ma
.endc
.end
