* ----------------------------------------------------------------------------
* mode_switch.spice  fast and standard mode select
* ----------------------------------------------------------------------------

.subckt mode_switch VDD VSS MODE dets sets tmr tmrx

* MODE pull-down, released once MODE reads high
xmpull  MODE   fast_b VSS VSS sg13_lv_nmos w=0.15u l=4u      ; weak, a driver overrides it
xcmode  MODE   VSS    cap_cmim     w=5u    l=5u        ; 40 fF holds an open MODE low at power-up

* mode decode
xmip    fast_b MODE   VDD VDD sg13_lv_pmos w=0.5u  l=0.13u   ; skewed high, open MODE reads standard
xmin    fast_b MODE   VSS VSS sg13_lv_nmos w=0.15u l=0.5u    ; weak side of the skew
xmbp    fast   fast_b VDD VDD sg13_lv_pmos w=0.3u  l=0.3u    ; static load only
xmbn    fast   fast_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u   ; static load only

* slow edge path, standard mode
xmdsn   dets   fast_b sets VSS sg13_lv_nmos w=0.5u  l=0.13u   ; far below the 272 kohm of the slow RC
xmdsp   dets   fast   sets VDD sg13_lv_pmos w=0.5u  l=0.13u   ; passes dets near VDD
xmdsh   sets   fast   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u   ; holds the set NMOS off in fast mode

* timer capacitor, standard mode
xmtxn   tmrx   fast_b tmr  VSS sg13_lv_nmos w=3u    l=0.13u ng=2  ; tmrx within 40 mV of tmr at ss_cold
xmtxp   tmrx   fast   tmr  VDD sg13_lv_pmos w=3u    l=0.13u ng=2  ; passes tmr above the NMOS range
xmtxh   tmrx   fast   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u   ; keeps tmrx at VSS for a clean mode change

.ends mode_switch
