==========================
railclamp design failures
==========================

Each entry gives the case that failed, its cause and the fix. Figures are from
the schematic in ngspice, unless an entry names the extracted layout.

1 Boost beaten by the driver on the unpowered pulse
===================================================

pulse_1a at tt peaked at 3.18 V (standard mode) and 3.43 V (fast mode). The
driver input starts low on an unpowered clamp, so the third stage rose with VDD
and held the last NMOS fully on against the boost PMOS. The gate reached
0.6 V only at 1.8 ns. A foot NMOS gated by ``detb`` now sits under the last
NMOS. It opens while ``detb`` lags, so the boost alone drives the gate during
the edge, and it is closed at idle and on slow ramps. The peak fell to 1.86 V.

2 Late latch on the powered pulse
=================================

pulse_powered at tt peaked at 3.32 V. On a powered clamp ``detb`` rests at
VDD, so the boost opens only once VDD is well above it, and the latch and
driver carry the turn-on. The 0.2 pF preset on ``on`` and a 1 um set PMOS
left the latch flipping at 1.3 ns, and a 60 um thick PMOS pulled the gate up
in 0.3 ns more. The preset capacitors were cut to 50 fF, the set PMOS grew to
6 um, the keeper NMOS shrank to 0.15/1 um, the taper was resized for the
turn-on edge and the last pull-up became 150 um of thin PMOS at L = 0.3 um.
The peak fell to 2.27 V (2.31 V after the keeper change of entry 7).

3 Refire after release at ff_hot
================================

pulse_powered at ff_hot in standard mode fired a second time 0.2 us after the
release. Behind 24 ohm the on-state supply is 0.72 V, so the timer tripped at
0.36 V, close to the fixed lockout level of about 0.25 V, and the lockout ended
at once. The slow edge path then saw the 0.6 V release step. The trip inverter
was skewed to about 0.65 of VDD, the lockout detector got a stacked weak PMOS
that lowers its level to 0.13 V at ff_hot, and the timer resistor went from
340 to 233 kohm to keep the on-time. ontime and pulse_powered show no refire at
any corner.

4 Timestep too small at latch flips
===================================

ontime and pulse_powered stopped with "timestep too small" at the release of
the latch or at the pulse edge, at one or two corners out of five, and which
ones changed with every option and every circuit change. The rail capacitor
units carry the kit's 55 mohm series resistor, which makes VDD very stiff. The
second-order gear method was the common factor. The sign-off options became
``method=gear maxord=1 reltol=1e-4 vntol=1e-5 chgtol=1e-15`` (entry 10 later
returned to second-order gear), which ran every
bench at every corner without a stop and moved no figure by more than 0.4 %.
The other sets tried (``trtol``, ``chgtol``, ``vntol`` and ``abstol`` alone or
together, ``method=trap``) each failed somewhere. ``rshunt=1e12`` also ran
clean, but adds a picoampere per node to the standby current.

5 Single wide fingers outside the model range
=============================================

The first driver had the boost PMOS and the last stage as single fingers of
100 and 150 um. The models are valid up to 10 um per finger and leak far less
in one wide finger than in the drawn 5 um fingers (0.12 against 12.4 nA/um for
the thin PMOS at ff_hot). Split into fingers, the ff_hot current rose from 0.80
to 2.26 uA, still within 5 uA, and the start-up gate peak rose to 126 mV at
ss_hot against the 100 mV row. Below about 0.2 V of supply the driver chain is
unresolved and the stronger last pull-up won. The gate pull-down of the
restorer grew from 1 to 20 um, and an 8 um PMOS gated by ``on`` now holds the
third stage high whenever the latch is reset. The peak fell to 86 mV at
ss_cold.

6 Power-up counted as a firing
==============================

pulse_powered counted a refire at ss_hot, ff_hot and ff_hot_rcmax. Below
0.17 V of supply the gate sat at 0.09 V, above half of VDD, although the array
conducts nothing there. A firing now also needs the gate above 0.3 V (the
``--floor`` of ``bench/firing.py``), where the whole array draws 0.11 mA at
ff_hot. The start-up rows still hold the gate to 100 mV over the whole ramp.

7 Set trip budget at the lowest supplies
========================================

The set-trip sweep showed the lag of ``detb`` on the 1 us ramp above 40 % of
the trip lag at ff_hot_rcmax from 0.10 to 0.22 V (70 % at 0.10 V). The slow RC
corner doubles the lag, and below 0.3 V the latch trips near 0.6 of VDD. The
keeper NMOS on ``on`` went from 0.15/1 um to 0.3/0.5 um, which cleared 0.18 to
0.22 V and raised the trip lag at 1.32 V from 275 to 370 mV. The points from
0.10 to 0.16 V stay over budget and open, although the whole clamp does not
fire on the ramp at any corner.

8 Reset window stalled at ff_hot
================================

The first reset window of the redesigned restorer never closed at ff_hot. The
window capacitor was cleared by an NMOS on ``rst_b``, which is an output of
the window latch itself, so the clear began before the latch had flipped and
the loop settled with ``win`` at 0.62 V, ``done_b`` at 0.65 V and ``rst`` high
for good. The clear NMOS is now driven by ``rst_n``, an inverter on ``rst``,
which rises only once the latch has let go. The window closes at every corner
(0.19 us at ff_hot, 0.59 us at ss_cold).

9 Unpowered pulse held off at the fast corners
==============================================

pulse_1a peaked at 10.65 V (ff_hot, standard mode) and 7.48 V (ff_hot_rcmax)
with the redesigned restorer. On an unpowered clamp the Schmitt trigger's
output started low, because its feedback PMOS held the internal node near
VSS until the weak input PMOS could win, and the window latch powered up set.
The keeper was then held reset and the gate pull-down fought the boost PMOS.
Three 20 fF presets now pull ``trip_b`` and ``rst_b`` up with VDD and hold
``rst`` at VSS, as the keeper's own presets do. The peak fell to 1.92 V.

10 Time step too small at the pulse edge of a powered clamp
===========================================================

pulse_powered stopped with "timestep too small" at the first instant of the
TLP edge, always on a clamp in standard mode, at tt, ss_cold and ff_hot_rcmax
with first-order gear and at ss_cold and ff_hot with second-order gear. No
simulator option cured it (``itl4``, ``abstol``, ``gmin``, ``trtol``,
``rshunt`` and ``method=trap`` were tried). Each TLP edge in pulse_powered
now starts with 10 mV in 0.1 ns before the 10 ns ramp, which ran at every
corner. With that, the sign-off options went back to second-order gear
(``method=gear reltol=1e-4 vntol=1e-5 chgtol=1e-15``), which ran every bench
at every corner and is about three times faster than first order on the
release bench.

11 Release bench over its time budget
=====================================

The first release bench held six clamps, one for each source resistance, in
one deck, and took 224 s at tt. Every clamp's release forces small steps on
the whole matrix, so the time grew faster than the clamp count. The bench now
holds one clamp in each mode behind one resistance, and the rows sweep the
resistance as a parameter, which takes 10 to 20 s a run.

12 Glitch currents read from device names
=========================================

The glitch bench summed the drain currents of the sixteen array transistors by
their instance names, which the extracted clamp unit does not keep. It now
takes the supply current and skips the 20 ns of rail charge after each 1 ns
supply edge. A false firing would last a whole on-time and draw some 0.2 A, so
it cannot hide in that gap.

13 Clamp unit row with the gate at the corner supply
====================================================

The first block row of the drawn clamp unit held VDD at 62.5 mA to 2.2 V with
the gate driven to the corner supply, and read 5.5 to 6.1 V on the schematic
and 6.0 to 7.2 V extracted. The unit only
carries 10 to 31 mA at 1.08 to 1.32 V of gate drive. Under a discharge the
driver runs from the stressed rail, so the bench now ties the gate to the
unit's own VDD through 100 ohm, and the unit holds 1.73 to 1.77 V on both
the schematic and the extracted layout.

14 Extracted array too slow to simulate
=======================================

With the drawn blocks in the rows, pulse_powered ran for more than 260 s at
each corner and release for about 100 s, against 36 s and 15 s on the
schematic. Magic writes each of the 40 fingers of a clamp unit as its own
transistor, so the array became 640 devices. ``scripts/merge_fingers.py`` now
joins the fingers of each device in the extracted netlist (summed width, ng,
junction areas on their own side), and the rows simulate that netlist. At
ff_hot the merged and the unmerged extraction agree to 0.2 nA of 2.38 uA on
idd, 0.8 mV on pulse_1a and 0.1 % on the on-times.

15 Timer capacitor gate too weak at ss_cold
===========================================

The block row of the drawn mode_switch read 144 mV between ``tmr`` and
``tmrx`` at ss_cold, on the schematic and the layout alike, against its 50 mV.
The 0.5 um transmission gate is near threshold at mid-rail at 1.08 V and
-40 C, some 140 kohm. Both of its devices are now 3 um in two fingers, and the
row reads 43 mV.

16 Gate at power-up at the sf_hot crossing
==========================================

The crossings run read a gate peak of 112 mV during power-up at sf_hot (slow
NMOS, fast PMOS, 125 C), against the 100 mV of the start-up rows. Below about
0.3 V of supply the leakage of the last driver PMOS and the boost PMOS is held
only by the NMOS pull-downs. The restorer's gate pull-down went from 20 to
40 um, which gives 96 mV, and sf_hot is now a corner of the sign-off
configuration.

17 Leakage model fitted through -40 C
=====================================

The first fit of the leakage model took each block's subthreshold term
through its currents at -40, 27 and 125 C by least squares. At tt it gave
27.1 nA against the 12.1 nA of the whole clamp at 27 C. Below room
temperature the blocks' currents level off well above the subthreshold law
(the driver draws 2.1 nA at -40 C, where the law gives under 1 nA), and the
fit bent to reach that floor. Each term is now fitted through 27 and 125 C,
where the leakage rows are, and the -40 C points stay on the datasheet plot
as the model's known shortfall. At tt the model reads 12.0 nA.
Each block has since been given a second term, a gate tunnelling floor that
rises 2.6 times from -40 to 125 C, and both terms are fitted through all three
temperatures, so the model now follows the -40 C points as well.

18 Second pulse inside the reset window not clamped
===================================================

A second 1 A pulse that reached the powered clamp behind 24 ohm inside the
0.2 to 0.6 us reset window after a firing drove VDD to 8.7 to 10.1 V, on the
extracted blocks at tt, ff_hot_rcmax and ss_cold in both modes. The window
held ``on`` low and ``on_b`` high, and the restorer's 40 um gate pull-down,
driven from ``on_b``, held the array gate near 1 V against the boost. The
rows had missed it because the second pulse of pulse_powered came 1 us after
the gate fall, after the window at every corner. The window is gone. A short
reset pulse from the Schmitt trigger (15 to 30 ns) flips the keeper and
clears the timer, a 40 kohm rhigh resistor in the source of the driver's last
NMOS lets the gate fall over 0.29 to 1.07 us, and the gate pull-down takes
hold through a delay, 0.34 to 2.1 us after the trip, only after the fall. The
bench second_pulse places second pulses from 0.11 us before the timer trip to
inside the lockout, and on the extracted blocks every one peaks at most at
2.45 V.

19 Time step too small at the lockout latch
===========================================

The first second_pulse decks, three clamps each, stopped with "timestep too
small" at one or two corners, always where the lockout latch flipped, first
at its stacked pull-up node and then at the rails beside it. Which corner
stopped changed with every option. The lockout latch is now ratioed, like
the keeper, with weak 0.15/1 um PMOS loads and no stacked node, and 20 fF
presets on ``lock`` and ``lock_b`` slow its flip and power it up cleared.
Each TLP edge of the bench also ends with 10 mV in 0.1 ns, as it begins.
With these, every corner ran, but one mismatch sample of ff_hot_rcmax still
stopped, so the bench runs such a deck once more with first-order gear,
which is about six times slower. ``rshunt=1e12`` ran that deck too but not
every corner, and was dropped.

20 Gate pull-down released early behind 24 ohm
==============================================

The delay node ``dly`` of the gate pull-down charges to the supply of the
firing, which is 0.78 V behind 24 ohm at tt. Once the supply recovered to
1.2 V, the NOR that drives the pull-down saw ``dly`` below its threshold
0.35 us after the reset, while the gate was still at 0.4 V. The NOR's NMOS on
``dly`` went from 0.5 to 4 um, which moves its threshold down, and the
pull-down now takes hold with the gate below 1 mV at every corner and source
resistance of the release bench.

21 Start-up gate with a weak pull-down NOR
==========================================

With the NOR's PMOS made 0.5/0.5 um to lower its threshold, the start-up gate
at sf_hot rose to 103.8 mV against the 100 mV rows, because ``gpd`` no longer
followed VDD at low supply and the 40 um pull-down held the gate less. The
PMOS went back to 1/0.13 um and the threshold was lowered by the NMOS alone
(entry 20), which gives 90.4 mV on the schematic.

22 Repeated time point in a second_pulse table
==============================================

One mismatch sample at ss_cold of the first whole run of second_pulse stopped
in bench/firing.py with "time does not increase". ngspice wrote its table
with nine significant digits, and two time points of a fast edge 24 us into
the run printed alike. The decks whose tables bench/firing.py reads
(ontime, pulse_powered, release and second_pulse) now set ``numdgt`` to 12.

23 Planted fault that the layout script could not draw
======================================================

The first build of the planted fault pulldown_undelayed stopped in
layout/restorer.tcl, because the fault leaves ``gpd`` without a gate and the
script labelled that net on its gate track. Each internal net is now
labelled on the first track that it has.

24 CPU time in a generated datasheet table
==========================================

The first whole ``.ci/run`` after the slow release failed its datasheet
check, because the second-pulse table carried the bench's CPU time, which
changes from run to run with the machine's load. The table now holds only
simulated figures, and the CPU time is quoted in the README from a named run.

25 Glitch step figures that followed the time step
==================================================

With the glitch deck's step limit raised from 100 ns to 1 us, the
supply-step figure of mismatch sample 3 at ff_hot fell by 7.5 %, while the
nominal corners moved by less than 0.001 %. The figure is the largest supply
current from 20 ns after the step, on a current that falls about 8 % every
2 ns there, so it was the current at the first time point after 110.02 us,
wherever that fell. Flat PWL corners at 110.02 and 130.02 us now put a time
point where each window opens. The step figures at ff_hot are then equal for
limits of 100 ns and 1 us, and 8 to 11 % higher than the old readings at most
samples (doc/profile.rst, section 2.2).

26 Reset pulse passed over by a long time step
==============================================

The release deck with a 1 us step limit kept its nominal figures, but at
ss_cold behind 1 ohm, mismatch sample 1, one 32 ns step passed over the
35 ns reset pulse at the timer trip. The lockout never set and the trip
measure failed, so the run was void rather than passed. The release deck
keeps its 20 ns limit and ends at 12 us in place of 30 us.

27 First-order rerun that could not serve
=========================================

The first whole run with one clamp a second_pulse run stopped at ss_cold,
mismatch samples 4 and 8, with "Timestep too small" on the fast-mode case
0.11 us before the trip, at the second pulse's edge. ngspice left with status
1 there, and the message of bench/command.py gave only the status, so the
rerun with first-order gear was never made. The message now carries the
first error line whatever the status. The rerun then gave every figure, but
signoff voided the run, because the bench's note quoted ngspice's error line.
The note now says only that the run was made again, and the first attempt's
log is kept beside it as NAME.second_order.log. Both samples meet their rows.

28 Slow-path refire behind the coupling capacitor
=================================================

The first cut of the boost-free clamp (12 pF of coupling in the units, thick
560 um pull-up, release as built before) refired three times in standard mode
behind 24 ohm at ff_hot_rcmax on the schematic. The coupling holds the gate
up while the supply recovers, so the gate fall grew to 0.79 us and the
recovery came after the slow-path lockout had already cleared, 0.25 us after
the trip. The recovery then charged ``dets`` to 0.44 V and the set NMOS set
the keeper again. In fast mode the gate pull-down took hold 0.78 us after the
trip with the gate still at 0.40 V, and the supply's last step left ``detb``
158 mV behind against the 150 mV row. The fall resistor went from 40 to
27 kohm, the pull-down's delay capacitor from 2 to 4 pF, and a 2 um NMOS on
the array gate now holds ``sets`` at VSS while the array conducts. On the schematic, behind
0.2 to 24 ohm at all six corners, the lag is then at most 42 mV and the gate
is below 5 mV when the pull-down takes hold.

29 Start-up gate lifted by the coupling at ss_cold
==================================================

The coupling sweep read the start-up rows at sf_hot, where the built clamp was
worst, and the first whole run of the new path found the gate at 262 mV
during the 100 us power-up at ss_cold. There no transistor conducts below
about 0.5 V of supply, and the 12 pF coupling lifts the gate by about 0.44 of
VDD. The sweep now reads the start-up at ss_cold too (206 to 289 mV for 6 to
20 pF without a hold, ``doc/stretch.rst``), and a 150 kohm rhigh resistor from
the gate to VSS in the driver holds it to 42 mV there. The resistor draws no
current at rest, since the gate rests at VSS.

30 Time step too small in the idle stack at power-up
====================================================

With the gate hold resistor at 204 kohm, ``pulse_powered`` at ss_hot stopped
with "Timestep too small" at 37.35 us, during the power-up at about 0.4 V of
supply, on the node between the second and third PMOS of the restorer's idle
load. The same deck ran through with the resistor at 150 and 250 kohm, so the
failure is numerical rather than a fault of the circuit, and 150 kohm was
taken because it holds the start-up gate lower. A run that stops this way
gives no figure, so it fails its rows and cannot pass unseen.

31 Restorer block bench ended before the pull-down
==================================================

With the pull-down's delay capacitor at 4 pF, the restorer's own bench
(``bench/block_restorer.sp``) ended at 10 us, before ``gpd`` rose at ss_cold
(11.1 us), so its hold-delay measure failed and the deck printed no figure at
that corner. The bench now runs to 16 us.

32 Powered pulse over 2.8 V at the fs_hot crossing (open)
=========================================================

The crossings run of the new turn-on path gave 2.805 V on the powered 1 A
pulse at fs_hot against the 2.8 V of the function row, and 2.75 V at sf_hot
in the sign-off run. Without the boost the powered clamp waits for the keeper
to set before the driver pulls the gate up and the gate pull-down lets go,
and the detector's set PMOS has to charge 117 fF of wiring on ``on`` in the
drawn restorer. Removing that wiring capacitance from a copy of the
extraction gave 2.63 V. A wider set PMOS (9 and 12 um in place of 6 um) gave
2.70 and 2.63 V, but leaks more and lowers the set trip, so it was not taken.

A restorer drawn again with the devices on ``on`` grouped beside the presets
cut that wiring to 30 fF and the peak to 2.68 V at fs_hot and 2.63 V at
sf_hot, with no device changed. Its whole run then voided second_pulse at
sf_hot and at six ff_hot_rcmax samples, because the lockout latch no longer
set (entry 34), and a PMOS that sets ``lock`` from ``trip_b`` did not cure it
at an on-state supply of 0.72 V, where the Schmitt output falls only to
0.37 V. The faster keeper also left the planted fault preset_caps_reversed
uncaught (87 mV on on_peak against 100 mV). Both drawings were put back to
the restorer of revision 5e0577e. The crossing stays 5 mV over the row, and
the sign-off corners hold it with 50 mV to spare. A faster keeper needs a
lockout latch that sets from a reset pulse at the on-state supply, which is
not built.

33 Time step too small in the idle detector at sf_cold (open)
=============================================================

The same crossings run stopped ``pulse_powered`` at sf_cold with "Timestep
too small" at 40.7 us, during the power-up at about 0.3 V of supply, on the
restorer's ``idle`` node. Like entry 30 it is numerical, on a node that only
subthreshold currents hold at that supply, and a copy of the run with 20 fF
from ``idle`` to VSS finished (2.52 V). That capacitor went out with the
drawing of entry 32, so the crossing has no powered-pulse figure at sf_cold.
No sign-off corner stops this way.

34 Lockout never set after the re-drawn restorer
================================================

The first whole run after the restorer of entry 32 was drawn again voided
second_pulse at sf_hot and at six mismatch samples of ff_hot_rcmax. At sf_hot
the lockout latch never set. The reset pulse pulled ``lock_b`` low, but
``lock`` rose only through its weak 0.15 um PMOS, and ``idle`` rose as soon as
the pulse ended with ``tmr`` already cleared, so the latch sat near 0.38 V on
both sides and fell back clear. At the ff_hot_rcmax samples the first pass
also found no trip, because it read the reset pulse against half of the
supply before the pulse (0.66 V), while the pulse swings only to the
on-state supply of 0.72 V there. The bench now reads it against half of VDD
at each time point, and a first pass whose gate fall or lockout ends before
the trip raises an error rather than placing the second pulses from it. The
restorer went back to its earlier drawing (entry 32).

35 Powered pulse over 2.8 V on slow transistors at 1.32 V
=========================================================

A 1 A pulse on a clamp settled at 1.32 V behind 24 ohm peaked at 2.93 V at
ss and 125 C and at 2.91 V at ss and -40 C on the extracted blocks, and
2.78 V at fs and 125 C. The sign-off corners ran ss at 1.08 V only, and the
crossings had no ss at 1.32 V, so no row saw it. The restorer's 40 um gate
pull-down held the array gate against the coupling until the keeper had set
and ``gpd`` had fallen, 1.75 ns into the pulse, and the rail had started
from the top of the supply range. The bench ``pulse_hv`` and the row
function_hv now pulse a clamp settled at 1.32 V at every corner, and
``signoff/function_hv.toml`` holds it at fs_hot, fs_cold and sf_cold. An edge
release of the pull-down (a PMOS on ``detb``) let go only at about a PMOS
threshold of lag, close to the keeper's own set, and gained 5 mV beside the
final pull-down for 35 nA of standby current, so it was not kept (bench
``hold``, doc/stretch.rst section 6). The pull-down went from 40 to 2 um and
the peak fell to 2.65 V at ss_cold.

36 Macro taps off the restorer's tracks
=======================================

The narrower gate pull-down made the restorer's NMOS row 1 um lower, which
moved every track above it. The macro taps the blocks' tracks at fixed
points, and the project's rule script found a Metal3 wire of the macro
0.1 um from a restorer track over 34 um (M3.e) at the old ``detb`` tap. The
restorer's taps and supply rail in ``layout/railclamp.tcl`` were moved with
its labels, and the macro passed DRC and LVS again.

37 Gate pull-down taking hold before the fall was over
======================================================

The first whole run with the 2 um gate pull-down missed the gate_hold rows:
the gate stood at 0.113 V at tt behind 24 ohm when ``gpd`` passed 0.6 V,
against 0.1 V, and at 0.102 to 0.108 V at ss_cold, ff_hot and sf_hot. The
delay node ``dly`` was unchanged, but ``gpd`` had lost the 40 um gate that
loaded it, so it rose within 0.2 us once ``dly`` crossed the trip of its NOR,
where before the wide pull-down had already emptied the gate while ``gpd``
was still rising. A 100 fF capacitor on ``gpd`` did not help, because the
rise follows ``dly`` and not the load. The two PMOS of the NOR went from
L = 0.13 to 1 um, which moves the trip lower on the decaying ``dly``, and
the gate at the onset fell to at most 55 mV (ss_cold) in runs of the release
bench behind 24 ohm on a copy of the extraction. A 4 um to 8 um NMOS on
``dly`` did as much but added 50 nA of standby current at ff_hot_rcmax.

38 Time step too small in pulse_powered at fs_hot (open)
=========================================================

The crossings run of the 2 um gate pull-down stopped ``pulse_powered`` at
fs_hot with "Timestep too small" at 111.65 us, 1.65 us after its 1 A pulse
began, on node ``vdd`` of the clamp under the pulse, while it was on. Like
entries 30 and 33 it is numerical. The same pulse on the same supply in
bench ``pulse_hv`` peaks at 2.52 V there, and the sf_cold crossing, which
entry 33 left without a figure, now gives 2.31 V. The crossing has no
pulse_powered figure.
