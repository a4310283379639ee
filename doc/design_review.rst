=========================
railclamp design review
=========================

The plan was reviewed before any circuit work against the specification and
the locked limits, by reading and hand calculation (R1 to R8). The first cut
was then read as a designer reads it, netlists, benches and waveforms, and the
release plan was reviewed again (R9 to R13). A second discharge inside the
reset window of R10 was then found unclamped, and the plan of the slow
release that replaced the window was reviewed (R14 to R19). R14 and R18 were
simulated, the others were found by hand from device sweeps and earlier
figures. The turn-on path without the boost (a coupling capacitor from VDD to
the gate and a thick last pull-up) was reviewed by reading and hand
calculation before it was built (R20 to R23). The powered turn-on of the
landed clamp and the plan's pad cell were reviewed the same way, after a
stress run found a powered clamp on slow transistors at 1.32 V over 2.8 V
(R24 to R28). Each fault is one row below, with
its fix and the run that covers it. Status figures are from the whole sign-off
run of this revision (``make test``, ``build/signoff/railclamp/report.json``),
in which every block is simulated from its extracted layout, the array bus
from the macro's drawing and the wiring between blocks from estimates, unless
a row says otherwise.

1 Findings
==========

The table gives each failing case with its severity and present status.

====  ==================================  ========  =====================================  ===============================  ==========================================
Case  Failing case                        Severity  Fix                                    Test or run                      Status
====  ==================================  ========  =====================================  ===============================  ==========================================
R1    pulse_1a at ss_cold: 5 pF on the    High      40 pF of cap_cmim across the rail in   pulse_1a at every corner, with   Met. The coupling capacitor of R23
      rail leaves 0.38 ns between 1 V               the units, one-stage boost PMOS from   t_vdd_1v and t_gate_on printed   replaced the boost: the gate passes 0.6 V
      and 2.8 V, too short for latch and            ``detb`` to the gate, and a foot NMOS                                   at 0.86 ns (tt) and 0.87 ns (ss_cold),
      driver                                        that opens the driver's last NMOS                                       before VDD passes 1 V at 0.96 and 0.98 ns.
                                                    during the edge                                                         Worst peak 2.06 V at ss_hot on the drawn
                                                                                                                            bus. The foot NMOS of the fix was replaced
                                                                                                                            by the slow-fall resistor of R14.
R2    ontime at ff_hot_rcmax: the         High      Lockout in the restorer, reworked as   ontime to 30 us in both modes,   Met. refires 0 in ontime, pulse_powered
      release step re-sets the latch and            R9 to R12 describe                     release bench, refires rows at   and release at every corner.
      the clamp chatters unseen                                                            every corner
R3    pulse_powered with a 1 ohm supply   High      Supply through 24 ohm, TLP line        gate_tied_low fault against      Met. function_tt 2.42 V and release_tt
      passes with a dead clamp                      resting at VDD, idd_after of both      function_tt                      0.0049 uA at tt. The fault is caught.
                                                    sources
R4    ramp_fast at ff_hot_rcmax: the      High      Capacitive preset of the keeper, and   ramp_fast on_peak row, glitch    Met on the whole clamp, on_peak at most
      latch powers up set near 0.26 V               the set current held below the keeper  brown-out rows, set-trip sweep   46.7 mV (ss_cold), no glitch case fires.
                                                    at every VDD                           (``make set-trip``)              The 40 % lag budget of the sweep is open
                                                                                                                            below 0.15 V at ff_hot_rcmax
                                                                                                                            (doc/set_trip.rst, run again on this
                                                                                                                            revision).
R5    idd start-up rows read the gate     Medium    Peak of the gate over the whole ramp   preset_reversed fault against    Met. Start-up peak at most 44.4 mV
      only at the end                               and hold, limit 100 mV                 startup_std                      (ss_cold). The fault is caught.
R6    Powered clamp at ss_cold pulls the  High      Array threshold above the lowest       pulse_powered and release at     Met. vdd_on_min_v 0.67 V (release behind
      timer supply below its working                supply of the timer, vdd_on_min_v      every corner behind up to 24     24 ohm) at the lowest, release met at
      level                                         printed                                ohm                              every corner.
R7    Model delay taken at the corner     Medium    Delay of the gate path measured        model_peak_1a at every corner,   Met. Peak error at most 8.04 % (tt). The
      supply                                        against VDD on a ramping supply        model fault array_half           fault array_half is caught.
R8    No bench for the fastest ramp in    Low       ramp_std, a bisection on the ramp      ramp_std_min_us at every         Met. 1.88 us (ff_hot) to 3.81 us
      standard mode                                 time                                   corner, held to 20 us            (ff_hot_rcmax). Fast mode 0.095 to 0.196
                                                                                                                            us.
R9    ontime at ff_hot_rcmax, standard    High      Schmitt trigger on ``tmr`` with its    release bench, 0.2 to 24 ohm in  Met. refires 0 in every release run and
      mode: the trip stage has no                   lower threshold at 0.16 to 0.19 of     both modes at every corner, 20   all 240 mismatch samples (1, 4 and 24 ohm
      hysteresis, the reset is weak and             VDD, a reset-window latch driven at    mismatch samples at              at ff_hot_rcmax and ss_cold). The
      a few-ohm source refires the clamp            full swing, the window ending only     ff_hot_rcmax and ss_cold         reset-window latch of the fix was replaced
                                                    once the latch has let go                                               by the reset pulse of R14.
R10   A second 1 A pulse 2 us after a     High      The keeper is reset only for a window  pulse_powered second pulse 1 us  Superseded by R14, which found a second
      release, during the lockout, was              of about ten ``detb`` time constants   after the first firing ends, in  pulse inside the window unclamped. The
      not clamped (5.0 V, four firings)             (0.20 us at ff_hot to 0.62 us at       each mode, held to 2.8 V         window is gone. The second pulse of
                                                    ss_cold). The timer is cleared                                          pulse_powered, 1 us after the fall, peaks
                                                    whenever the keeper is reset, so a                                      at most at 2.48 V (sf_hot).
                                                    new discharge gets a whole on-time
R11   The lockout clear level rises with  Medium    The lockout clears on an idle          release bench prints the         Met. dets at the clear at most 10.0 mV in
      the supply's jump at release, so              detector that needs ``tmr``, ``dets``  lockout and dets at the clear    standard mode, where the hold empties
      it ended while ``dets`` still held            and ``rst`` all low, with NMOS inputs                                   ``dets``, and 75 to 436 mV in fast mode,
      the step                                      twice the set NMOS against a 0.2 uA                                     where ``dets`` is not joined to the set
                                                    load                                                                    NMOS.
R12   A MODE change during a fast-mode    High      ``sets`` is held at VSS by the         glitch, MODE to standard 0.1 us  Met. Array current at most 43 nA
      lockout joins a charged ``dets``              lockout, which clears only on          after a fast-mode release        (ss_cold).
      to the set NMOS                               ``dets``                               behind 24 ohm, held to 1 mA
R13   idd_after_ua = 0.00045 read as a    Low       The bench lists idd_after_ua in        pulse_powered at ss_cold         Met. release reads 0.00042 uA at ss_cold
      figure without its prefix                     as_printed                                                              and is judged.
R14   A second 1 A pulse inside the       High      No window. A reset pulse of 17 to 30   second_pulse, each mode, every   Met. Every second pulse peaks at most at
      reset window is not clamped (10.1             ns flips the keeper and clears the     corner, 10 mismatch samples at   2.25 V (sf_hot) and 2.23 V under mismatch
      V at tt, 9.0 V at ff_hot_rcmax,               timer, and a 40 kohm rhigh resistor    ss_cold and ff_hot_rcmax;        (ff_hot_rcmax), with at most two firings.
      8.7 V at ss_cold)                             under the driver's last NMOS lets the  release rows; fault              The gate falls in 0.52 to 1.41 us, detb
                                                    gate fall over at least five detb      pulldown_undelayed against       lags by at most 38.9 mV, and refires stay
                                                    time constants                         release_lag_powered_std          0. The fault is caught.
R15   No VDD level can override the       High      No override; the slew-limited release  glitch rows at every corner,     Met. The 10 % step draws at most 0.0224 mA
      reset: its trip would sit near the            of R14                                 glitch_step under 20 mismatch    (ff_hot_rcmax) and 0.0176 mA under
      10 % glitch step                                                                     samples at ff_hot and ss_cold;   mismatch (ff_hot), read 20 ns after the
                                                                                           second_pulse                     step at a time point that the source
                                                                                                                            places there.
R16   A discharge 0.11 us before the      High      Timer hold: while detb lags VDD by a   second_pulse cases 0.11 us       Met. The pulse 0.11 us before the trip
      timer trip finds the keeper set               PMOS threshold, tmr and tmrx are held  before the trip and at the trip  peaks at 1.78 to 2.05 V (tt to ss_hot). A
      and is released under 1 A                     at VSS, so the on-time counts from                                      schematic run at tt with the hold left
                                                    the last discharge                                                      out, on an earlier revision, gave the same
                                                                                                                            peak and firings, because the slow fall
                                                                                                                            alone outlasts a 100 ns pulse; the hold
                                                                                                                            keeps the release from starting under a
                                                                                                                            longer discharge.
R17   A footed gate pull-down breaks the  High      The pull-down (2 um since R24) is      startup rows at sf_hot;          Met. Start-up gate at most 44.4 mV
      start-up rows                                 driven by a NOR of on and a delay      crossings run; gate_hold rows    (ss_cold), and at most 53.9 mV at the
                                                    node that the keeper charges and an                                     crossings (doc/crossings.rst). The gate is
                                                    810 kohm resistor empties, never                                        at most 55 mV (ss_cold rsrc=24) when the
                                                    footed. It lets go at once when the                                     pull-down's drive reaches 0.6 V.
                                                    keeper sets and takes hold after the
                                                    fall
R18   A stacked boost cuts leakage only   Medium    Turn-on paths measured before any      model_leak at every corner;      Met for the model: leakage error at most
      1.7 times, and a flat leakage                 budget; a gate tunnelling floor with   bench turn_on of                 4.72 % (ss_hot). The coupling capacitor
      floor does not fit the model from             its own temperature term in the model  signoff/char.toml                and thick pull-up of R20 to R23 meet both
      -40 C                                                                                (doc/stretch.rst)                stretch rows (861 nA, 2.90 V).
R19   The second-pulse bench misses the   Medium    Command bench second_pulse: a first    CPU time of second_pulse at      Met. 43 s at ss_cold and 44 to 49 s a
      worst timing and overruns its CPU             pass of one clamp a mode finds the     ss_cold                          mismatch sample, in the fresh-clone run of
      time                                          trip, fall and lockout, and each of                                     .ci/run with every core busy
                                                    the six cases then runs alone                                           (doc/profile.rst).
R20   The coupling lengthens the slow     High      Fall resistor 40 to 27 kohm and the    release rows at every corner     Met. Behind 0.2 to 24 ohm at every corner
      fall past the pull-down's onset,              pull-down's delay capacitor 2 to 4     behind 0.2 to 24 ohm, with       the detb lag is at most 38.9 mV (40.5 mV
      so the pull-down ends the recovery            pF, sized together; a 2 um NMOS on     mismatch samples; onset figures  under mismatch), refires 0, and the gate
      (release_lag, refires)                        the gate holds sets at VSS while the   at ff_hot and ff_hot_rcmax       is at most 55 mV (68 mV under mismatch)
                                                    array conducts; release prints the     behind 24 ohm                    when the pull-down takes hold, 1.4 to 5.0
                                                    gate and the detb lag at the pull-                                      us after the trip, with detb under 1 mV
                                                    down's onset and at the end of the                                      behind VDD. The first cut refired 3 times
                                                    fall                                                                    (doc/failures.rst, entry 28).
R21   The 0.8 uA target lies below what   Medium    Target 0.9 uA; taper sized again with  idd at ff_hot_rcmax; make        Met. 861 nA (standard) and 853 nA (fast)
      the planned devices leak (stretch             its leakage counted: thick pull-up     leakage by block                 at ff_hot_rcmax on the extracted blocks;
      idd_hot)                                      840 to 560 um and xmn3 12 to 8 um      (doc/datasheet.rst section 3.1)  by block the restorer (205 nA) and
                                                                                                                            mode_switch (28.5 nA) are over their
                                                                                                                            shares, within the reserve.
R22   The release-step line of the        Medium    The line now bounds the recovery by    release rows behind 0.2 ohm at   Met. Rewritten in doc/datasheet.rst
      false-trigger budget cannot hold              the slow fall (release_lag rows) and   every corner; doc/datasheet.rst  section 5; release rows met behind 0.2 ohm
      with any coupling                             states that the gate is held only      section 5                        at every corner.
                                                    through the fall resistor until the
                                                    pull-down takes hold
R23   The evidence for the coupling came  Medium    Cc chosen from a sweep without the     bench coupling of                Met. 12 pF in the units chosen; peak_vf
      from a clamp that kept its boost              boost at 6, 12 and 20 pF, each in the  signoff/char.toml at             2.90 V at ss_hot on the extracted blocks
      (stretch peak_vf)                             units and beside the driver            ff_hot_rcmax, ss_hot, ss_cold    and the drawn bus, under the 3.3 V stretch
                                                                                           and sf_hot (doc/stretch.rst      row.
                                                                                           section 5)
R24   A powered clamp on slow process at  High      Gate pull-down 40 to 2 um, its NOR's   function_hv at every corner;     Met. function_hv at most 2.65 V (ss_cold),
      1.32 V peaks at 2.93 V (ss, 125               PMOS at L = 1 um; bench pulse_hv and   fault pulldown_wide;             macro_function_hv 2.67 V (ss_cold). The
      C): the restorer's 40 um gate                 row function_hv at 1.32 V at every     macro_function_hv on the         fault is caught.
      pull-down holds the gate against              corner; ss at 1.32 V in the crossings  extracted macro; make crossings
      the coupling until the keeper sets
R25   The turn-on budget asked for the    Medium    Hold and its release measured by a     bench hold of signoff/char.toml  Met in part: 2.65 V at ss_cold, against
      no-hold peak but allowed 0.9 ns of            sweep; an edge release acts only at a  (doc/stretch.rst section 6)      the 2.6 V aim and 2.60 V with no hold at
      hold                                          PMOS threshold of lag and was not                                       all.
                                                    kept
R26   function_hv skipped fs, where the   Medium    signoff/function_hv.toml runs          that configuration at SIGNOFF    Met. At most 2.56 V (sf_cold).
      powered pulse is nearest its limit            pulse_hv at fs_hot, fs_cold and        PASS
                                                    sf_cold in CI
R27   A secondary stage driven by an RC   High      The device from CORE to VSS is driven  PS, NS, PD, ND and pad-to-pad    Open. The pad cell is not built
      from the pad fails in ND and pad              by the rail edge                       benches at every corner          (signoff/pending).
      to pad
R28   The PS budget left out the VSS      Medium    The budget carries the VSS rail and    PS bench at ss_hot with 0.2 ohm  Open, as R27.
      return                                        PAD at 3.76 V                          on each rail
====  ==================================  ========  =====================================  ===============================  ==========================================

2 Notes
=======

In standard mode the lockout lasts 0.31 to 0.44 us behind 1 ohm, shorter
than the 3 us that the plan expected. The lockout's hold on ``sets`` also
empties ``dets`` through the standard-mode gate, so the slow path is cleared
rather than waited out, and the lockout ends on the node that could set the
keeper, as the plan requires. In fast mode ``dets`` decays through its own
resistor, and the lockout lasts 0.78 to 2.4 us. While the array conducts, the
2 um NMOS on the gate of R20 also holds ``sets`` at VSS, so the recovery of
the supply during the slow fall cannot set the keeper through the slow path
after the lockout has cleared.

At 1.32 V the powered 1 A pulse is now held at every sign-off corner and at
fs_hot, fs_cold and sf_cold by the row function_hv, and peaks at 2.52 V at
fs_hot, the crossing that read 2.805 V while the 40 um pull-down held the
gate (doc/crossings.rst). Bench pulse_powered stopped at that crossing with a
time step too small, so the crossing has no figure of its own from it
(doc/failures.rst, entry 38).

The model's fault array_half stops the loop that types out the clamp units at
the middle of the row, as a wrong loop bound would. It is a slip rather than
the extra driver stage that the review first named. An extra inverting stage
would hold the array on at idle, a fault for the idle rows rather than the
pulse rows (that case was not simulated).
The model counts the units in the netlist and reads the bus from the array
run, so its peak moves with the transistors' (peak error 1.81 % before and
0.39 % with the fault, in a separate ``signoff sim`` of the model bench at
ss_hot).

The ramp search judges the channel current of the array, read from the unit's
DC drain characteristic at the run's VDD and gate. The currents of the array
branches also charge the units' rail capacitors, about 50 pF, which alone
would pass 1 mA on a ramp shorter than 66 ns. At the ends of the searches a
ramp that fires draws at least 176 mA, and one that passes at most 6.4 uA (ff_hot,
fast mode), its leakage at 125 C.

The planted fault preset_caps_reversed exchanges the two keeper presets, in
the schematic and the drawn restorer alike, so that LVS still matches. With the
redesigned restorer the latch output rises only to 119 mV on the 1 us ramp at
ss_cold under that fault, against 43 mV without it, so on_peak catches it with
little room (the 119 mV is from an earlier run). The fault against startup_std exchanges ``on`` and ``on_b`` at the
restorer, which reverses the preset as the driver sees it. The layout fault
unit_ties_missing leaves the substrate-tie ring out of the clamp unit, which
LVS of the clamp unit and the rule script (LU.b) catch.

The planted fault pulldown_undelayed drives the restorer's gate pull-down
straight from ``on_b``, as before the slow release, in the schematic and the
drawn restorer alike. The gate then falls in a few nanoseconds, ``detb`` lags
the recovering supply by up to 514 mV and the clamp chatters (43 refires at
ff_hot behind 24 ohm), in a ``signoff sim`` of the release bench on the
extracted blocks with the fault applied. release_lag_powered_std, the same
lag behind 24 ohm alone, catches it in the sign-off run (514 mV at
ff_hot_rcmax), so the fault reruns six release runs rather than the whole
sweep of 36. The release bench reads the lockout and the pull-down with
measures that may fail on such a chattering clamp, so that they cannot void
the run in which the lag is read.
