* ----------------------------------------------------------------------------
* clamp_unit.spice  one unit of the NMOS clamp array
* ----------------------------------------------------------------------------

.subckt clamp_unit VDD VSS gate

xmclamp VDD  gate VSS VSS sg13_hv_nmos w=400u  l=0.45u ng=40   ; 0.16 mA/um at 2 V, ss_hot
xcrail1 VDD  VSS      cap_cmim     w=27.2u l=14.3u         ; 1.75 pF share of the rail capacitor
xcrail2 VDD  VSS      cap_cmim     w=27.2u l=14.3u         ; drawn in three parts, 30 um a side at most
xcrail3 VDD  VSS      cap_cmim     w=27.2u l=14.3u
xcgate  VDD  gate     cap_cmim     w=27.2u l=18.4u         ; 0.75 pF, 12 pF over 16 units lifts the gate on fast edges

.ends clamp_unit
