* ----------------------------------------------------------------------------
* mode_switch.spice  fast and standard mode select
* ----------------------------------------------------------------------------

.subckt mode_switch VDD VSS MODE dets sets tmr tmrx

* MODE pull-down, released once MODE reads high
xmpull  MODE   fast_b VSS VSS sg13_lv_nmos w=0.15u l=4u
xcmode  MODE   VSS    cap_cmim w=5u l=5u              ; holds an open MODE low at power-up

* mode decode
xmip    fast_b MODE   VDD VDD sg13_lv_pmos w=0.5u  l=0.13u   ; skewed high, open MODE reads standard
xmin    fast_b MODE   VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xmbp    fast   fast_b VDD VDD sg13_lv_pmos w=0.3u  l=0.3u
xmbn    fast   fast_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* slow edge path, standard mode
xmdsn   dets   fast_b sets VSS sg13_lv_nmos w=0.5u l=0.13u
xmdsp   dets   fast   sets VDD sg13_lv_pmos w=0.5u l=0.13u
xmdsh   sets   fast   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u

* timer capacitor, standard mode
xmtxn   tmrx   fast_b tmr  VSS sg13_lv_nmos w=0.5u l=0.13u
xmtxp   tmrx   fast   tmr  VDD sg13_lv_pmos w=0.5u l=0.13u
xmtxh   tmrx   fast   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u

.ends mode_switch
