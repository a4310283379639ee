* ----------------------------------------------------------------------------
* clamp_unit.spice  one unit of the NMOS clamp array
* ----------------------------------------------------------------------------

.subckt clamp_unit VDD VSS gate

xmclamp VDD  gate VSS VSS sg13_hv_nmos w=400u  l=0.45u ng=40   ; 0.16 mA/um at 2 V, ss_hot
xcrail  VDD  VSS      cap_cmim     w=40.8u l=40.8u         ; 2.5 pF share of the rail capacitor

.ends clamp_unit
