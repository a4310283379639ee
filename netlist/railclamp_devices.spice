* ----------------------------------------------------------------------------
* railclamp_devices.spice  rail clamp devices, the macro's LVS schematic
* ----------------------------------------------------------------------------

.include detector.spice
.include restorer.spice
.include driver.spice
.include mode_switch.spice
.include clamp_unit.spice
.include clamp_array_devices.spice

.subckt railclamp VDD VSS MODE

xdetector  VDD VSS on on_b detb dets sets                detector
xrestorer  VDD VSS on on_b gate tmr tmrx dets sets detb  restorer
xdriver    VDD VSS on detb gate                          driver
xarray     VDD VSS gate                                  clamp_array
xmode      VDD VSS MODE dets sets tmr tmrx               mode_switch

.ends railclamp
