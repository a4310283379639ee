* ----------------------------------------------------------------------------
* detector.spice  fast and slow ESD edge detector
* ----------------------------------------------------------------------------

.subckt detector VDD VSS on on_b detb dets sets

* fast edge path, tau about 30 ns
xrfast  VDD  detb VSS rhigh    w=1u    l=11u     ; 15 kohm at 1360 ohm/sq
xcfast1 detb VSS      cap_cmim w=25.8u l=25.8u   ; 2 pF, well above the set PMOS gate
xcfast2 detb VSS      cap_cmim w=25.8u l=25.8u   ; drawn as two plates, each under 30 um
xmsetp  on   detb VDD VDD sg13_lv_pmos w=6u    l=0.13u   ; beats the keeper once detb lags 0.37 V at 1.32 V

* slow edge path, tau about 1 us
xcslow1 VDD  dets     cap_cmim w=25.8u l=25.8u   ; 4 pF
xcslow2 VDD  dets     cap_cmim w=25.8u l=25.8u   ; drawn as four plates, each under 30 um
xcslow3 VDD  dets     cap_cmim w=25.8u l=25.8u
xcslow4 VDD  dets     cap_cmim w=25.8u l=25.8u
xrslow  dets VSS  VSS rhigh    w=0.5u  l=84u     ; 272 kohm
xmsetn  on_b sets VSS VSS sg13_lv_nmos w=1u    l=0.13u   ; sets is held low in fast mode

.ends detector
