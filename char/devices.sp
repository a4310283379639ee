railclamp MOS device characterisation
* ----------------------------------------------------------------------------
* devices.sp  MOS leakage, drive and gate capacitance bench
* ----------------------------------------------------------------------------

.param width=10u
.csparam width={width}
.csparam supply={vdd}

* ============================================================================
* Supplies
* ============================================================================

vdn  dn  0  dc 0
vgn  gn  0  dc 0  ac 1
vsp  sp  0  dc 0
vdp  dp  0  dc 0
vgp  gp  0  dc 0  ac 1

* ============================================================================
* NMOS, source and bulk at ground
* ============================================================================

vd_lvn013  dn  d_lvn013  dc 0
vg_lvn013  gn  g_lvn013  dc 0
xlvn013    d_lvn013  g_lvn013  0  0  sg13_lv_nmos  w={width}  l=0.13u  ng=2

vd_lvn030  dn  d_lvn030  dc 0
vg_lvn030  gn  g_lvn030  dc 0
xlvn030    d_lvn030  g_lvn030  0  0  sg13_lv_nmos  w={width}  l=0.30u  ng=2

vd_lvn050  dn  d_lvn050  dc 0
vg_lvn050  gn  g_lvn050  dc 0
xlvn050    d_lvn050  g_lvn050  0  0  sg13_lv_nmos  w={width}  l=0.50u  ng=2

vd_hvn045  dn  d_hvn045  dc 0
vg_hvn045  gn  g_hvn045  dc 0
xhvn045    d_hvn045  g_hvn045  0  0  sg13_hv_nmos  w={width}  l=0.45u  ng=2

vd_hvn060  dn  d_hvn060  dc 0
vg_hvn060  gn  g_hvn060  dc 0
xhvn060    d_hvn060  g_hvn060  0  0  sg13_hv_nmos  w={width}  l=0.60u  ng=2

* ============================================================================
* PMOS, source and bulk at sp
* ============================================================================

vd_lvp013  dp  d_lvp013  dc 0
vg_lvp013  gp  g_lvp013  dc 0
xlvp013    d_lvp013  g_lvp013  sp  sp  sg13_lv_pmos  w={width}  l=0.13u  ng=2

vd_lvp030  dp  d_lvp030  dc 0
vg_lvp030  gp  g_lvp030  dc 0
xlvp030    d_lvp030  g_lvp030  sp  sp  sg13_lv_pmos  w={width}  l=0.30u  ng=2

vd_hvp040  dp  d_hvp040  dc 0
vg_hvp040  gp  g_hvp040  dc 0
xhvp040    d_hvp040  g_hvp040  sp  sp  sg13_hv_pmos  w={width}  l=0.40u  ng=2

vd_hvp060  dp  d_hvp060  dc 0
vg_hvp060  gp  g_hvp060  dc 0
xhvp060    d_hvp060  g_hvp060  sp  sp  sg13_hv_pmos  w={width}  l=0.60u  ng=2

* ============================================================================
* Analyses
* ============================================================================

* The vd_ and vg_ ammeters read positive for current into the device pin,
* so a conducting PMOS reports a negative drain current.
.control
set num_threads=1
set numdgt=7
set tags = ( lvn013 lvn030 lvn050 hvn045 hvn060 lvp013 lvp030 hvp040 hvp060 )
print width supply

* Off-current, |vds| = VDD
alter vdn dc=$&supply
alter vgn dc=0
alter vsp dc=$&supply
alter vgp dc=$&supply
alter vdp dc=0
op
foreach tag $tags
  let ioff_$tag = i(vd_$tag)
  print ioff_$tag
end

* On-current, |vgs| = |vds| = VDD
alter vdn dc=$&supply
alter vgn dc=$&supply
alter vsp dc=$&supply
alter vgp dc=0
alter vdp dc=0
op
foreach tag $tags
  let ion_$tag = i(vd_$tag)
  print ion_$tag
end

* On-current, |vgs| = |vds| = 2.2 V
alter vdn dc=2.2
alter vgn dc=2.2
alter vsp dc=2.2
op
foreach tag $tags
  let ion2v2_$tag = i(vd_$tag)
  print ion2v2_$tag
end

* Gate capacitance, |vgs| = VDD, vds = 0
alter vdn dc=0
alter vgn dc=$&supply
alter vsp dc=$&supply
alter vgp dc=0
alter vdp dc=$&supply
ac lin 1 1meg 1meg
foreach tag $tags
  let cgg_$tag = imag(i(vg_$tag)) / (2 * pi * real(frequency))
  print cgg_$tag
end
.endc

.end
