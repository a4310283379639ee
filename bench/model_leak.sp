* model_leak: settled supply current of each block and of the clamp
* ----------------------------------------------------------------------------
* model_leak.sp  blocks alone in their idle state, three temperatures
* ----------------------------------------------------------------------------

.include ../netlist/railclamp.spice
.include ../netlist/clamp_array.spice

* Every block has its own supply, ramped so that the presets set the latches.
* Inputs are tied to the levels of the idle clamp.
vunit   sunit 0 pwl(0 0 10u {vdd} 30u {vdd})
xunit   sunit 0 0 clamp_unit

vdrv    sdrv 0 pwl(0 0 10u {vdd} 30u {vdd})
xdrv    sdrv 0 0 sdrv gdrv driver

vdet    sdet 0 pwl(0 0 10u {vdd} 30u {vdd})
xdet    sdet 0 0 sdet detb_d dets_d 0 detector

vres    sres 0 pwl(0 0 10u {vdd} 30u {vdd})
xres    sres 0 on_r onb_r gate_r tmr_r tmrx_r 0 0 sres restorer

vmds    smds 0 pwl(0 0 10u {vdd} 30u {vdd})
xmds    smds 0 mode_s 0 sets_s 0 tmrx_s mode_switch

vmdf    smdf 0 pwl(0 0 10u {vdd} 30u {vdd})
xmdf    smdf 0 smdf 0 sets_f 0 tmrx_f mode_switch

* whole clamp, standard mode with MODE open, fast mode with MODE at VDD
vstd    sstd 0 pwl(0 0 10u {vdd} 30u {vdd})
xstd    sstd 0 modes railclamp
vfast   sfast 0 pwl(0 0 10u {vdd} 30u {vdd})
xfast   sfast 0 sfast railclamp

.control
set num_threads=1
save vunit#branch vdrv#branch vdet#branch vres#branch vmds#branch vmdf#branch vstd#branch vfast#branch
foreach celsius -40 27 125
  option temp=$celsius
  tran 50n 30u 0 200n
  foreach source vunit vdrv vdet vres vmds vmdf vstd vfast
    meas tran current avg i($source) from=25u to=30u
    echo leak $celsius $source $&current
  end
  destroy all
end
.endc
.end
