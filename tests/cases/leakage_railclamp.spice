* Cut-down top level of the rail clamp for tests/test_leakage.py, with the
* instances reordered, one split over a continuation line, upper-case names
* and a second subcircuit that must be left alone

.subckt railclamp VDD VSS MODE

XDRIVER    VDD VSS on detb
+          gate_drv driver                           ; split over two lines
xarray     VDD VSS gate                              clamp_array
xmode      VDD VSS MODE dets sets tmr tmrx           mode_switch
xdetector  VDD VSS on on_b detb dets sets            detector
xrestorer  VDD VSS on on_b gate_drv tmr tmrx dets sets detb restorer

* wire load estimates
xwgate     gate_drv gate Rparasitic r=2              ; driver to array gate bus
xcgate     gate_drv VSS  cparasitic c=0.2p

.ends railclamp

.subckt spare VDD VSS
xdriver    VDD VSS on detb gate driver
.ends spare
