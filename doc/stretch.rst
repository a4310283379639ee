===============================
railclamp stretch row attempts
===============================

Two stretch rows are missed: idd_hot at 1 uA (2.39 uA at ff_hot_rcmax) and
peak_vf at 3.3 V (3.73 V at ss_hot). Each was tried three times. A change was
to be kept only if it lost no margin on a main row, and none did, so the
built clamp is unchanged and both rows stay printed as unmet with the figures
of the sign-off run.

1 Method
========

Every attempt was simulated on the extracted blocks of this revision. The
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

Even with no boost at all the clamp leaks 1.14 uA, so the row is out of reach
with this driver and array. The rest is the array (about 0.35 uA), the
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
