==========================================
railclamp device choice: oxide and length
==========================================

1 Array
=======

The clamp array is built from thick-oxide ``sg13_hv_nmos`` at the minimum
length of 0.45 um. The thin-oxide device drives five times the current per um,
but at ff_hot it leaks 170 to 1000 times more, and no length of it brings the
array under its share of the 5 uA standby budget.

The figures below come from ``make char``, which runs the bench ``devices`` of
``signoff/char.toml`` (``char/characterise.py`` with ``char/devices.sp``) at
every corner of the sign-off configuration, and gathers tt, ss_hot and ff_hot
into ``build/char/devices.csv``. The bench simulates bare transistors of the
kit, W = 10 um in two fingers of 5 um, so no block layout enters these
figures. Every corner prints each quantity of the next table per um
(``ioff_hvn045_na_per_um`` and so on), with VDD at the supply of that corner.
No figure changed against the earlier version of this table.

The next table gives the bias of each quantity and the corner it is quoted
at. The PMOS devices take the same magnitudes, with source and bulk at the
supply.

=========  ==================  ===============
Quantity   NMOS bias           Quoted at
=========  ==================  ===============
Ioff       VGS = 0, VDS = VDD  ff_hot, 1.32 V
Ion        VGS = VDS = VDD     ss_hot, 1.08 V
Ion 2.2 V  VGS = VDS = 2.2 V   ss_hot
Cgg        VGS = VDD, VDS = 0  tt, 1.2 V
=========  ==================  ===============

The next table gives the figures per um of width.

============  =====  ==============  ===================  ===================  ============
Device        L um   Ioff ff_hot     Ion ss_hot 1.08 V    Ion ss_hot 2.2 V     Cgg tt
                     nA/um           mA/um                mA/um                fF/um
============  =====  ==============  ===================  ===================  ============
sg13_lv_nmos  0.13   10.44           0.249                1.015                1.79
sg13_lv_nmos  0.30   51.37           0.186                0.750                3.94
sg13_lv_nmos  0.50   62.23           0.130                0.540                6.46
sg13_hv_nmos  0.45   0.0615          0.0209               0.195                2.34
sg13_hv_nmos  0.60   0.0157          0.0143               0.142                2.97
sg13_lv_pmos  0.13   12.54           0.115                0.562                1.55
sg13_lv_pmos  0.30   1.95            0.0488               0.256                3.77
sg13_hv_pmos  0.40   0.109           0.0087               0.0741               1.93
sg13_hv_pmos  0.60   0.0484          0.0050               0.0448               2.79
============  =====  ==============  ===================  ===================  ============

Note that the thin NMOS leaks more at longer L in these models, so a longer
thin device is no way out. With the gate at VDD, 1 A at 2.2 V at ss_hot needs
5100 um of ``sg13_hv_nmos`` at L = 0.45 um. The array holds 6400 um (16 units
of 400 um in 40 fingers of 10 um), which leaves room for the bus and the
overshoot and leaks about 0.39 uA at ff_hot. Its gate is 15 pF.

2 Driver last stage and turn-on path
====================================

The last pull-up of the driver is a thick ``sg13_hv_pmos`` at L = 0.4 um,
560 um in 56 fingers of 10 um. It stands off the whole supply at rest, and a
thick device leaks 18 times less per um than a thin one. It gives a quarter of
the thin device's current at 2.2 V and less still near 1 V, where the on-state
supply of a powered clamp sits, but the gate only has to be held at VDD once
the array is on, and the fast edge does not wait for it. Up to revision
dca73ff the pull-up was a thin ``sg13_lv_pmos`` of 150 um at L = 0.3 um, which
leaked about 0.29 uA at ff_hot.

The array gate is lifted on a fast rail edge by 12 pF of ``cap_cmim`` from VDD
to the gate, 0.75 pF over each clamp unit, which forms a divider with the
15 pF gate and draws no current at rest. It replaced a thin boost PMOS from
VDD to the gate (100 um at L = 0.13 um, gate on ``detb``), which leaked about
1.2 uA at ff_hot, half of the whole clamp's standby current. The coupling was
chosen from a sweep of 6 to 20 pF in ``doc/stretch.rst`` section 5.

Finger width matters in these models. A single 100 um finger of
``sg13_lv_pmos`` leaks 0.12 nA/um at ff_hot, and the same width in 5 um fingers
leaks 12.4 nA/um. The models are valid up to 10 um per finger, so every device
wider than that is drawn, and simulated, in fingers of at most 10 um.
