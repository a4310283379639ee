* ----------------------------------------------------------------------------
* railclamp.spice  VDD-to-VSS rail clamp, top level
* ----------------------------------------------------------------------------

.subckt railclamp VDD VSS MODE

xdetector  VDD VSS on on_b detb dets sets                    detector
xrestorer  VDD VSS on on_b gate_drv tmr tmrx dets sets detb restorer
xdriver    VDD VSS on detb gate_drv                          driver
xarray     VDD VSS gate                                      clamp_array
xmode      VDD VSS MODE dets sets tmr tmrx                   mode_switch

* wire load estimates
xwgate     gate_drv gate Rparasitic r=2              ; driver to array gate bus
xcgate     gate_drv VSS  cparasitic c=0.2p
xcdetb     detb     VSS  cparasitic c=0.05p          ; detector to the timer hold of the restorer
xcon       on       VSS  cparasitic c=0.01p

.ends railclamp
