==============================
railclamp at the crossings
==============================

The five locked corners put process, supply, temperature and passives
together in the combinations that are worst for each main row. The crossings
run takes the combinations between them once, outside CI, to show that no
block stops working there. Every block is simulated from its extracted layout,
as in the sign-off run.

1 Corners and run
=================

The crossing corners are defined in ``signoff/crossings.toml``, which includes
the whole sign-off configuration, and are listed in the next table.

=============  =======  ======  ======  ============  ==========================================
Corner         Process  VDD, V  Temp    Passives      Reason
=============  =======  ======  ======  ============  ==========================================
sf_cold        sf       1.08    -40 C   typical       skewed devices, weakest NMOS at the cold end
sf_hot         sf       1.32    125 C   typical       skewed devices, strongest PMOS leakage
fs_cold        fs       1.08    -40 C   typical       skewed devices, weakest PMOS at the cold end
fs_hot         fs       1.32    125 C   typical       skewed devices, strongest NMOS leakage
ff_hot_lv      ff       1.08    125 C   bcs           fast and hot at the lowest supply
ss_cold_rcmin  ss       1.08    -40 C   bcs           slow devices with the shortest RCs
=============  =======  ======  ======  ============  ==========================================

``make crossings`` ran every bench but pulse_vf (idd, pulse_1a,
pulse_powered, ontime, release at all six source resistances, ramp_fast and
glitch) at each corner through ``signoff sim signoff/crossings.toml`` without
mismatch samples, in 5 minutes on 8 cores. sf_hot was run the same way first,
missed the start-up rows and is now a corner of the sign-off configuration
itself, so its figures below are from the whole sign-off run.

2 Results
=========

The next table gives the worst figure of each main row at each crossing. The
on-times are the shortest. Every refires figure of ontime, pulse_powered and
release is 0 at every crossing, and every glitch case stays below 0.11 mA.

=============  =======  =======  =======  =======  =======  =========  =======  ========  =======  ========
Corner         idd      startup  peak_1a  ontime   ontime   ramp_fast  on_peak  function  second   window
               nA       mV       V        fast us  std us   mA         mV       V         V        us
=============  =======  =======  =======  =======  =======  =========  =======  ========  =======  ========
sf_cold        1.8      75.6     1.80     1.31     4.20     0.084      18.6     2.26      2.27     0.48
sf_hot         893      96.1     2.09     0.85     2.70     0.078      16.2     2.49      2.50     0.32
fs_cold        3.7      71.9     1.68     1.22     3.83     0.080      15.5     2.33      2.34     0.41
fs_hot         507      35.8     1.98     0.80     2.51     0.075      8.4      2.56      2.57     0.28
ff_hot_lv      2044     51.4     1.92     0.55     1.72     0.071      12.7     2.17      2.18     0.20
ss_cold_rcmin  0.55     95.1     1.86     0.94     2.97     0.076      17.9     2.40      2.40     0.32
=============  =======  =======  =======  =======  =======  =========  =======  ========  =======  ========

Every row that holds at every corner is met at every crossing. The lowest
on-state supply behind 24 ohm is 0.67 V (ff_hot_lv), and the reset window is
at least 0.20 us. The rows idd_typ and release_tt, which the specification
sets at tt alone, read up to 2.04 uA at the hot crossings and do not apply
there. idd at ff_hot_lv (2.04 uA at 1.08 V) is below the 2.39 uA of ff_hot at
1.32 V.

3 Cases mended
==============

Two crossings missed a row of a block and were mended, as doc/failures.rst
entries 15 and 16 record.

- At sf_hot the gate reached 112 mV during power-up against the 100 mV of the
  start-up rows. The restorer's gate pull-down was doubled to 40 um, which
  gives 96 mV, and sf_hot is kept as a corner of the sign-off run.
- The timer capacitor gate of mode_switch lagged ``tmr`` by 144 mV at ss_cold,
  found by the block row of the drawn mode_switch, and was widened to 3 um.

The start-up gate at ss_cold_rcmin (95 mV) and sf_hot (96 mV) is the row with
the least margin at the crossings.

4 Start-up and glitch after the slow release
============================================

The slow release changed the restorer's gate pull-down, which now follows
VDD through a NOR at power-up, and the lockout latch. The start-up and glitch
rows were run again at the two crossings where the start-up gate has the
least margin, with ``signoff sim signoff/crossings.toml idd ramp_fast glitch
--corner sf_cold,ss_cold_rcmin --samples 0`` on the extracted blocks of this
revision. The other benches were not run again at the crossings, so the
table of section 2 is from the earlier restorer and driver. The next table
gives the worst figure of each row.

=============  =======  =========  =======  ========  ==========
Corner         startup  ramp_fast  on_peak  glitch    idd
               mV       mA         mV       mA        nA
=============  =======  =========  =======  ========  ==========
sf_cold        71.4     0.0872     37.9     0.0900    1.54
ss_cold_rcmin  95.1     0.102      34.7     0.0748    0.444
=============  =======  =========  =======  ========  ==========

Every row is met. The start-up gate at ss_cold_rcmin is unchanged at
95.1 mV, and the latch output on the 1 us ramp rose from 18.6 to 37.9 mV at
sf_cold, still well under its 100 mV.
