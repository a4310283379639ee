* glitch: supply step, brown-out and mode changes on the powered clamp
* ----------------------------------------------------------------------------
* glitch.sp  false-trigger cases at 1.32 V
* ----------------------------------------------------------------------------

.include ../netlist/railclamp.spice
.include ../netlist/clamp_array.spice

.param vs={1.32 + 0} vstep={1.452 + 0} vlow=0.2 tmode=150u

* fast mode: 10 % step at 110 us, brown-out with 1 us edges at 150 us
* The flat corners 20 ns after each step put a time point where the current
* windows open, so that the step figures do not follow the step size.
vsupf   supf 0 pwl(0 0 100u {vs} 110u {vs} 110.001u {vstep} 110.02u {vstep} 130u {vstep}
+                  130.001u {vs} 130.02u {vs} 150u {vs} 151u {vlow} 152u {vlow} 153u {vs} 200u {vs})
rsupf   supf vddf 1
xfast   vddf 0 vddf railclamp

* standard mode: the same step, brown-out with 20 us edges
vsups   sups 0 pwl(0 0 100u {vs} 110u {vs} 110.001u {vstep} 110.02u {vstep} 130u {vstep}
+                  130.001u {vs} 130.02u {vs} 150u {vs} 170u {vlow} 171u {vlow} 191u {vs} 200u {vs})
rsups   sups vdds 1
xstd    vdds 0 modes railclamp

* mode change on a settled clamp, MODE driven through 1 kohm
vsupm   supm 0 pwl(0 0 100u {vs} 200u {vs})
rsupm   supm vddm 1
vmode   moded 0 pwl(0 0 120u 0 120.001u {vs} 160u {vs} 160.001u 0 200u 0)
rmode   moded modem 1k
xmode   vddm 0 modem railclamp

* fast-mode release behind 24 ohm, MODE to standard 0.1 us after the gate falls
vsupr   supr 0 pwl(0 0 10n {vs} 200u {vs})
rsupr   supr vddr 24
vmoder  moder 0 pwl(0 0 10n {vs} {tmode} {vs} {tmode+1n} 0 200u 0)
rmoder  moder moderel 1k
xrel    vddr 0 moderel railclamp

.control
set num_threads=1
save vsupf#branch vsups#branch vsupm#branch vsupr#branch xrel.gate

* The mode change follows the release, so a first run finds the fall of the
* gate, and the whole run is made again. Both runs limit the step to 1 us only,
* because the edges and the release set their own small steps.
tran 10n 6u 0 1u
meas tran fall_rel when v(xrel.gate)=0.3 fall=last
let mode_time = fall_rel + 0.1u
alterparam tmode = $&mode_time
reset
tran 10n 200u 0 1u

* supply current, skipping 20 ns of rail charge after each 1 ns edge
let ifast = -vsupf#branch
let istd  = -vsups#branch
let imode = -vsupm#branch
let irel  = -vsupr#branch
meas tran step_up_fast   max ifast from=110.02u to=130u
meas tran step_dn_fast   max ifast from=130.02u to=149u
meas tran brown_fast     max ifast from=149u    to=200u
meas tran step_up_std    max istd  from=110.02u to=130u
meas tran step_dn_std    max istd  from=130.02u to=149u
meas tran brown_std      max istd  from=149u    to=200u
meas tran mode_up        max imode from=119u    to=159u
meas tran mode_down      max imode from=159u    to=200u
meas tran rel_switch     when v(xrel.gate)=0.3 fall=last
let after_switch = irel * (time > rel_switch + 0.1u)
let step_fast_ma    = max(step_up_fast, step_dn_fast)*1e3
let brown_fast_ma   = brown_fast*1e3
let step_std_ma     = max(step_up_std, step_dn_std)*1e3
let brown_std_ma    = brown_std*1e3
let mode_up_ma      = mode_up*1e3
let mode_down_ma    = mode_down*1e3
let mode_release_ma = vecmax(after_switch)*1e3
print step_fast_ma brown_fast_ma step_std_ma brown_std_ma mode_up_ma mode_down_ma mode_release_ma
.endc
.end
