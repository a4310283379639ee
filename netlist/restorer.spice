* ----------------------------------------------------------------------------
* restorer.spice  keeper latch, on-time timer and lockout
* ----------------------------------------------------------------------------

.subckt restorer VDD VSS on on_b gate tmr tmrx

* keeper latch
xmkp1   on_b on   VDD VDD sg13_lv_pmos w=0.3u  l=1u      ; weak, so the set NMOS wins
xmkn1   on_b on   VSS VSS sg13_lv_nmos w=0.5u  l=0.13u   ; holds on_b low while set
xmkp2   on   on_b VDD VDD sg13_lv_pmos w=0.5u  l=0.3u    ; long L for leakage
xmkn2   on   on_b VSS VSS sg13_lv_nmos w=0.3u  l=0.5u    ; weak, so the set PMOS wins

* preset to reset
xcpreb  VDD  on_b     cap_cmim w=5.8u  l=5.8u    ; 50 fF, on_b follows VDD at power-up
xcpre   on   VSS      cap_cmim w=5.8u  l=5.8u    ; 50 fF, on stays at VSS

* on-time timer, tau 0.93 us fast and 3.1 us standard
xrtmr   on   tmr  VSS rhigh    w=0.5u  l=79u     ; 233 kohm
xctmr   tmr  VSS      cap_cmim w=51.6u l=51.6u   ; 4 pF
xctmrx  tmrx VSS      cap_cmim w=79.5u l=79.5u   ; 9.5 pF, joined to tmr in standard mode

* trip near 0.65 VDD
xmtp1   trip_b tmr    VDD VDD sg13_lv_pmos w=1u    l=0.13u   ; strong, with xmtn1 sets the trip
xmtn1   trip_b tmr    VSS VSS sg13_lv_nmos w=0.15u l=3u      ; weak, raises the trip point
xmtp2   trip   trip_b VDD VDD sg13_lv_pmos w=0.3u  l=0.3u    ; small, off at idle
xmtn2   trip   trip_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u   ; minimum, light load on trip_b

* lockout level near the NMOS threshold, not tracking VDD
xmip1   idle1  tmr    VDD   VDD sg13_lv_pmos w=0.15u l=10u    ; very weak stack sets the low threshold
xmip2   idle   tmr    idle1 VDD sg13_lv_pmos w=0.15u l=10u    ; second of the stack
xmin    idle   tmr    VSS   VSS sg13_lv_nmos w=1u    l=0.13u   ; wins well below half of VDD

* reset latch, set by trip and cleared by idle
xmr1p1  rst1   idle   VDD   VDD sg13_lv_pmos w=0.3u  l=0.3u    ; long L, off at idle
xmr1p2  rst    rst_b  rst1  VDD sg13_lv_pmos w=0.3u  l=0.3u    ; long L, off at idle
xmr1n1  rst    idle   VSS   VSS sg13_lv_nmos w=0.15u l=0.13u   ; minimum, holds rst low at idle
xmr1n2  rst    rst_b  VSS   VSS sg13_lv_nmos w=0.15u l=0.13u   ; minimum
xmr2p1  rstb1  trip   VDD   VDD sg13_lv_pmos w=0.3u  l=0.3u    ; long L for leakage
xmr2p2  rst_b  rst    rstb1 VDD sg13_lv_pmos w=0.3u  l=0.3u    ; long L for leakage
xmr2n1  rst_b  trip   VSS   VSS sg13_lv_nmos w=0.15u l=0.13u   ; minimum, off at idle
xmr2n2  rst_b  rst    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u   ; minimum, off at idle

* reset, stronger than both set devices
xmrstn  on     rst    VSS VSS sg13_lv_nmos w=4u    l=0.13u   ; beats the 6 um set PMOS and xmkp2
xmrstp  on_b   rst_b  VDD VDD sg13_lv_pmos w=4u    l=0.13u   ; beats the 1 um set NMOS

* gate pull-down while reset
xmgpd   gate   on_b   VSS VSS sg13_lv_nmos w=20u   l=0.13u ng=4  ; holds the gate below the driver's working supply

.ends restorer
