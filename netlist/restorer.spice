* ----------------------------------------------------------------------------
* restorer.spice  keeper latch, on-time timer, reset window and lockout
* ----------------------------------------------------------------------------

.subckt restorer VDD VSS on on_b gate tmr tmrx dets sets

* keeper latch
xmkp1   on_b   on     VDD    VDD sg13_lv_pmos w=0.3u  l=1u      ; weak, so the set NMOS wins
xmkn1   on_b   on     VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u   ; holds on_b low while set
xmkp2   on     on_b   VDD    VDD sg13_lv_pmos w=0.5u  l=0.3u    ; long L for leakage
xmkn2   on     on_b   VSS    VSS sg13_lv_nmos w=0.3u  l=0.5u    ; weak, so the set PMOS wins

* preset to reset
xcpreb  VDD    on_b          cap_cmim w=5.8u  l=5.8u    ; 50 fF, on_b follows VDD at power-up
xcpre   on     VSS           cap_cmim w=5.8u  l=5.8u    ; 50 fF, on stays at VSS

* on-time timer, tau 1.0 us fast and 3.5 us standard
xrtmr   on     tmr    VSS    rhigh    w=0.5u  l=79u     ; 256 kohm
xctmr0  tmr    VSS           cap_cmim w=25.8u l=25.8u   ; 4 pF in four parts
xctmr1  tmr    VSS           cap_cmim w=25.8u l=25.8u
xctmr2  tmr    VSS           cap_cmim w=25.8u l=25.8u
xctmr3  tmr    VSS           cap_cmim w=25.8u l=25.8u
xctmrx0 tmrx   VSS           cap_cmim w=26.5u l=26.5u   ; 9.5 pF in nine parts, joined in standard mode
xctmrx1 tmrx   VSS           cap_cmim w=26.5u l=26.5u
xctmrx2 tmrx   VSS           cap_cmim w=26.5u l=26.5u
xctmrx3 tmrx   VSS           cap_cmim w=26.5u l=26.5u
xctmrx4 tmrx   VSS           cap_cmim w=26.5u l=26.5u
xctmrx5 tmrx   VSS           cap_cmim w=26.5u l=26.5u
xctmrx6 tmrx   VSS           cap_cmim w=26.5u l=26.5u
xctmrx7 tmrx   VSS           cap_cmim w=26.5u l=26.5u
xctmrx8 tmrx   VSS           cap_cmim w=26.5u l=26.5u

* timer restart, both capacitors at VSS whenever the keeper is reset
xmtclr  tmr    on_b   VSS    VSS sg13_lv_nmos w=1u    l=0.13u
xmtxclr tmrx   on_b   VSS    VSS sg13_lv_nmos w=1u    l=0.13u   ; 9.5 pF in under 50 ns

* Schmitt trigger on tmr, output trip_b
xmsp1   sp     tmr    VDD    VDD sg13_lv_pmos w=0.15u l=1u      ; weak against xmsp3, lower threshold 0.16 to 0.19 VDD
xmsp2   trip_b tmr    sp     VDD sg13_lv_pmos w=0.5u  l=0.13u
xmsp3   VSS    trip_b sp     VDD sg13_lv_pmos w=2u    l=0.13u
xmsn1   sn     tmr    VSS    VSS sg13_lv_nmos w=0.5u  l=0.5u    ; against xmsn3, upper threshold 0.57 to 0.61 VDD
xmsn2   trip_b tmr    sn     VSS sg13_lv_nmos w=0.5u  l=0.13u
xmsn3   VDD    trip_b sn     VSS sg13_lv_nmos w=0.3u  l=0.13u
xcptr   VDD    trip_b        cap_cmim w=3.6u  l=3.6u    ; 20 fF, trip_b follows VDD up on an unpowered clamp

* reset window latch, set by trip_b low, cleared by done_b low
xmwp1   rst    trip_b VDD    VDD sg13_lv_pmos w=1u    l=0.13u
xmwp2   rst    rst_b  VDD    VDD sg13_lv_pmos w=1u    l=0.13u
xmwn1   rst    trip_b wn1    VSS sg13_lv_nmos w=1u    l=0.13u
xmwn2   wn1    rst_b  VSS    VSS sg13_lv_nmos w=1u    l=0.13u
xmwp3   rst_b  rst    VDD    VDD sg13_lv_pmos w=1u    l=0.13u
xmwp4   rst_b  done_b VDD    VDD sg13_lv_pmos w=1u    l=0.13u
xmwn3   rst_b  rst    wn2    VSS sg13_lv_nmos w=1u    l=0.13u
xmwn4   wn2    done_b VSS    VSS sg13_lv_nmos w=1u    l=0.13u
xcprs   rst    VSS           cap_cmim w=3.6u  l=3.6u    ; 20 fF, powers up with rst low
xcprsb  VDD    rst_b         cap_cmim w=3.6u  l=3.6u    ; 20 fF
xmrip   rst_n  rst    VDD    VDD sg13_lv_pmos w=0.3u  l=0.13u
xmrin   rst_n  rst    VSS    VSS sg13_lv_nmos w=0.3u  l=0.13u

* window timer, about 0.3 us and ten detb time constants
xrwin   rst    win    VSS    rhigh    w=0.5u  l=83u     ; 269 kohm, same material as the edge RC
xcwin0  win    VSS           cap_cmim w=25.8u l=25.8u   ; 2 pF in two parts
xcwin1  win    VSS           cap_cmim w=25.8u l=25.8u
xmwclr  win    rst_n  VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u   ; only once the latch has let go, to avoid a stall
xmdp    done_b win    VDD    VDD sg13_lv_pmos w=0.3u  l=0.13u
xmdn    done_b win    VSS    VSS sg13_lv_nmos w=0.3u  l=0.13u

* keeper reset, stronger than both set devices
xmrstn  on     rst    VSS    VSS sg13_lv_nmos w=4u    l=0.13u   ; beats the 6 um set PMOS and xmkp2
xmrstp  on_b   rst_b  VDD    VDD sg13_lv_pmos w=4u    l=0.13u   ; beats the 1 um set NMOS

* idle detector on tmr, dets and rst, ratioed against a weak load
xmil1   il1    VSS    VDD    VDD sg13_lv_pmos w=0.15u l=10u     ; four in series, 0.16 to 0.21 uA at 1.32 V
xmil2   il2    VSS    il1    VDD sg13_lv_pmos w=0.15u l=10u
xmil3   il3    VSS    il2    VDD sg13_lv_pmos w=0.15u l=10u
xmil4   idle   VSS    il3    VDD sg13_lv_pmos w=0.15u l=10u
xmit    idle   tmr    VSS    VSS sg13_lv_nmos w=2u    l=0.13u   ; twice the set NMOS
xmid    idle   dets   VSS    VSS sg13_lv_nmos w=2u    l=0.13u   ; twice the set NMOS
xmir    idle   rst    VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u

* slow-path lockout latch, set by rst, cleared by idle
xmlp1   lk1    idle   VDD    VDD sg13_lv_pmos w=0.5u  l=0.13u
xmlp2   lock   lock_b lk1    VDD sg13_lv_pmos w=0.5u  l=0.13u
xmln1   lock   idle   VSS    VSS sg13_lv_nmos w=0.3u  l=0.13u
xmln2   lock   lock_b VSS    VSS sg13_lv_nmos w=0.3u  l=0.13u
xmlp3   lkb1   rst    VDD    VDD sg13_lv_pmos w=0.5u  l=0.13u
xmlp4   lock_b lock   lkb1   VDD sg13_lv_pmos w=0.5u  l=0.13u
xmln3   lock_b rst    VSS    VSS sg13_lv_nmos w=0.3u  l=0.13u
xmln4   lock_b lock   VSS    VSS sg13_lv_nmos w=0.3u  l=0.13u
xmhold  sets   lock   VSS    VSS sg13_lv_nmos w=2u    l=0.13u   ; far stronger than the dets gate

* gate pull-down while reset
xmgpd   gate   on_b   VSS    VSS sg13_lv_nmos w=40u   l=0.13u ng=8  ; gate peak at power-up 96 mV at sf_hot, 111 mV with 20 um

.ends restorer
