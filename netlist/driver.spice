* ----------------------------------------------------------------------------
* driver.spice  tapered gate driver with edge boost
* ----------------------------------------------------------------------------

.subckt driver VDD VSS on detb gate

* taper, turn-on edge first
xmp1    d1   on   VDD  VDD sg13_lv_pmos w=1u    l=0.13u         ; light load on the latch
xmn1    d1   on   VSS  VSS sg13_lv_nmos w=1u    l=0.13u         ; d1 falls first on turn-on
xmp2    d2   d1   VDD  VDD sg13_lv_pmos w=3u    l=0.13u         ; fast rise of d2, taper of 3
xmn2    d2   d1   VSS  VSS sg13_lv_nmos w=1u    l=0.13u         ; release edge only
xmp3    d3   d2   VDD  VDD sg13_lv_pmos w=4u    l=0.13u         ; turns the array off at release
xmn3    d3   d2   VSS  VSS sg13_lv_nmos w=12u   l=0.13u ng=2    ; fast fall of d3 turns the array on
xmp3on  d3   on   VDD  VDD sg13_lv_pmos w=8u    l=0.13u ng=2    ; keeps d3 high below the chain's working supply
xmp4    gate d3   VDD  VDD sg13_lv_pmos w=150u  l=0.3u  ng=30   ; long L, 2 nA/um off at ff_hot
xmn4    gate d3   foot VSS sg13_lv_nmos w=40u   l=0.13u ng=8
xrfall  foot VSS  VSS      rhigh    w=1u    l=28u             ; 40 kohm into 15 pF, slow fall that tracks the edge RC

* edge boost, one stage from detb
xmboost gate detb VDD  VDD sg13_lv_pmos w=100u  l=0.13u ng=20   ; 15 pF gate in 0.5 ns, 1.2 uA off at ff_hot

.ends driver
