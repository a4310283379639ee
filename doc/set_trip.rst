=====================================
railclamp set trip point against VDD
=====================================

1 Method
========

The keeper latch must not be set by the lag of ``detb`` behind VDD on a
power-up ramp. ``make set-trip`` (``char/set_trip.py``) measures, at each VDD
from 0.10 to 1.32 V in steps of 20 mV, the smallest lag ``VDD - detb`` that
sets the latch. The test circuit holds the detector, restorer, driver and
mode_switch in fast mode with 15 pF on the gate, ``detb`` is forced by a
source, the timer reset latch is held released, and each point is a 30 us
transient from the reset state, bisected to 0.5 mV. The lag that the clamp
really sees is read from the ramp_fast stress (1 us ramp to 1.32 V through
1 ohm) on the whole clamp. The budget is a ramp lag below 40 % of the trip lag
at every VDD.

2 Results
=========

The next table gives the trip lag, the ramp lag and their ratio at ff_hot and
ff_hot_rcmax, from the transistors (schematic netlists), in the run of
``make set-trip`` of this revision. Figure ``doc/plots/set_trip.png`` shows the
whole sweep.

=======  ===============  ===============  =========  ===============  ===============  =========
VDD      ff_hot trip      ff_hot ramp      ratio      rcmax trip       rcmax ramp       ratio
V        mV               mV               %          mV               mV               %
=======  ===============  ===============  =========  ===============  ===============  =========
0.10     60.9             24.3             39.9       61.3             42.6             69.5
0.20     134.0            24.9             18.6       132.4            48.9             36.9
0.30     185.7            25.4             13.7       185.7            50.5             27.2
0.40     228.9            25.2             11.0       229.3            50.6             22.1
0.60     285.9            25.2             8.8        285.9            50.6             17.7
0.80     321.5            25.3             7.9        321.5            50.7             15.8
1.00     345.2            25.3             7.3        345.2            50.8             14.7
1.20     361.8            25.4             7.0        361.8            50.8             14.0
1.32     369.6            25.4             6.9        369.6            50.9             13.8
=======  ===============  ===============  =========  ===============  ===============  =========

The budget holds at every point of ff_hot. At ff_hot_rcmax it is exceeded from
0.10 to 0.16 V, where the slow RC doubles the ramp lag and the trip lag falls
towards 0.6 of VDD, because the latch has little gain at three thermal
voltages of supply. Raising the keeper NMOS from 0.15/1 um to 0.3/0.5 um
cleared the points from 0.18 to 0.22 V and left the lowest ones. The whole
clamp does not fire on the same ramp (on_peak at most 15 mV, ramp_fast
0.074 mA including its 20 mismatch samples), so the miss is a lack of margin
below 0.17 V, kept open in signoff/pending.
