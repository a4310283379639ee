====================
railclamp datasheet
====================

1 Description
=============

railclamp is the VDD-to-VSS ESD clamp of the 1.2 V core domain in IHP SG13G2.
A 30 ns RC detects the edge of a discharge and turns on 6400 um of
thick-oxide NMOS between the rails, at once through a boost PMOS and then
through a keeper latch and a tapered driver. A timer started only by the latch
releases the clamp after a fixed on-time, which is shorter in fast mode than
in standard mode. The release is a fixed sequence of a Schmitt trigger on the
timer, a reset window and a slow-path lockout (section 5). A discharge that
arrives after the window sets the keeper again and gets a whole on-time.

The signal path runs from the rail edge to the gate of the clamp array.

::

                  detb (edge, boost)
            +-------------+------------------------------+
            |             |                              v
       +----+-----+       |   on, on_b  +-----------+  on  +--------+  gate  +-------------+
    VDD| detector |-------+------------>| restorer  |----->| driver |------->| clamp_array |
       | fast RC  |                     | keeper    |      | taper  |        | 16 x        |
       | slow RC  |                     | timer     |      | boost  |        | clamp_unit  |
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
restorer     keeper latch with capacitive preset, timer, Schmitt trigger, reset window,
             lockout, gate pull-down
driver       four-stage taper, foot NMOS, boost PMOS
clamp_unit   400 um of sg13_hv_nmos at L = 0.45 um and 2.5 pF of cap_cmim across the rail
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
extracted layouts, while the array bus and the wiring between the blocks are
estimated (``netlist/clamp_array.spice``, ``netlist/railclamp.spice``).
Source ``model`` means that the figure comes from the Python model of
section 6. Stretch rows are printed and gate nothing.

.. include:: generated/rows.rst

The corners are the five locked ones (tt, ss_hot, ss_cold, ff_hot and
ff_hot_rcmax) and sf_hot (slow NMOS, fast PMOS, 1.32 V, 125 C), which the
crossings run found worst for the start-up of the gate
(``doc/crossings.rst``). Rows with rsrc sweep the source resistance of the
release bench, and rows under mismatch hold at every one of their 20 samples.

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
the on-time the Schmitt trigger on the timer (``trip_b``) starts the reset
window (``rst``), which lasts about ten edge time constants. During the
window the keeper is held reset and the timer is cleared, and only the boost
PMOS can turn the array on. The slow-path lockout then holds the
standard-mode detector off until its node has returned near VSS.

The next table gives the on-time of each mode beside the model's (section 6),
and the reset window and lockout of bench ``release`` behind 1 ohm, at every
corner. The on-times are the ``ontime_std`` and ``ontime_fast`` rows of the
whole sign-off run of this revision, and the window and lockout are read
from the release run behind 1 ohm of the same run, all on the extracted
blocks.

.. include:: generated/ontime.rst

Figure ``doc/plots/ds_ontime.png`` compares the on-times with their limits,
and figure ``doc/plots/ds_release.png`` shows the release sequence of both
modes at tt behind 1 ohm.

.. image:: plots/ds_ontime.png

.. image:: plots/ds_release.png

6 Model
=======

``model/railclamp_model.py`` is a behavioural model of the whole clamp, fitted
at each corner by the ``model`` bench from simulations of the extracted
blocks. The model has four parts:

- Leakage is the sum of one subthreshold term a block, fitted at 27 and 125 C.
  Below room temperature the blocks leak more than that law, so the model
  reads low at -40 C.
- Clamp voltage against current comes from a grid of one unit's drain current
  over drain and gate voltage, times the unit count, behind the estimated bus.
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
clamp_unit   95.0 x 24.0    16
detector     85.1 x 77.2    1
driver       69.0 x 47.6    1
restorer     156.0 x 91.4   1
mode_switch  31.9 x 22.8    1
===========  =============  ======

The units abut along their long side, so that the TopMetal1 (VDD) and
TopMetal2 (VSS) straps of the column form the array bus, and the rail
capacitor lies over the transistors. The array is about 95 x 384 um. The
array and the top level are not drawn yet, so their bus and wiring loads stay
the estimates of ``scripts/gen_clamp_array.py`` and
``netlist/railclamp.spice``.

.. image:: plots/layout_clamp_unit.png

.. image:: plots/layout_detector.png

.. image:: plots/layout_driver.png

.. image:: plots/layout_restorer.png

.. image:: plots/layout_mode_switch.png

8 Integration notes
===================

The clamp should be placed next to the VDD and VSS pads that it protects.
During a discharge the rail resistance between the pad and the clamp is in
series with the clamp, and every 0.1 ohm of it adds 0.1 V at 1 A to what the
pad sees. The rows of section 3 hold at the clamp's own pins and include the
0.1 ohm of each array bus. With the worst peak of 2.16 V (ss_hot), the VDD and
VSS rails between the pads and the clamp may together add at most 0.64 ohm
for the pads to stay within 2.8 V. TopMetal2 has at most 14.5 mohm/sq in the
kit's process specification, so a rail of that layer must be at least a
twentieth of its length wide.

MODE is meant to be tied, not driven. It is tied to VDD where the supply can
ramp up in less than 20 us, and left open or tied to VSS otherwise. A change
of MODE on a powered clamp is covered by the glitch rows (standard to fast,
fast to standard, and fast to standard 0.1 us after a release), and does not
fire the clamp.
