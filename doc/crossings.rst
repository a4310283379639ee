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

``make crossings`` runs every bench of ``make sim`` but pulse_vf (idd,
pulse_1a, pulse_powered, ontime, release at all six source resistances,
second_pulse, ramp_fast, glitch, model and ramp_std) at each crossing through
``signoff sim signoff/crossings.toml`` without mismatch samples. It was run
on the extracted blocks of revision 5e0577e, with the coupling capacitor and
the thick last pull-up and the array bus estimated before it was computed
from the drawing, in 3 min 47 s on 8 cores. sf_hot was run the same way
earlier, missed the start-up rows and is now a corner of the sign-off
configuration itself, so its figures are in the datasheet.

2 Results
=========

The next table gives the worst figure of each main row at each crossing, the
higher of the two modes where a row has both. For the on-times it is the
figure nearest a limit. ``sweep`` is the highest second pulse of bench
second_pulse and ``lag`` the release lag behind 0.2 to 24 ohm.

=============  =======  =======  =======  =======  =======  =========  =======  ========  =======  =======  =======
Corner         idd      startup  peak_1a  ontime   ontime   ramp_fast  on_peak  function  second   sweep    lag
               nA       mV       V        fast us  std us   mA         mV       V         V        V        mV
=============  =======  =======  =======  =======  =======  =========  =======  ========  =======  =======  =======
sf_cold        1.15     33.0     1.81     1.92     4.81     0.181      37.9     --        --       2.04     37.9
fs_cold        2.77     32.6     1.69     1.81     4.41     0.318      30.3     2.58      2.47     2.04     39.1
fs_hot         333      19.3     1.99     1.19     2.90     0.164      15.2     2.81      2.79     2.34     36.4
ff_hot_lv      748      10.7     1.93     0.84     2.00     0.106      17.9     2.39      2.38     1.98     34.5
ss_cold_rcmin  0.423    22.9     1.87     1.38     3.40     0.272      34.6     2.69      2.69     2.13     35.5
=============  =======  =======  =======  =======  =======  =========  =======  ========  =======  =======  =======

Every row that holds at every corner is met at every crossing but two. The
powered 1 A pulse (function) reads 2.805 V at fs_hot against 2.8 V, because
the powered clamp now waits for the keeper to set, which the wiring of the
keeper node slows (doc/failures.rst, entry 32). At sf_cold pulse_powered
stopped with a time step too small during the power-up (entry 33), so that
crossing has no function or second-pulse figure. The rows idd_typ and
release_tt, which the specification sets at tt alone, read up to 748 nA at
the hot crossings and do not apply there.

3 Cases mended
==============

Two crossings missed a row of a block in an earlier revision and were
mended, as doc/failures.rst entries 15 and 16 record.

- At sf_hot the gate reached 112 mV during power-up against the 100 mV of the
  start-up rows. The restorer's gate pull-down was doubled to 40 um, which
  gave 96 mV, and sf_hot is kept as a corner of the sign-off run.
- The timer capacitor gate of mode_switch lagged ``tmr`` by 144 mV at ss_cold,
  found by the block row of the drawn mode_switch, and was widened to 3 um.

With the 150 kohm gate hold resistor of the driver the start-up gate is at
most 33 mV at the crossings, against 95 mV before the coupling capacitor.
