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
ss_hot_hv      ss       1.32    125 C   wcs           slow devices at the top of the supply range
ss_cold_hv     ss       1.32    -40 C   wcs           the same at the cold end
=============  =======  ======  ======  ============  ==========================================

``make crossings`` runs every bench of ``make sim`` but pulse_vf (idd,
pulse_1a, pulse_powered, pulse_hv, ontime, release at all six source
resistances, second_pulse, ramp_fast, glitch, model and ramp_std) at each
crossing through ``signoff sim signoff/crossings.toml`` without mismatch
samples. It was run on the extracted blocks of this revision, with the 2 um
gate pull-down and the array bus computed from the drawing, in 20 min 3 s on
8 cores, beside a whole CI run. sf_hot is a corner of the sign-off
configuration itself, so its figures are in the datasheet.

2 Results
=========

The next table gives the worst figure of each main row at each crossing, the
higher of the two modes where a row has both. For the on-times it is the
figure nearest a limit. ``function`` is the powered pulse of bench
pulse_powered at the crossing's own supply, ``hv`` the same pulse on the clamp
settled at 1.32 V (bench pulse_hv), ``second`` the second pulse of
pulse_powered, ``sweep`` the highest second pulse of bench second_pulse, and
``lag`` the release lag behind 0.2 to 24 ohm.

=============  =======  =======  =======  =======  =======  =========  =======  ========  =======  =======  =======  =======
Corner         idd      startup  peak_1a  ontime   ontime   ramp_fast  on_peak  function  hv       second   sweep    lag
               nA       mV       V        fast us  std us   mA         mV       V         V        V        V        mV
=============  =======  =======  =======  =======  =======  =========  =======  ========  =======  =======  =======  =======
sf_cold        1.03     33.0     1.75     1.91     4.80     0.119      41.1     2.31      2.56     2.24     2.02     38.3
fs_cold        1.91     32.7     1.63     1.80     4.40     0.118      32.1     2.30      2.55     2.21     2.02     39.5
fs_hot         325      21.6     1.88     1.19     2.89     0.102      15.8     --        2.52     --       2.30     36.6
ff_hot_lv      744      12.9     1.82     0.831    2.00     0.0893     18.3     2.17      2.41     2.14     1.98     34.7
ss_cold_rcmin  0.339    22.9     1.81     1.37     3.39     0.111      38.1     2.42      2.67     2.42     2.12     35.9
ss_hot_hv      46.1     33.1     2.06     1.69     4.20     0.115      25.0     2.63      2.63     2.56     2.35     37.6
ss_cold_hv     1.01     53.9     1.81     2.60     6.56     0.134      46.7     2.65      2.65     2.53     2.33     38.9
=============  =======  =======  =======  =======  =======  =========  =======  ========  =======  =======  =======  =======

Every row that holds at every corner is met at every crossing that gave its
figure. The powered pulse at 1.32 V peaks at 2.65 V at ss_cold_hv and 2.52 V
at fs_hot, against 2.8 V. At fs_hot bench pulse_powered stopped with a time
step too small at 111.65 us, 1.65 us after its pulse began and while the
clamp was on, so that crossing has no function or second figure from it
(doc/failures.rst, entry 38). Bench pulse_hv gives the same pulse on the same
supply there. The rows idd_typ and release_tt, which the specification sets
at tt alone, read up to 744 nA at the hot crossings and do not apply there.
The gate at the onset of the restorer's pull-down (gate_hold rows) is at most
75 mV, at ss_cold_rcmin, against 100 mV.

3 Cases mended
==============

Three crossings missed a row in an earlier revision and were mended, as
doc/failures.rst entries 15, 16 and 35 record.

- At sf_hot the gate reached 112 mV during power-up against the 100 mV of the
  start-up rows. The restorer's gate pull-down was doubled to 40 um, which
  gave 96 mV, and sf_hot is kept as a corner of the sign-off run. The gate
  hold resistor of the driver later took over the power-up, and the
  pull-down is now 2 um.
- The timer capacitor gate of mode_switch lagged ``tmr`` by 144 mV at ss_cold,
  found by the block row of the drawn mode_switch, and was widened to 3 um.
- On slow transistors at 1.32 V the powered 1 A pulse peaked at 2.93 V
  (125 C) and 2.91 V (-40 C), because the 40 um pull-down held the gate
  against the coupling until the keeper had set. The pull-down became 2 um,
  and the row function_hv holds the pulse at 1.32 V at every sign-off corner
  and, in its own configuration, at fs_hot, fs_cold and sf_cold.

With the 150 kohm gate hold resistor of the driver the start-up gate is at
most 54 mV at the crossings (ss_cold_hv), against 95 mV before the coupling
capacitor.
