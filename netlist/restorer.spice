* ----------------------------------------------------------------------------
* restorer.spice  keeper latch, on-time timer, lockout and gate hold
* ----------------------------------------------------------------------------

.subckt restorer VDD VSS on on_b gate tmr tmrx dets sets detb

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

* reset pulse, from the trip until the timer is cleared
xmrip   rst    trip_b VDD    VDD sg13_lv_pmos w=1u    l=0.13u
xmrin   rst    trip_b VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u

* keeper reset, stronger than both set devices
xmrstn  on     rst    VSS    VSS sg13_lv_nmos w=4u    l=0.13u   ; beats the 6 um set PMOS and xmkp2
xmrstp  on_b   trip_b VDD    VDD sg13_lv_pmos w=4u    l=0.13u   ; beats the 1 um set NMOS

* timer hold while detb lags VDD
xmhp    hold   detb   VDD    VDD sg13_lv_pmos w=0.5u  l=0.13u
xmhn    hold   VDD    VSS    VSS sg13_lv_nmos w=0.15u l=1u      ; trips below the set PMOS
xmth    tmr    hold   VSS    VSS sg13_lv_nmos w=1u    l=0.13u
xmtxh   tmrx   hold   VSS    VSS sg13_lv_nmos w=1u    l=0.13u

* idle detector on tmr, dets and rst, ratioed against a weak load
xmil1   il1    VSS    VDD    VDD sg13_lv_pmos w=0.15u l=10u     ; four in series, 0.16 to 0.21 uA at 1.32 V
xmil2   il2    VSS    il1    VDD sg13_lv_pmos w=0.15u l=10u
xmil3   il3    VSS    il2    VDD sg13_lv_pmos w=0.15u l=10u
xmil4   idle   VSS    il3    VDD sg13_lv_pmos w=0.15u l=10u
xmit    idle   tmr    VSS    VSS sg13_lv_nmos w=2u    l=0.13u   ; twice the set NMOS
xmid    idle   dets   VSS    VSS sg13_lv_nmos w=2u    l=0.13u   ; twice the set NMOS
xmir    idle   rst    VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u

* slow-path lockout latch, set by rst, cleared by idle
* Ratioed rather than stacked, because the floating node of a stacked
* pull-up stopped ngspice with a time step too small.
xmlp2   lock   lock_b VDD    VDD sg13_lv_pmos w=0.15u l=1u      ; weak, so the clear NMOS wins
xmln1   lock   idle   VSS    VSS sg13_lv_nmos w=0.3u  l=0.13u
xmln2   lock   lock_b VSS    VSS sg13_lv_nmos w=0.3u  l=0.13u
xmlp4   lock_b lock   VDD    VDD sg13_lv_pmos w=0.15u l=1u      ; weak, so the set NMOS wins
xmln3   lock_b rst    VSS    VSS sg13_lv_nmos w=0.3u  l=0.13u
xmln4   lock_b lock   VSS    VSS sg13_lv_nmos w=0.3u  l=0.13u
xmhold  sets   lock   VSS    VSS sg13_lv_nmos w=2u    l=0.13u   ; far stronger than the dets gate
xmgate  sets   gate   VSS    VSS sg13_lv_nmos w=2u    l=0.13u   ; also while the array conducts, as the supply recovers
xcplk   lock   VSS           cap_cmim w=3.6u  l=3.6u    ; 20 fF, powers up with the lockout off
xcplkb  VDD    lock_b        cap_cmim w=3.6u  l=3.6u    ; 20 fF, and slows the flip, which also stopped ngspice

* gate pull-down, held off until the slow fall is over
* dly is charged at once while the keeper is set and decays through the
* resistor after the reset, so the pull-down starts at power-up with dly low.
xmdp    dly    on_b   VDD    VDD sg13_lv_pmos w=1u    l=0.13u
xrdly   dly    dlyr   VSS    rhigh    w=0.5u  l=250u    ; 810 kohm, same material as the fall resistor
xmdn    dlyr   on_b   VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u   ; no current through the resistor while set
xcdly0  dly    VSS           cap_cmim w=25.8u l=25.8u   ; 4 pF in four parts, longer than the slow fall with the coupling
xcdly1  dly    VSS           cap_cmim w=25.8u l=25.8u
xcdly2  dly    VSS           cap_cmim w=25.8u l=25.8u
xcdly3  dly    VSS           cap_cmim w=25.8u l=25.8u
xmgp1   gn1    dly    VDD    VDD sg13_lv_pmos w=1u    l=1u      ; weak, so gpd rises only after the slow fall
xmgp2   gpd    on     gn1    VDD sg13_lv_pmos w=1u    l=1u
xmgn1   gpd    dly    VSS    VSS sg13_lv_nmos w=4u    l=0.13u   ; low trip, because dly only reaches the on-state supply
xmgn2   gpd    on     VSS    VSS sg13_lv_nmos w=1u    l=0.13u   ; lets go as soon as the keeper sets
xmgpd   gate   gpd    VSS    VSS sg13_lv_nmos w=2u    l=0.13u   ; weak against the coupling, 2.93 V powered at 40 um

.ends restorer
