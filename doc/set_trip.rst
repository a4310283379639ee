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
source, the reset-window latch output ``rst`` is held low, and each point is a 30 us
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
0.10     64.5             24.3             37.7       64.5             42.6             66.1
0.20     137.5            24.9             18.1       137.1            48.9             35.7
0.30     201.3            25.4             12.6       198.0            50.5             25.5
0.40     244.5            25.2             10.3       239.5            50.6             21.1
0.60     296.2            25.3             8.5        292.4            50.7             17.3
0.80     329.3            25.3             7.7        326.2            50.7             15.6
1.00     352.0            25.3             7.2        349.1            50.8             14.5
1.20     368.0            25.4             6.9        365.3            50.8             13.9
1.32     375.1            25.4             6.8        372.9            50.9             13.7
=======  ===============  ===============  =========  ===============  ===============  =========

The budget holds at every point of ff_hot. At ff_hot_rcmax it is exceeded from
0.10 to 0.16 V, where the slow RC doubles the ramp lag and the trip lag falls
towards 0.6 of VDD, because the latch has little gain at three thermal
voltages of supply. The whole clamp does not fire on the same ramp (on_peak at
most 23 mV, ramp_fast 0.088 mA including its 20 mismatch samples, on the
extracted blocks), so the miss is a lack of margin below 0.17 V, kept open in
signoff/pending.

3 Attempts
==========

The next table records the attempts at the lowest supplies, each from a sweep
at ff_hot_rcmax.

=======  =====================================  ==========================================
Attempt  Change                                 Result at ff_hot_rcmax
=======  =====================================  ==========================================
1        keeper NMOS on ``on`` from 0.15/1 um   0.18 to 0.22 V cleared, 70 % at 0.10 V,
         to 0.3/0.5 um (kept)                   trip lag at 1.32 V from 275 to 370 mV
2        keeper NMOS on ``on`` to 1/0.3 um      0.16 V cleared, still 58 % at 0.10 V and
         (not kept)                             42 % at 0.14 V, trip lag at 1.32 V 564 mV
=======  =====================================  ==========================================

Attempt 2 raised the trip lag at 1.32 V by half, which slows the setting of
the latch on a powered discharge, and gained only 12 points of ratio at
0.10 V. In subthreshold the trip lag moves only by
one thermal slope for each factor of e between the keeper and the set PMOS, so
the lowest point needs about three times the keeper strength of attempt 2.
