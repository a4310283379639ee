====================
railclamp datasheet
====================

1 Description
=============

railclamp is the VDD-to-VSS ESD clamp of the 1.2 V core domain in IHP SG13G2.
A 30 ns RC detects the edge of a discharge and turns on 6400 um of
thick-oxide NMOS between the rails, at once through 12 pF of cap_cmim from
VDD to the array gate, drawn over the clamp units, and then through a keeper
latch and a tapered driver whose last pull-up is thick oxide. A timer
started only by the latch releases the clamp after a fixed on-time, which is
shorter in fast mode than in standard mode. At the release a short reset pulse flips the keeper and
clears the timer, and the gate then falls slowly, over several edge time
constants, so the supply recovers without setting the keeper again
(section 5). Nothing holds the keeper reset, so a discharge at any moment
sets it again and gets a whole on-time.

The signal path runs from the rail edge to the gate of the clamp array.

::

                  detb (edge)
            +-------------+------------------------------+
            |             |                              v
       +----+-----+       |   on, on_b  +-----------+  on  +--------+  gate  +-------------+
    VDD| detector |-------+------------>| restorer  |----->| driver |------->| clamp_array |
       | fast RC  |                     | keeper    |      | taper  |        | 16 x        |
       | slow RC  |                     | timer     |      | thick  |        | clamp_unit  |
       +----------+                     | lockout   |      +--------+        +-------------+
         dets | ^ sets                  +-----------+
              v |                         tmr | ^ tmrx
       +----------------------------------------------+
       |                 mode_switch                  |<-- MODE (weak pull to standard)
       +----------------------------------------------+

The blocks are listed in the next table.

===========  =============================================================================
Block        Content
===========  =============================================================================
detector     30 ns and 1 us edge RCs, set PMOS and set NMOS
restorer     keeper latch with capacitive preset, timer with hold, Schmitt trigger, reset
             pulse, lockout, hold of sets while the array conducts, delayed gate
             pull-down
driver       four-stage taper with a thick-oxide last pull-up, slow-fall resistor,
             gate hold resistor
clamp_unit   400 um of sg13_hv_nmos at L = 0.45 um, 1.75 pF of cap_cmim across the rail
             and 0.75 pF from VDD to the gate
clamp_array  16 clamp units on the VDD, VSS and gate buses
mode_switch  MODE pull-down, decode, two transmission gates and holds
===========  =============================================================================

2 Pins and modes
================

The pins of the clamp are given in the next table.

=====  =========  ==================================================================
Pin    Direction  Function
=====  =========  ==================================================================
VDD    supply     protected 1.2 V core rail
VSS    supply     core ground
MODE   input      mode select, with a weak pull-down that releases once MODE reads high
=====  =========  ==================================================================

The mode is set by the connection of MODE, as listed in the next table.

=====================  ========  ===============================================
MODE                   Mode      Use
=====================  ========  ===============================================
open or tied to VSS    standard  supplies that ramp up in 20 us or more
tied to VDD            fast      supplies that ramp up in 1 us or more
=====================  ========  ===============================================

Both modes hold these ramps with room to spare. The fastest ramps that each
mode survives at every corner are given in section 4.

In fast mode the pull-down on MODE is released, so it draws no current. The
slow detector path (``dets``, ``sets``) acts in standard mode only.

3 Electrical characteristics
============================

The next table gives every row of the sign-off configuration
``signoff/railclamp.toml`` with its limit, the worst figure over the corners
that it names and the corner where that falls. The figures are from the
whole sign-off run ``signoff run signoff/railclamp.toml`` of this revision,
the last step of ``make test``, and are rounded to three significant digits.
Source ``extracted`` means that all five blocks were simulated from their
extracted layouts, on the array bus drawn in the macro (section 8), while the
wiring between the blocks is estimated (``netlist/railclamp.spice``).
Source ``model`` means that the figure comes from the Python model of
section 6. Stretch rows are printed and gate nothing. Each 1 A pulse comes
from a 50 ohm TLP line stepped 52.5 V above its rest level (0 V unpowered,
VDD on a powered clamp), with a linear rise.

.. include:: generated/rows.rst

The stretch rows peak_vf_std and peak_vf_fast hold on the unpowered clamp. A
clamp powered behind 24 ohm misses their 3.3 V.

The corners are the five locked ones (tt, ss_hot, ss_cold, ff_hot and
ff_hot_rcmax) and sf_hot (slow NMOS, fast PMOS, 1.32 V, 125 C), which the
crossings run found worst for the start-up of the gate
(``doc/crossings.rst``). The row function_hv pulses a clamp settled at 1.32 V
behind 24 ohm whatever the corner's supply (bench ``pulse_hv``), because the
rail starts from the top of the supply range and slow transistors turn the
array on latest. Its own configuration, ``signoff/function_hv.toml``, holds it
at fs_hot, fs_cold and sf_cold as well, where the same run gave 2.52 V, 2.55 V
and 2.56 V. The gate of a powered clamp rests at VSS behind the restorer's 2
um pull-down, which is weak against the coupling, so a discharge lifts the
gate before the keeper has set (``doc/stretch.rst``, section 6). Rows with
rsrc sweep the source resistance of the release bench, and rows under mismatch
hold at every one of their samples (20 for ramp_fast, release and glitch_step,
10 for the second-pulse sweep).

3.1 Standby current by block
----------------------------

The next table gives the settled supply current of each block beside its
share of the 1 uA stretch budget, from ``make leakage`` (bench ``leakage`` of
``signoff/char.toml``) on the extracted blocks of this revision, with the
stress of bench ``idd``. The blocks add up to the supply current.

=============  ===========  ==========================  ======================  ================  ============
Block          Budget (nA)  ff_hot_rcmax standard (nA)  ff_hot_rcmax fast (nA)  tt standard (nA)  tt fast (nA)
=============  ===========  ==========================  ======================  ================  ============
array          390          349                         349                     0.178             0.177
driver         200          200                         200                     2.11              2.11
restorer       170          205                         205                     1.68              1.68
detector       80           78.4                        78.4                    0.230             0.230
mode_switch    10           28.5                        20.9                    0.702             0.150
reserve        150
sum of blocks  850          861                         853                     4.90              4.35
supply         1000         861                         853                     4.90              4.35
=============  ===========  ==========================  ======================  ================  ============

The array and the detector are within their shares, and the driver sits at
its share after the taper was sized again. The restorer draws 35 nA over its
170 nA share and mode_switch 18.5 nA over its 10 nA (28.5 nA in standard
mode). Neither was resized for leakage, and the per-device split inside them
was not measured. The 150 nA reserve covers both, and the whole clamp stays
at 861 nA, under the 900 nA target.

4 Power-up ramps
================

The clamp must not fire while its supply ramps up. The ``ramp_std`` bench
bisects the ramp time of a linear power-up to 1.32 V through 1 ohm, in ten
steps on a logarithmic scale, down to the fastest ramp on which the peak
array current stays under 1 mA. The array current is the channel current of
the units, read from the unit's DC drain characteristic at the VDD and gate
of the run, so the charging current of the rail capacitance is not counted.
The next table gives that fastest ramp of each mode at every corner, from
the whole sign-off run of this revision on the extracted blocks.

.. include:: generated/ramps.rst

The row ``ramp_std`` holds the standard-mode ramp to 20 us and the row
``ramp_fast_min`` holds the fast-mode ramp to 1 us. The fast-mode 1 us ramp
itself is the stress of the row ``ramp_fast``. Standard mode is slower to
survive a ramp because its slow edge path (about 1 us) sets the keeper on a
ramp of a few microseconds, which fast mode disables.

5 On-time and release
=====================

A step to 1.32 V in 10 ns through 1 ohm fires the clamp once. The on-time is
measured from the step until the gate falls below half of VDD. At the end of
the on-time the Schmitt trigger on the timer (``trip_b``) gives a reset pulse
(``rst``) of 17 to 30 ns, which flips the keeper and clears the timer. Nothing
holds the keeper reset after the pulse. The gate then falls through the
27 kohm resistor in the source of the driver's last NMOS, against the 12 pF
coupling that the recovering supply drives into it, from VDD to 0.3 V in 0.52
to 1.41 us at the corners and source resistances of bench ``release``.
``detb`` follows the recovering supply with a lag of at most 38.9 mV (behind
24 ohm, ss_cold), far below the 0.37 V at which it sets the keeper, and a 2 um
NMOS on the gate holds the slow path's ``sets`` at VSS for as long as the
array conducts. The restorer's 2 um gate pull-down lets go as soon as the
keeper sets and takes hold only after the fall, through a 810 kohm and 4 pF
delay that the keeper's reset starts. Its drive reaches 0.6 V 1.4 to 5.0 us
after the trip, when the gate is at most 55 mV and ``detb`` lags by under 1 mV,
so the supply has recovered before it takes hold (rows ``gate_hold``; the
lag at that moment is printed as ``lag_hold_std_v`` and ``lag_hold_fast_v``,
and at the end of the fall as ``lag_fall_std_v``, at most 1.8 mV). Under the
20 mismatch samples the lag is at most 40.5 mV and the gate at the onset at
most 68 mV. All are read from bench ``release`` of the whole sign-off run.
The recovery of the supply at release is therefore no step that the gate must
ride out below a fixed level. Until the pull-down takes hold the gate is held
only through the fall resistor, and the coupling lifts it against the fall,
so the recovery is bounded by the slow fall and judged by the release_lag
rows. The
slow-path lockout then holds the standard-mode detector off until its node has
returned near VSS.

A discharge that arrives while the keeper is set holds the timer at VSS for
as long as ``detb`` lags VDD by a PMOS threshold, so the on-time counts from
the last discharge. One that arrives during the fall sets the keeper again,
the driver lifts the gate at once, and the clamp gets a whole on-time.

The on-time ends when the gate passes half of VDD, part way down the slow
fall, while the model's on-time is the timer alone, so the transistors read
0.26 to 0.84 us longer. The next table gives the on-time of each mode beside
the model's (section 6), and the gate fall and lockout of bench ``release``
behind 1 ohm, at every corner. The on-times are the ``ontime_std`` and
``ontime_fast`` rows of the whole sign-off run of this revision, and the fall
and lockout are read from the release run behind 1 ohm of the same run, all on
the extracted blocks.

.. include:: generated/ontime.rst

Bench ``second_pulse`` fires the powered clamp behind 24 ohm with a 1 A pulse
(10 ns rise, 100 ns flat) and finds its timer trip, gate fall and lockout in a
first pass. Each clamp then gets a second pulse of the same shape 0.11 us
before the trip, at the trip, at 0.1, 0.5 and 0.9 of the gate fall, or
halfway through the lockout. The next table gives the highest VDD of any
second pulse, the most firings of any clamp (counted from the first pulse),
and the trip and fall of the first pass at each corner, from the same run.

.. include:: generated/second_pulse.rst

Figure ``doc/plots/ds_ontime.png`` compares the on-times with their limits,
and figure ``doc/plots/ds_release.png`` shows the release of both modes at tt
behind 24 ohm, with the slow fall shaded.

.. image:: plots/ds_ontime.png

.. image:: plots/ds_release.png

6 Model
=======

``model/railclamp_model.py`` is a behavioural model of the whole clamp, fitted
at each corner by the ``model`` bench from simulations of the extracted
blocks. The model has four parts:

- Leakage is the sum over the blocks of a subthreshold term and a gate
  tunnelling floor, which rises 2.6 times from -40 to 125 C. The clamp unit
  has thick oxide alone and fits with no floor. Both terms are
  fitted through each block's currents at -40, 27 and 125 C, and the row
  ``model_leak`` holds the largest error against the whole clamp to 25 %.
- Clamp voltage against current comes from a grid of one unit's drain current
  over drain and gate voltage, times the unit count, behind the array bus.
- The on-time is the timer RC charging to the upper trip of the Schmitt
  trigger.
- Peak VDD under a pulse is integrated from the rail capacitance and the gate
  delay that the bench reads from a power-up ramp, and the array current of
  the unit grid.

The next table gives the model against the transistors at every corner, from
the ``model`` bench of the whole sign-off run of this revision. Peak error is
the larger error of the two modes, which the row ``model_peak_1a`` holds to
10 %.

.. include:: generated/model.rst

Figures ``doc/plots/ds_leakage.png``, ``doc/plots/ds_clamp_iv.png`` and
``doc/plots/ds_pulse_1a.png`` show the model's curves with the transistors'
points.

.. image:: plots/ds_leakage.png

.. image:: plots/ds_clamp_iv.png

.. image:: plots/ds_pulse_1a.png

7 Layout
========

All five leaf blocks are drawn by one Magic script each (``layout/BLOCK.tcl``)
from the kit's device generators. Each has its own sign-off configuration
(``signoff/BLOCK.toml``), which gave zero DRC errors and an LVS match in the
``make test`` of this revision, and the project's rule script
(``layout/rules.py``) finds no LU.b or wide-metal spacing violation in them.
The sizes of the drawn blocks are given in the next table.

===========  =============  ======
Block        Size, um       Count
===========  =============  ======
clamp_unit   124.0 x 24.0   16
detector     85.1 x 77.2    1
driver       81.0 x 52.6    1
restorer     156.0 x 119.6  1
mode_switch  31.9 x 22.8    1
===========  =============  ======

The units abut along their long side, so that the TopMetal1 (VDD) and
TopMetal2 (VSS) straps of the column form the array bus. The three rail
capacitor plates lie over the transistors, and the coupling plate to the gate
sits beyond the end of the transistor row, which widens the unit from 95 to
124 um.

7.1 Macro
---------

The whole clamp is drawn as one macro, cell ``railclamp``
(``layout/railclamp.tcl``), 307.5 x 384.0 um. The 16 units are abutted in a
column, and the driver, restorer, mode_switch and detector are stacked west of
it, beside the units' gate ends. The gate bus is the units' Metal2 straps,
fed from the driver at both ends of the column through a Metal4 wire. The
rails are the units' TopMetal1 (VDD) and TopMetal2 (VSS) straps, 112 um wide,
which carry 1 A at 8.9 mA/um against the kit's 15 and 16 mA/um DC limits for
those layers. The strap sizes are kept in ``layout/bus.txt``. The pins of the
LEF abstract are given in the next table, with their rectangles in um as
the LEF writes them (its ORIGIN is -0.5, 0).

=====  =========  ===================================  =========
Pin    Layer      Rectangle (x1, y1, x2, y2)           Use
=====  =========  ===================================  =========
VDD    TopMetal1  218.10, 381.02, 244.90, 382.79       power
VSS    TopMetal2  184.00, 380.00, 308.00, 384.00       ground
MODE   Metal3     0.50, 197.35, 28.36, 197.65          input
=====  =========  ===================================  =========

``make lef`` writes the abstract (``build/lef/railclamp.lef``) from the GDS
with Magic's LEF writer, with every other shape under an obstruction. The
macro's configuration, ``signoff/railclamp_macro.toml``, matches the layout
against ``netlist/railclamp_devices.spice`` (the blocks and an array without
bus resistors), checks the LEF against the layout, and holds the settled
supply current of the extracted macro to 5000 nA at tt, ss_cold and ff_hot
(6.13, 0.486 and 870 nA in the ``make test`` of this revision). The rows of
section 3 simulate the leaf blocks on the array bus that
``scripts/gen_clamp_array.py`` computes from the same table (section 8).

.. image:: plots/layout_railclamp.png


For a digital top level, ``netlist/railclamp.v`` is a Verilog blackbox of
the clamp with its three pins (VDD and VSS as inout, MODE as input), which
``make test`` elaborates with Icarus in a top level holding one clamp in each
mode. MODE is tied, never driven by logic.

.. image:: plots/layout_clamp_unit.png

.. image:: plots/layout_detector.png

.. image:: plots/layout_driver.png

.. image:: plots/layout_restorer.png

.. image:: plots/layout_mode_switch.png

8 Integration notes
===================

The array bus that the rows of section 3 simulate is computed by
``scripts/gen_clamp_array.py`` from the straps that the macro draws
(``layout/bus.txt``), as the kit's largest sheet resistance at 125 C times
the squares drawn. The VDD and VSS pins sit on the top unit, and the gate
bus is fed through a stub at the bottom unit and through the Metal4 feed and
a stub at the top unit. The next table gives the resistors.

============================  =========  =======  ========  ==========
Part                          Layer      Squares  Ohm/sq    Resistance
============================  =========  =======  ========  ==========
VDD strap, per unit pitch     TopMetal1  0.214    0.0288    6.17 mohm
VSS strap, per unit pitch     TopMetal2  0.214    0.0200    4.29 mohm
gate straps, per unit pitch   Metal2     24 / 2   0.139     1.67 ohm
gate stub, each end           Metal2     9.5      0.139     1.32 ohm
gate feed                     Metal4     180      0.139     25.0 ohm
============================  =========  =======  ========  ==========

From the pins to the bottom unit VDD sees 92 mohm and VSS 64 mohm. With this
bus peak_1a reads 2.06 V at ss_hot in the whole sign-off run of this
revision, against 2.17 V with the earlier estimate of 0.1 ohm per rail behind
every unit. The wiring between the blocks stays estimated in
``netlist/railclamp.spice``.

The clamp should be placed next to the VDD and VSS pads that it protects.
During a discharge the rail resistance between the pad and the clamp is in
series with the clamp, and every 0.1 ohm of it adds 0.1 V at 1 A to what the
pad sees. The rows of section 3 hold at the clamp's own pins. With the worst
peak of 2.06 V (ss_hot), the VDD and VSS rails between the pads and the clamp
may together add at most 0.74 ohm for the pads to stay within 2.8 V.
TopMetal2 has at most 14.5 mohm/sq at room temperature in the kit's process
specification, so a rail of that layer must be at least a twenty-fifth of its
length wide.

MODE is meant to be tied, not driven. It is tied to VDD where the supply can
ramp up in less than 20 us, and left open or tied to VSS otherwise. A change
of MODE on a powered clamp is covered by the glitch rows (standard to fast,
fast to standard, and fast to standard 0.1 us after a release), and does not
fire the clamp.
