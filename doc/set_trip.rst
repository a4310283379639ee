=====================================
railclamp set trip point against VDD
=====================================

1 Method
========

The keeper latch must not be set by the lag of ``detb`` behind VDD on a
power-up ramp. ``make set-trip`` runs the bench ``set_trip`` of
``signoff/char.toml`` (``char/set_trip.py`` with the decks of
``char/set_trip.sp``) at ff_hot and ff_hot_rcmax. At each VDD from 0.10 to
1.32 V in steps of 20 mV it measures the smallest lag ``VDD - detb`` that
sets the latch. The test circuit holds the detector, restorer, driver and
mode_switch in fast mode with 15 pF on the gate, ``detb`` is forced by a
source, the reset pulse ``rst`` is held low, and each point is a
30 us transient from the reset state, bisected to 0.5 mV. The lag that the
clamp really sees is read from the ramp_fast stress (1 us ramp to 1.32 V
through 1 ohm) on the whole clamp. The budget is a ramp lag below 40 % of the
trip lag at every VDD.

signoff supplies the corner models, the temperature and the simulator options
of the sign-off configuration. The five leaf blocks are simulated from their
extracted layouts (``build/merged``, Magic's extraction with the fingers of
each transistor joined). The upper levels ``railclamp`` and ``clamp_array``,
with their wire-load estimates, are included from ``netlist/``. Each corner
leaves its own table in ``build/set_trip/spec/set_trip/CORNER/set_trip.csv``,
and the gather step joins the two in ``build/set_trip/set_trip.csv`` and draws
``doc/plots/set_trip.png``.

2 Results
=========

The next table gives the figures that the bench prints at each corner, over
the 62 points of the sweep. The last one is printed only where some point is
over budget.

=========================  ====  ============  ==============
Figure                     Unit  ff_hot        ff_hot_rcmax
=========================  ====  ============  ==============
``ratio_max_pct``          %     34.6          61.2
``ratio_max_vdd_v``        V     0.10          0.10
``trip_lag_min_mv``        mV    69.5          69.5
``ramp_lag_max_mv``        mV    25.0          50.0
``over_budget_points``           0             3
``over_budget_top_vdd_v``  V                   0.14
=========================  ====  ============  ==============

The next table gives the trip lag, the ramp lag and their ratio at selected
supplies, from the run of ``make set-trip`` of this revision. Figure
``doc/plots/set_trip.png`` shows the whole sweep.

=======  ===============  ===============  =========  ===============  ===============  =========
VDD      ff_hot trip      ff_hot ramp      ratio      rcmax trip       rcmax ramp       ratio
V        mV               mV               %          mV               mV               %
=======  ===============  ===============  =========  ===============  ===============  =========
0.10     69.5             24.0             34.6       69.5             42.6             61.2
0.20     153.1            24.5             16.0       152.7            48.4             31.7
0.30     202.4            24.8             12.3       198.3            49.6             25.0
0.40     243.4            24.6             10.1       237.9            49.7             20.9
0.60     295.0            24.6             8.3        291.2            49.6             17.0
0.80     328.1            24.6             7.5        325.0            49.5             15.2
1.00     351.1            24.5             7.0        348.1            49.5             14.2
1.20     366.8            24.5             6.7        364.5            49.5             13.6
1.32     374.1            24.5             6.6        371.9            49.5             13.3
=======  ===============  ===============  =========  ===============  ===============  =========

The budget holds at every point of ff_hot. At ff_hot_rcmax it is exceeded
from 0.10 to 0.14 V, where the slow RC doubles the ramp lag and the trip lag
falls towards 0.7 of VDD, because the latch has little gain at three thermal
voltages of supply. The whole clamp does not fire on the same ramp (see the
rows ramp_fast and on_peak of the datasheet), so the miss is a lack of margin
below 0.15 V, kept open in signoff/pending.

With the slow release the restorer's reset window became a reset pulse, and
the keeper now also drives the gate pull-down delay and its NOR. On the
extracted blocks this raised the trip lag at 0.10 V from 62.1 to 69.5 mV at
ff_hot and from 61.7 mV at ff_hot_rcmax, so the ratio there fell from 39.3 to
34.6 % and from 69.6 to 61.2 %, and the points over budget went from four to
three. From 0.20 V up no lag moved by more than 13 %. The test circuit now
ties the restorer's ``detb`` input to the forced ``detb``, and still holds
``rst`` low.

3 Attempts
==========

The next table records the attempts at the lowest supplies, each from a sweep
of the schematic netlists at ff_hot_rcmax.

=======  =====================================  ==========================================
Attempt  Change                                 Result at ff_hot_rcmax
=======  =====================================  ==========================================
1        keeper NMOS on ``on`` from 0.15/1 um   0.18 to 0.22 V cleared, 70 % at 0.10 V,
         to 0.3/0.5 um (kept)                   trip lag at 1.32 V from 275 to 370 mV
2        keeper NMOS on ``on`` to 1/0.3 um      0.16 V cleared, still 58 % at 0.10 V and
         (not kept)                             42 % at 0.14 V, trip lag at 1.32 V 564 mV
3        keeper NMOS on ``on`` to 3/0.3 um      latch cannot be set below 0.38 V even with
         (not kept)                             ``detb`` at VSS, 13 % at 0.38 V, trip lag
                                                at 1.32 V 807 mV
=======  =====================================  ==========================================

Attempt 2 raised the trip lag at 1.32 V by half, which slows the setting of
the latch on a powered discharge, and gained only 12 points of ratio at
0.10 V. In subthreshold the trip lag moves only by
one thermal slope for each factor of e between the keeper and the set PMOS, so
the lowest point needs about three times the keeper strength of attempt 2.
Attempt 3 gave that strength. It meets the budget wherever the latch can be
set at all, but below 0.38 V only the boost can turn the array on, and at
1.32 V ``detb`` must lag by 0.81 V, more than twice the built clamp's, before
a discharge on a powered rail sets the keeper. It was run with ``make
set-trip``'s bench at ff_hot_rcmax on the schematic netlists, in a copy of the
project with only the keeper NMOS changed, and was not kept. The built clamp
read 69.6 % at 0.10 V then and reads 61.2 % with the slow release, and the
budget stays open.
