===============================
railclamp stretch row attempts
===============================

The stretch rows idd_hot at 1 uA and peak_vf at 3.3 V were missed by the
clamp with its boost PMOS (2.42 uA at ff_hot_rcmax and 3.56 V at ss_hot), and
each was tried three times (sections 2 and 3). Neither could be bought with
the boost, because the two rows pull it in opposite directions. Section 4
measured the turn-on paths without it, and section 5 gives the sweep of the
coupling capacitor from which the built clamp was chosen. The built clamp has
no boost, 12 pF of coupling over the clamp units and a thick last pull-up,
and meets both stretch rows. Its figures are those of section 3 of the
datasheet. Sections 2 and 3 were measured on an earlier revision of the
clamp, where the built clamp gave 2.39 uA and 3.73 V, and their figures are
kept as the record of those attempts.

1 Method
========

Every attempt was simulated on the extracted blocks of that revision. The
deck and cell netlist of one ``signoff sim signoff/railclamp.toml BENCH
--corner X`` run were copied, the change was made in the copy, and ngspice
ran it again. A device change replaced the boost PMOS of the extracted driver.
A capacitor was added as an ideal element at the clamp's VDD or gate. The
attempts were judged on the rows that each change can move, at the corner
where each row is worst:

- idd_hot (``idd``, standard mode, ff_hot_rcmax)
- startup (``idd``, peak gate during power-up, sf_hot)
- peak_1a (``pulse_1a``, standard mode, ss_hot)
- peak_vf (``pulse_vf``, standard mode, ss_hot)
- ramp_fast (``ramp_fast``, peak supply current, ss_cold)

No attempt was drawn, because each lost margin on a main row before layout.

2 Leakage at 125 C
==================

The boost PMOS (``sg13_lv_pmos``, 100 um at L = 0.13 um) leaks about 1.2 uA
of the 2.39 uA at ff_hot_rcmax. The next table gives the attempts at a
smaller boost leakage beside the built clamp.

===  ==========================================  =========  ========  ========  =========  =========
No.  Change                                      idd_hot    startup   peak_1a   peak_vf    ramp_fast
                                                 uA         mV        V         V          mA
===  ==========================================  =========  ========  ========  =========  =========
--   built clamp                                 2.39       96.1      2.156     3.73       0.0884
1    boost 220 um at L = 0.3 um, same drive      1.57       95.4      2.158     3.97       0.0891
     at 2.2 V
2    boost of thick oxide, ``sg13_hv_pmos``      1.21       70.9      2.157     4.12       0.0906
     760 um at L = 0.4 um
3    no boost                                    1.14       61.7      2.171     4.90       0.0879
===  ==========================================  =========  ========  ========  =========  =========

Even with no boost at all the clamp leaked 1.14 uA, so removing the boost
alone does not meet the row. Section 4 takes the last PMOS of the driver out
of the path as well. The rest is the array (about 0.35 uA), the
driver's last PMOS (about 0.3 uA), the restorer, the detector and the mode
switch. Every attempt also raises peak_vf, and each raises peak_1a by 1 to
15 mV.

3 Peak VDD on the 0.2 ns pulse
==============================

On the 0.2 ns edge the rail rises at about 13 V/ns, while the boost charges
the 15 pF array gate at about 3.5 V/ns, so VDD peaks at 0.35 ns before the
gate catches up. The next table gives the attempts at a lower peak beside the
built clamp.

===  ==========================================  =========  ========  ========  =========  =========
No.  Change                                      idd_hot    startup   peak_1a   peak_vf    ramp_fast
                                                 uA         mV        V         V          mA
===  ==========================================  =========  ========  ========  =========  =========
--   built clamp                                 2.39       96.1      2.156     3.73       0.0884
1    40 pF more rail capacitance                 2.39       96.1      2.155     3.26       0.141
2    6 pF from VDD to the array gate             2.39       104       2.157     3.17       0.181
3    boost doubled to 200 um                     3.66       114       2.153     3.302      0.0889
===  ==========================================  =========  ========  ========  =========  =========

The first attempt meets 3.3 V at ss_hot, but its capacitor raises the supply
current of ramp_fast by 0.05 mA and, since the rail capacitor already lies
over the whole array, it nearly doubles the array area. The second breaks the
startup rows (100 mV), because the coupling lifts the gate during power-up.
The third misses 3.3 V by 2 mV, raises the leakage by 1.3 uA and breaks the
startup rows too. The
two stretch rows pull the boost in opposite directions, so neither can be
bought with it.

4 Turn-on paths
===============

Two paths of the built driver turn the array gate on during a pulse: the
boost PMOS ``xmboost`` on detb and the chain through the last pull-up
``xmp4``. A capacitor from VDD to the gate is a third. Each was measured for
both stretch rows, so that a budget for the two rows can be set from
measured figures.

4.1 Candidates
--------------

The next table lists the driver of each candidate.

==============  ==============================================================
Candidate       Driver
==============  ==============================================================
boost           built, with ``xmboost`` (``sg13_lv_pmos``, 100 um at
                L = 0.13 um, gate on detb) from VDD to the gate
coupling        ``xmboost`` removed, 6 pF from VDD to the gate and 100 kohm
                from the gate to VSS, both ideal
thick           ``xmp4`` as ``sg13_hv_pmos``, 840 um at L = 0.4 um in 84
                fingers, boost kept
coupling_thick  the changes of coupling and thick together
==============  ==============================================================

The capacitor and the 15 pF gate form a divider, so the gate rises at 0.29
times the slew of the rail. On the 13 V/ns edge that is 3.7 V/ns, about the
3.5 V/ns of the boost. The resistor holds the gate at VSS in standby and sets
a time constant of 2.1 us with the 21 pF, 400 times the 5 ns pulse. On the
100 us power-up of ``idd`` it lifts the gate by about 8 mV. It is in parallel
with the 40 kohm fall path of the driver, so the release fall will be about
30 % shorter, and on the 1 us ramp of ``ramp_fast`` the gate follows the
divider to about 0.3 V. Neither effect was measured here.

The thick pull-up has the drive of the thin one at 1.08 V and ss_hot by the
figures of ``doc/device_choice.rst`` (0.0087 against 0.0488 mA/um), so it is
840 um wide. By the same figures it leaks about 0.09 uA where the thin one
leaks 0.29 uA, and it loads d3 with about 1.6 pF of gate against 0.57 pF. It
is simulated with the kit's junction estimates, and the wiring extracted for
the thin device is kept.

The fourth candidate was added after the first three had run. Coupling
missed 1 uA by 0.17 uA and thick saved 0.21 uA, so the two together were
expected to fall just under the row.

4.2 Results
-----------

The figures are from the bench ``turn_on`` of ``signoff/char.toml``
(``char/turn_on.py``), run on the extracted blocks. For each candidate the
bench copies the extracted cells of the corner into its run folder, changes
the driver in that copy and runs the sign-off decks ``bench/idd.sp`` and
``bench/pulse_vf.sp`` on it, reading the standard-mode clamp. No candidate is
drawn and no product netlist is changed. The built candidate repeats the
figures of the sign-off benches ``idd`` and ``pulse_vf`` exactly. The table
was made with the following commands::

   signoff sim signoff/char.toml turn_on --corner ff_hot_rcmax -j 1 --out /tmp/stretch/ff
   signoff sim signoff/char.toml turn_on --corner ss_hot -j 1 --out /tmp/stretch/ss
   python3 char/turn_on.py gather /tmp/stretch/ff /tmp/stretch/ss

The next table gives both figures of each candidate. The idd_hot row is
judged at ff_hot_rcmax and the peak_vf row at ss_hot, and the other corner is
given for reference.

==============  ============  ========  ========  ============
Candidate       idd           idd       peak_vf   peak_vf
                ff_hot_rcmax  ss_hot    ss_hot    ff_hot_rcmax
                uA            uA        V         V
==============  ============  ========  ========  ============
boost           2.419         0.111     3.557     3.140
coupling        1.166         0.074     3.543     3.253
thick           2.213         0.083     3.599     3.156
coupling_thick  0.960         0.046     3.595     3.263
==============  ============  ========  ========  ============

4.3 Reading
-----------

The boost draws 1.25 uA of the 2.42 uA at ff_hot_rcmax. The coupling turns
the gate on as well as the boost does on the 0.2 ns edge (3.543 V against
3.557 V at ss_hot) and draws no standby current, because the capacitor has no
DC path and the resistor lies across a gate held at VSS. The idd runs also
log the gate peak at power-up, 24 mV with the coupling against 65 mV built at
ff_hot_rcmax, but the startup row is judged at sf_hot, which was not run.

The thin last pull-up is a turn-on path of its own. On the edge the detector
sets on and the chain pulls d3 to 0.12 V by the time VDD peaks at ss_hot, so
``xmp4`` conducts with nearly the whole rail across it. With the thick device
d3 is still at 1.40 V at that moment, because the 12 um ``xmn3`` must
discharge about three times the gate capacitance. These d3 levels come from
copies of the bench's ss_hot pulse_vf decks with d3 saved. The thick pull-up
costs 42 mV of peak_vf beside the boost and 52 mV beside the coupling, and it
saves 0.21 uA in both pairs.

Only coupling_thick meets 1 uA, at 0.960 uA with 40 nA to spare at
ff_hot_rcmax, and it loses 38 mV of peak_vf at ss_hot against the built
clamp. The row is also judged at ff_hot, which was not run. No candidate
comes near 3.3 V, and the lowest peak is that of the coupling at 3.543 V.

5 Coupling sweep
================

The turn-on paths of section 4 were measured beside the boost, so the
coupling capacitor was chosen again from a sweep without it. Each candidate
has no boost and the thick last pull-up of section 4 (840 um at L = 0.4 um),
with its coupling Cc as cap_cmim from VDD to the array gate, placed one of two
ways:

- ``arrayN`` takes Cc from the MIM over the 16 clamp units, so each unit
  carries Cc/16 from VDD to its gate and its rail capacitor shrinks by as
  much (40 pF of rail capacitance becomes 40 pF less Cc).
- ``driverN`` adds Cc beside the driver, so the rail keeps its 40 pF and the
  area grows by Cc.

The bench ``coupling`` of ``signoff/char.toml`` (``char/coupling.py``, ``make
coupling``) builds each candidate from the extracted cells of the corner,
runs the sign-off decks that the coupling moves, and reads each figure at its
own corner. The table was made on the extracted blocks of revision dca73ff,
with the bench of this revision, by::

   signoff sim signoff/char.toml coupling --corner ff_hot_rcmax,ss_hot,ss_cold,sf_hot -j 4 --out build/coupling
   python3 char/coupling.py gather build/coupling

The columns are the settled supply current at ff_hot_rcmax, peak VDD on the
0.2 ns and 10 ns pulses at ss_hot, the ramp_fast peak current at ss_cold and
ff_hot_rcmax, the largest glitch current of any case at ff_hot_rcmax, the
start-up gate peak at sf_hot and ss_cold, the detb lag and the gate fall of
the release behind 24 ohm, the firings after the first in that release at
both corners, and the pulse_powered peak at ss_hot. The idd columns give
each mode, and every other figure is the worse of the two modes. ``built`` is the clamp of dca73ff with its boost.

=========  ===========  ============  ==========  ==========  ================  =================  ==============  ==================  ===================  ================  ===============  =================  =======  ==========
candidate  idd std, nA  idd fast, nA  peak_vf, V  peak_1a, V  ramp ss_cold, mA  ramp ff_rcmax, mA  glitch max, mA  startup sf_hot, mV  startup ss_cold, mV  lag ff_rcmax, mV  lag ss_cold, mV  fall ff_rcmax, us  refires  powered, V
=========  ===========  ============  ==========  ==========  ================  =================  ==============  ==================  ===================  ================  ===============  =================  =======  ==========
built      2419         2412          3.555       2.156       0.115             0.085              0.0992          91.7                93.6                 72                85               0.55               0        2.483     
array6     960          952           3.545       2.159       0.261             0.105              0.0979          51.6                206.2                79                35               0.68               0        2.668     
array12    960          952           3.101       2.161       0.354             0.128              0.0982          67.7                254.0                168               54               0.81               0        2.673     
array20    960          952           2.814       2.163       0.439             0.160              0.0988          83.4                289.3                239               138              0.95               0        2.622     
driver6    960          952           3.529       2.158       0.270             0.113              0.0968          51.5                206.0                78                35               0.68               0        2.688     
driver12   960          952           3.086       2.158       0.371             0.146              0.0960          67.6                253.9                165               53               0.81               0        2.708     
driver20   960          952           2.816       2.158       0.469             0.189              0.1078          83.3                289.2                234               135              0.95               0        2.685     
=========  ===========  ============  ==========  ==========  ================  =================  ==============  ==================  ===================  ================  ===============  =================  =======  ==========

Every candidate leaks the same 0.96 uA, since a capacitor adds no standby
current. peak_vf falls from 3.55 V at 6 pF to 3.10 V at 12 pF and 2.81 V at
20 pF, about equally in both placements, so the coupling and not the rail
capacitance sets the fast edge once the boost is gone. The costs grow with
Cc. The release lag at ff_hot_rcmax doubles from 6 to 12 pF and passes the
150 mV row at 12 pF, the ramp_fast current at ss_cold grows fourfold (still
under half of its 1 mA row), and with no hold below the transistors'
threshold the start-up gate at ss_cold is 206 to 289 mV, over the 100 mV row
at every point. The powered 1 A peak rises from 2.48 to about 2.7 V, because
the thick pull-up is slower on the 10 ns edge than the boost was.

12 pF taken from the units' MIM was chosen. It is the smallest point that
meets the 3.3 V peak_vf row with margin, it costs no area, and every unit
lifts its own gate, so the gate bus does not slow the fastest edge. The
placement beside the driver gave the same figures within 15 mV and 0.03 mA
and needs another 8000 um2 of MIM. The release lag and the start-up gate were
then fixed in the circuit, not by a smaller Cc (doc/failures.rst, entries 28
and 29): the fall resistor, the pull-down's delay and a hold of ``sets`` by
the gate for the first, and a 150 kohm gate resistor for the second. The
taper was sized again for leakage with the thick pull-up at 560 um and xmn3
at 8 um, which saved 84 nA at ff_hot_rcmax on the schematic and raised the
powered peak by 81 mV at ss_cold (2.58 V). Section 3 of the datasheet gives
the built clamp's figures.

The sweep was run again on the extracted blocks of the built clamp (revision
767b37a), with ``make coupling``. Each candidate then has the built taper
(560 um pull-up), the resized release, the hold of ``sets`` and the 150 kohm
gate resistor, and only the coupling and its placement change. ``built`` and
``array12`` are then the same clamp and give the same figures, which checks
the bench's edits.

=========  ===========  ============  ==========  ==========  ================  =================  ==============  ==================  ===================  ================  ===============  =================  =======  ==========
candidate  idd std, nA  idd fast, nA  peak_vf, V  peak_1a, V  ramp ss_cold, mA  ramp ff_rcmax, mA  glitch max, mA  startup sf_hot, mV  startup ss_cold, mV  lag ff_rcmax, mV  lag ss_cold, mV  fall ff_rcmax, us  refires  powered, V
=========  ===========  ============  ==========  ==========  ================  =================  ==============  ==================  ===================  ================  ===============  =================  =======  ==========
built      876          868           3.126       2.168       0.325             0.127              0.0980          23.5                44.4                 38                38               0.97               0        2.711     
array6     876          868           3.570       2.165       0.237             0.104              0.0977          15.5                26.1                 59                60               0.65               0        2.715     
array12    876          868           3.126       2.168       0.325             0.127              0.0980          23.5                44.4                 38                39               0.97               0        2.711     
array20    876          868           2.836       2.171       0.413             0.158              0.0986          33.1                67.8                 25                26               1.20               0        2.650     
driver6    876          868           3.557       2.163       0.246             0.113              0.0966          15.5                26.0                 59                60               0.65               0        2.737     
driver12   876          868           3.113       2.164       0.343             0.144              0.0958          23.5                44.3                 38                39               0.97               0        2.751     
driver20   876          868           2.839       2.164       0.442             0.187              0.1082          33.1                67.8                 26                26               1.20               0        2.717     
=========  ===========  ============  ==========  ==========  ================  =================  ==============  ==================  ===================  ================  ===============  =================  =======  ==========

With the release and the gate hold of the built clamp every candidate meets
every row that the sweep reads. 12 pF still gives about 0.2 V of margin on
peak_vf. The 6 pF points would miss the 3.3 V stretch row (3.56 to 3.57 V),
and the 20 pF points raise the start-up gate at ss_cold to 68 mV and the
ramp_fast current by a quarter, for 0.29 V less peak_vf.

6 Gate hold of the powered clamp
================================

On a powered clamp the array gate rests at VSS, held by the restorer's gate
pull-down (``xmgpd``, driven by ``gpd``), and a discharge must lift it
through the 12 pF coupling before the keeper has set. In a run of
``pulse_hv`` at ss_hot on the blocks of revision ee15df5, a 40 um pull-down
held the gate under 0.3 V until ``gpd`` fell, 1.75 ns into the pulse, and the
clamp settled at 1.32 V peaked at 2.93 V. Two cures were measured: a
narrower pull-down, and an edge release, a 1 um PMOS from VDD with its gate on
``detb`` that lifts a node ``edge`` against a 0.15/8 um NMOS load, and a 1 um
NMOS on ``edge`` that pulls ``gpd`` to VSS while ``detb`` lags.

The bench ``hold`` of ``signoff/char.toml`` (``char/hold.py``, ``make hold``)
sets the pull-down of the extracted restorer to 40, 10, 5 and 2 um, in
fingers of at most 5 um, each with and without the edge release, and runs the
sign-off decks on each candidate. The edge release is added without wiring,
so its figures are the best that it can give. The table below was made by
``make hold`` on the extracted blocks of this revision, whose restorer has the
2 um pull-down, so ``built`` and ``pd2`` are the same clamp. The columns
are the peak of bench ``pulse_hv`` (1 A on the clamp settled at 1.32 V behind
24 ohm) at ss_cold, ss_hot and sf_hot, the standard-mode supply current at
ff_hot_rcmax, the start-up gate at sf_hot and ss_cold, the largest glitch
current at ff_hot_rcmax, the ramp_fast current at ff_hot_rcmax and ss_cold,
the detb lag of the release behind 24 ohm, and its firings after the first,
each column the worst of its corners and modes.

=========  ==================  =================  =================  ===========  ===========  ==========  =============  =======  =======
candidate  powered ss_cold, V  powered ss_hot, V  powered sf_hot, V  idd std, nA  startup, mV  glitch, mA  ramp_fast, mA  lag, mV  refires
=========  ==================  =================  =================  ===========  ===========  ==========  =============  =======  =======
built                   2.647              2.632              2.524          861         44.4      0.0999          0.134       39        0
pd40                    2.902              2.908              2.721          876         44.4      0.0989          0.254       39        0
pd40_edge               2.846              2.796              2.645          912         44.4      0.0989          0.255       39        0
pd10                    2.783              2.741              2.608          864         44.4      0.0995          0.178       39        0
pd10_edge               2.720              2.676              2.558          899         44.4      0.0995          0.179       39        0
pd5                     2.710              2.678              2.560          862         44.4      0.0997          0.156       39        0
pd5_edge                2.668              2.642              2.532          897         44.4      0.0997          0.156       39        0
pd2                     2.647              2.632              2.524          861         44.4      0.0999          0.134       39        0
pd2_edge                2.629              2.618              2.513          896         44.4      0.0999          0.134       39        0
=========  ==================  =================  =================  ===========  ===========  ==========  =============  =======  =======

The pull-down's width sets the powered peak. From 40 to 2 um it falls by
0.20 to 0.28 V at the slow corners, and no other column moves but ramp_fast,
whose current falls too. The 150 kohm hold resistor of the driver carries the
gate at power-up, so the start-up gate stays at 44.4 mV. The edge release
cannot let go at the 0.2 V of lag that a free gate would need, because its
PMOS conducts only once ``detb`` lags by about its threshold, which the rail
reaches 0.9 to 1 ns into the pulse at the slow corners, shortly before the
keeper sets. It gains 56 to 112 mV beside a 40 um pull-down but only 11 to
18 mV beside 2 um, and its PMOS adds 35 nA at ff_hot_rcmax, where the
stretch row allows 1000 nA. In a trial drawing of the restorer its node
carried 30 fF of wiring, and beside 2 um it gained 5 mV at ss_cold (2.649
against 2.654 V), in runs of ``pulse_hv`` on that drawing and on a copy of
its extraction with the three devices taken out by hand.

The 2 um pull-down without the edge release was chosen. It keeps the
standby current under that of the 40 um pull-down (861 against 876 nA), the
powered peak is 2.65 V at ss_cold, and with the pull-down's gate tied to
VSS in a copy of the trial's extraction ``pulse_hv`` gave 2.60 V there, so
the hold now costs about 50 mV.
