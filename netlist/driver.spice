* ----------------------------------------------------------------------------
* driver.spice  tapered gate driver with thick last pull-up
* ----------------------------------------------------------------------------

.subckt driver VDD VSS on detb gate

* detb is not used here. The port is kept for a thick boost, and the
* coupling capacitor of the clamp units serves the fast edge instead.
* xmp4 at 840 um with a 12 um xmn3 held the powered pulse 81 mV lower at
* ss_cold, but leaked 84 nA more at ff_hot_rcmax.

* taper, turn-on edge first
xmp1    d1   on   VDD  VDD sg13_lv_pmos w=1u    l=0.13u         ; light load on the latch
xmn1    d1   on   VSS  VSS sg13_lv_nmos w=1u    l=0.13u         ; d1 falls first on turn-on
xmp2    d2   d1   VDD  VDD sg13_lv_pmos w=3u    l=0.13u         ; fast rise of d2, taper of 3
xmn2    d2   d1   VSS  VSS sg13_lv_nmos w=1u    l=0.13u         ; release edge only
xmp3    d3   d2   VDD  VDD sg13_lv_pmos w=4u    l=0.13u         ; turns the array off at release
xmn3    d3   d2   VSS  VSS sg13_lv_nmos w=8u    l=0.13u ng=2    ; sized down with xmp4, see above
xmp3on  d3   on   VDD  VDD sg13_lv_pmos w=8u    l=0.13u ng=2    ; keeps d3 high below the chain's working supply
xmp4    gate d3   VDD  VDD sg13_hv_pmos w=560u  l=0.4u  ng=56   ; thick, off with VDD across it at rest
xmn4    gate d3   foot VSS sg13_lv_nmos w=40u   l=0.13u ng=8
xrfall  foot VSS  VSS      rhigh    w=1u    l=19u             ; 27 kohm into 27 pF with the coupling, fall over before the pull-down

* gate hold below the threshold of every device
* The coupling lifts the gate by 0.44 of VDD while no transistor conducts,
* 262 mV at ss_cold on the 100 us power-up without this resistor.
xrhold  gate VSS  VSS      rhigh    w=0.5u  l=55u             ; 150 kohm, 42 mV at ss_cold, no current at rest

.ends driver
