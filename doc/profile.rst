================================
railclamp simulation run time
================================

The whole check of the clamp is ``.ci/run``: ``make sim`` (every bench at tt
in one call of ``signoff sim``), then ``make test`` (the project's tests, the
rule script, the five block configurations and the whole-clamp configuration
with its mismatch samples and planted faults). Every ngspice run has one
thread. This document gives where that time goes, and how the benches were
made to follow the circuit.

1 Time by configuration and bench
=================================

scripts/cpu_profile.py (``make profile``, also printed at the end of
``.ci/run``) reads every run folder that signoff wrote in that run. signoff
writes a tool's command line to LOG.cmd just before it starts the tool, and
LOG is last written when the tool ends, so the time between the two is the
run's wall time. With one thread a run and at most a run a core, that is also
its processor time. The model bench runs two of its decks at once, so its
figure is its wall time and its processor time is up to twice that. Runs are
the run folders of a part (a corner, sample or source resistance of a bench),
and seconds are summed over them.

The table is from ``.ci/run`` in a fresh clone of revision 767b37a, with an
empty HOME, on 8 cores. That run passed in 655 s of wall time, with every
configuration at SIGNOFF PASS, and the processor time of every process that it
ran (bash's ``times`` at its end) was 4074 s, 4006 s of user and 67 s of
system time. The run folders sum to a little more than that, 4160 s, because a
run's wall time also holds its start and its waits for a core. The rows named
``sim`` are those of ``make sim``, and the rows named ``BLOCK.extract.BLOCK``
are the extractions of ``make layout``. The revision before the turn-on path
changed, e5f4722, passed the same check in 574 s and 3547 s. The new path
lengthens the gate fall and the pull-down's delay, so release, glitch and
second_pulse each run 8 to 21 % longer, and the fault gate_hold_missing adds
34 s. The whole check of the earlier revision c28912c took 34 min 28 s, and
its processor time was not measured. A later run of revision 465d1ba, with
the same blocks and decks but for the trip measure of second_pulse, took
849 s and 4893 s, its glitch runs 1.7 times and its other runs 1.1 to 1.5
times as long as in the table, so the time of a whole run varies by that much
on this machine.

===============================  =============================  ====  =======  =======  ======
Configuration                    Part                           Runs  Seconds  Mean, s  Share
===============================  =============================  ====  =======  =======  ======
railclamp                        bench second_pulse             26    1062     40.8     25.5 %
railclamp                        bench glitch                   46    1025     22.3     24.6 %
railclamp                        bench release                  156   789      5.1      19.0 %
railclamp                        bench pulse_powered            6     221      36.8     5.3 %
railclamp                        bench ramp_std                 6     167      27.8     4.0 %
railclamp                        fault array_half_model         17    138      8.1      3.3 %
railclamp                        fault pulldown_undelayed       17    127      7.5      3.1 %
railclamp                        bench model                    6     94       15.7     2.3 %
railclamp                        bench ramp_fast                46    65       1.4      1.6 %
sim                              bench release                  6     36       6.1      0.9 %
railclamp                        fault preset_reversed          17    36       2.1      0.9 %
sim                              bench second_pulse             1     36       35.6     0.9 %
railclamp                        fault gate_hold_missing        17    34       2.0      0.8 %
sim                              bench ramp_std                 1     32       31.7     0.8 %
sim                              bench pulse_powered            1     29       29.0     0.7 %
railclamp                        fault gate_tied_low            12    28       2.3      0.7 %
railclamp                        bench ontime                   6     25       4.2      0.6 %
railclamp                        fault array_half               17    23       1.3      0.5 %
railclamp                        fault preset_caps_reversed     17    20       1.2      0.5 %
railclamp                        bench idd                      6     18       2.9      0.4 %
sim                              bench glitch                   1     16       16.0     0.4 %
sim                              bench model                    1     14       14.1     0.3 %
driver                           drc                            1     14       14.0     0.3 %
clamp_unit                       drc                            1     12       12.3     0.3 %
driver                           bench block_driver             3     12       4.0      0.3 %
restorer                         drc                            1     11       11.4     0.3 %
railclamp                        bench pulse_1a                 6     11       1.8      0.3 %
mode_switch                      drc                            1     10       10.3     0.2 %
railclamp                        bench pulse_vf                 6     8        1.3      0.2 %
detector                         drc                            1     8        7.8      0.2 %
restorer                         bench block_restorer           3     7        2.3      0.2 %
sim                              bench ontime                   1     5        5.4      0.1 %
railclamp                        cells                          10    3        0.3      0.1 %
sim                              bench idd                      1     3        3.0      0.1 %
sim                              cells                          10    3        0.3      0.1 %
clamp_unit                       faults                         1     3        2.6      0.1 %
sim                              bench pulse_1a                 1     2        2.0      0.0 %
clamp_unit                       bench block_clamp_unit         3     2        0.6      0.0 %
sim                              bench ramp_fast                1     2        1.6      0.0 %
sim                              bench pulse_vf                 1     2        1.5      0.0 %
mode_switch                      bench block_mode_switch        3     1        0.4      0.0 %
clamp_unit                       fault unit_ties_missing        2     1        0.5      0.0 %
detector                         bench block_detector           3     1        0.3      0.0 %
clamp_unit                       cells                          1     1        1.0      0.0 %
driver                           cells                          1     1        0.9      0.0 %
driver.extract.driver            cells                          1     1        0.9      0.0 %
clamp_unit.extract.clamp_unit    cells                          1     1        0.8      0.0 %
restorer                         cells                          1     0        0.5      0.0 %
restorer.extract.restorer        cells                          1     0        0.4      0.0 %
clamp_unit                       fault unit_ties_missing_rules  1     0        0.4      0.0 %
detector.extract.detector        cells                          1     0        0.3      0.0 %
mode_switch                      cells                          1     0        0.3      0.0 %
detector                         cells                          1     0        0.3      0.0 %
mode_switch.extract.mode_switch  cells                          1     0        0.3      0.0 %
all                                                             500   4160              100 %
===============================  =============================  ====  =======  =======  ======

2 Step limits and end times
===========================

Each deck's maximum time step now follows what it measures. The corners of
the PWL sources force small steps at every edge, and the truncation error
forces them at the internal events (latch set, timer trip, reset pulse, gate
fall), so the cap only matters across the quiet stretches, where it was
forcing thousands of steps. The next table lists the change of every bench
that changed.

=============  ==========================  ==========================  ==================================================
Bench          Step limit, before / after  End, before / after         Reason
=============  ==========================  ==========================  ==================================================
second_pulse   20 ns / 50 ns               as before, from each case   one clamp a run, first pass once a mode (2.1)
release        20 ns / 20 ns               30 us / 12 us               latest event 7.8 us (pull-down at ss_cold)
glitch         100 ns / 1 us               6 and 200 us / as before    events set their own steps
pulse_powered  200 ns / 1 us               40 and 170 us / as before   events set their own steps
pulse_1a       20 ps / 500 ps              140 ns / as before          peak at 10 ns, edges set the steps
pulse_vf       5 ps / 100 ps               20 ns / as before           same peak for limits of 20 to 200 ps
ontime         20 ns / 100 ns              30 us / as before           firings set the steps
model_timer    20 ns / 100 ns              40 us / as before           Schmitt trips early above 200 ns
ramp_std       print step / ramp/20        as before                   a 0.01 us ramp carried 0.2 ns steps through 3 us
=============  ==========================  ==========================  ==================================================

The decks idd, ramp_fast, model_leak and model_ramp are unchanged. The
start-up gate peak of idd, the tightest row of all, reads 93.66, 93.62, 93.54,
93.47 and 93.42 mV at ss_cold for limits of 100 to 500 ns, so the 200 ns limit
stays. ramp_fast runs in about 1.3 s. model_ramp at 10 ps moved the model's
peak by 0.3 mV at ss_hot and 0.13 % of error at tt, but by -19.8 mV at
ss_cold, because the model takes the rail capacitance above 1.5 V from the
last ramp points it can read, so its 5 ps limit stays. model_leak gains
little, and its block currents at -40 C are not yet settled in its 25 to 30 us
window (the detector's moves by 6.6 % between limits of 200 and 50 ns), so a
change there waits for a longer hold.

The release run ends 4 us after its latest event, the restorer's gate
pull-down taking hold at 7.8 us at ss_cold. After that the keeper is reset,
the gate held, the lockout over and the supply settled, so no firing can
start. A 1 us limit there was tried and dropped. At ss_cold behind 1 ohm,
mismatch sample 1, one 32 ns step passed over the 35 ns reset pulse at the
timer trip, and the trip measure failed (doc/failures.rst, entry 26). The
20 ns limit resolves the pulse.

2.1 second_pulse
----------------

The first pass is the same for every case of a mode, because the second
pulse waits at 1 ms, so it runs once a mode with one clamp and gives the
timer trip, gate fall and lockout. Each of the six cases then runs alone,
with its second pulse placed from those times and its end 1.6 on-times plus
3 us after that pulse. The clamps of the old decks of three each had their
own supply, source resistor and TLP line, and shared only ground, so a clamp
alone gives the same figures at a corner (table in section 3).

Under mismatch a run draws its devices from the sample's seed in the order
of the instances. The old decks put three clamps, so three dies, in each
sample, and a case saw the die of its place in its deck. The single clamp of
every run of a sample now draws the same die, so each of the 10 samples at
ss_cold and ff_hot_rcmax is one die under all six cases. The sample figures
therefore move by more than the step change alone: at ss_cold, sample 2's
lockout-case peak moved by -14.3 mV (standard) and -17.7 mV (fast). A deck
with an unpowered clamp placed ahead, so that the real clamp drew the old
second die, gave that die's old figures within 0.2 mV and 0.11 %.

2.2 glitch
----------

The supply-step figures of glitch are the largest supply current from 20 ns
after each 1 ns step, skipping the charge of the rail, on a current that falls
about 8 % every 2 ns there. The measure took the first time point after 110.02
us, wherever the step happened to land. Flat PWL corners at 110.02 and 130.02
us now put a time point where the windows open (doc/failures.rst, entry 25).
With them, the step figures at ff_hot are equal to five digits for limits of
100 ns and 1 us (0.010422 and 0.010534 mA). Against the old figures they are 8
to 11 % higher at 18 of the 20 mismatch samples at ff_hot, and 0.2 to 1.2 %
higher at samples 3 and 13, whose steps fell close to the window's start. At
ff_hot_rcmax, where the step rows are tightest, the sign-off run of this
revision reads 0.0133258 mA (fast mode) and 0.0134445 mA (standard mode)
against 0.0132874 and 0.0134062 mA before, 0.29 % higher.

3 Figures before and after
==========================

The figures below are from ``signoff sim signoff/railclamp.toml BENCH
--corner CORNER --samples 0`` on the extracted blocks, in a clone of the
revision before the change and in the changed tree, at the corners where each
bench's rows are tightest. No figure moved by more than 1 % and no voltage
peak by more than 10 mV, except the glitch figures of section 2.2.

The next table gives second_pulse.

=========  ========================  ===========  ==========  =============
Corner     Figure                    Before       After       Change
=========  ========================  ===========  ==========  =============
sf_hot     sweep_vdd_peak_std_v      2.33258      2.3325      -0.08 mV
sf_hot     sweep_vdd_peak_fast_v     2.32856      2.32913     +0.57 mV
sf_hot     sweep_trip_std_us         2.53079      2.52968     -0.044 %
sf_hot     sweep_fall_std_us         0.44932      0.44932     0
ff_hot     sweep_vdd_peak_fast_v     2.44342      2.44342     0
ff_hot     sweep_vdd_peak_std_v      2.26865      2.26893     +0.28 mV
ff_hot     sweep_trip_fast_us        0.30908      0.30908     0
ss_cold    sweep_vdd_peak_std_v      2.21273      2.2128      +0.07 mV
ss_cold    sweep_vdd_peak_fast_v     2.21309      2.21318     +0.09 mV
ss_cold    sweep_trip_std_us         4.85849      4.85417     -0.089 %
ss_cold    sweep_fall_std_us         0.76741      0.76806     +0.085 %
=========  ========================  ===========  ==========  =============

Every case's peak stays within 1.3 mV, and every firing count is unchanged
(two firings a clamp, the most allowed). The next table gives the other
benches.

=============  ================  ======================  =============  =============  ==============
Bench          Corner            Figure                  Before         After          Change
=============  ================  ======================  =============  =============  ==============
release        ss_cold, 24 ohm   detb_lag_std_mv         84.84928       84.84928       0
release        ss_cold, 24 ohm   gate_fall_std_us        0.782712       0.782712       0
release        ss_cold, 24 ohm   gate_hold_std_v         0.00650573     0.00650573     0
glitch         ff_hot_rcmax      step_fast_ma            0.01328744     0.01328739     -0.0004 %
glitch         ss_cold           brown_fast_ma           0.07083311     0.07084670     +0.019 %
glitch         ff_hot            mode_down_ma            0.1007556      0.1007556      0
pulse_powered  sf_hot            vdd_peak_v              2.542085       2.542085       0
pulse_powered  sf_hot            vdd_peak_second_std_v   2.541715       2.541715       0
pulse_powered  ff_hot_rcmax      idd_after_ua            2.4192566      2.4192555      -0.00005 %
pulse_1a       ss_hot            vdd_peak_std_v          2.156287       2.156290       +0.003 mV
pulse_1a       ss_hot            gate_on_std (ns)        1.206926       1.206798       -0.011 %
pulse_vf       ss_hot            vdd_peak_std_v          3.557265       3.555250       -2.0 mV
ontime         ff_hot            ontime_fast_us          0.78456271     0.78440717     -0.020 %
ontime         ff_hot            ontime_std_us           1.95345399     1.95341795     -0.002 %
model          tt                peak_error_pct          2.494560       2.494560       0
model          ss_hot            model_vdd_peak_std_v    2.194530       2.194530       0
model          ss_cold           peak_error_pct          1.830659       1.828528       -0.116 %
model          ss_hot            model_leak_error_pct    3.378977       3.378977       0
model          ss_cold           model_ontime_std_us     5.521198       5.520215       -0.018 %
ramp_std       ff_hot_rcmax      ramp_std_min_us         3.89128        3.89128        0
ramp_std       ff_hot_rcmax      ramp_fast_min_us        0.157029       0.157029       0
=============  ================  ======================  =============  =============  ==============

The glitch row of this table compares the old deck with the new limit before
the flat corners of section 2.2 were added. The release figures are equal to
the last digit at all six source resistances of ss_cold, ff_hot_rcmax and tt,
and at three mismatch samples of ss_cold, because the steps up to 12 us are
unchanged. All refire counts stay 0, and ramp_std's bisection took the same
path at every step.

The time of one run before and after, at the same corners and with other runs
sharing the cores, is given in the next table.

=============  ================  ============  ===========
Bench          Corner            Before, s     After, s
=============  ================  ============  ===========
second_pulse   ss_cold           112.7         42.9
second_pulse   sf_hot            84.1          32.8
release        ss_cold, 24 ohm   6.9           5.2
glitch         ff_hot_rcmax      22.3          17.1
pulse_powered  sf_hot            26.3          23.6
pulse_1a       ss_hot            13.5          1.7
pulse_vf       ss_hot            7.5           1.3
ontime         ff_hot            5.6           4.1
model, decks   tt                40.9          17.7
ramp_std       ff_hot_rcmax      48.3          27.6
=============  ================  ============  ===========

release, glitch and pulse_powered gained least. Their remaining steps sit at
the power-up, the timer trips, the pulse edges and the releases, where the
truncation error sets them, and limits from 200 ns to 5 us gave the same run
time. Note that near each timer trip those two decks also take steps of up
to about 93 ns, longer than the reset pulse, as they did with their old
limits. A reset passed over leaves the clamp on, which fails the fall
measure or the release rows, so it cannot pass unseen.

4 Planted faults
================

A planted fault reruns its row at every corner of that row, one run at a
time, while the faults run beside each other. Each fault now fails a short
row. pulldown_undelayed used to rerun the whole release sweep,
six source resistances at every corner, against release_lag_std. It now
fails release_lag_powered_std, the same lag behind 24 ohm alone, the source
of the powered benches, where the lag is largest (473 mV with the fault at
tt against 81 mV without). The rows at 24 ohm share their runs with the
sweep, so they add no run to the sign-off. array_half_model stays on the
model bench, the only bench with model figures, which now takes less than
half of its former time. gate_tied_low stays on function_tt, one run of
pulse_powered at tt, because it is the test that a dead clamp is seen by the
powered bench.
