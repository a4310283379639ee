=========================
railclamp design review
=========================

The plan was reviewed before any circuit work against the specification and
the locked limits, by reading and hand calculation (R1 to R8). The first cut
was then read as a designer reads it, netlists, benches and waveforms, and the
release plan was reviewed again (R9 to R13). Each fault is one row below, with
its fix and the run that covers it. Status figures are from the whole sign-off
run of this revision (``make test``, ``build/signoff/railclamp/report.json``),
in which every block is simulated from its extracted layout and the wiring
between blocks and along the array bus from estimates, unless a row says
otherwise.

1 Findings
==========

The table gives each failing case with its severity and present status.

====  ==================================  ========  =====================================  ===============================  ==========================================
Case  Failing case                        Severity  Fix                                    Test or run                      Status
====  ==================================  ========  =====================================  ===============================  ==========================================
R1    pulse_1a at ss_cold: 5 pF on the    High      40 pF of cap_cmim across the rail in   pulse_1a at every corner, with   Met. VDD passes 1 V at 1.05 ns (tt) and
      rail leaves 0.38 ns between 1 V               the units, one-stage boost PMOS from   t_vdd_1v and t_gate_on printed   1.08 ns (ss_cold), the gate passes 0.6 V
      and 2.8 V, too short for latch                ``detb`` to the gate, and a foot NMOS                                   0.10 and 0.12 ns later. Worst peak
      and driver                                    that opens the driver's last NMOS                                       2.16 V at ss_hot.
                                                    during the edge
R2    ontime at ff_hot_rcmax: the         High      Lockout in the restorer, reworked as   ontime to 30 us in both modes,   Met. refires 0 in ontime, pulse_powered
      release step re-sets the latch                R9 to R12 describe                     release bench, refires rows at   and release at every corner.
      and the clamp chatters unseen                                                        every corner
R3    pulse_powered with a 1 ohm          High      Supply through 24 ohm, TLP line        gate_tied_low fault against      Met. function_tt 2.42 V and release_tt
      supply passes with a dead clamp               resting at VDD, idd_after of both      function_tt                      0.012 uA at tt. The fault is caught.
                                                    sources
R4    ramp_fast at ff_hot_rcmax: the      High      Capacitive preset of the keeper, and   ramp_fast on_peak row, glitch    Met on the whole clamp, on_peak at most
      latch powers up set near 0.26 V               the set current held below the         brown-out rows, set-trip sweep   23 mV (ss_cold), no glitch case fires.
                                                    keeper at every VDD                    (``make set-trip``)              The 40 % lag budget of the sweep is open
                                                                                                                            below 0.17 V at ff_hot_rcmax
                                                                                                                            (doc/set_trip.rst).
R5    idd start-up rows read the gate     Medium    Peak of the gate over the whole ramp   preset_reversed fault against    Met. Start-up peak at most 96 mV
      only at the end                               and hold, limit 100 mV                 startup_std                      (sf_hot). The fault is caught.
R6    Powered clamp at ss_cold pulls      High      Array threshold above the lowest       pulse_powered and release at     Met. vdd_on_min_v 0.67 V (ff_hot, release
      the timer supply below its                    supply of the timer, vdd_on_min_v      every corner behind up to        behind 24 ohm) to 0.84 V (ss_cold),
      working level                                 printed                                24 ohm                           release met at every corner.
R7    Model delay taken at the corner     Medium    Delay of the gate path measured        model_peak_1a at every corner,   Met. Peak error at most 2.16 % (ss_cold),
      supply                                        against VDD on a ramping supply        model fault array_half           2.13 % at ff_hot. With 8 of the 16 units,
                                                                                                                            peak_1a_std reads 3.05 V and the model
                                                                                                                            3.06 V at ss_hot, and both fail.
R8    No bench for the fastest ramp in    Low       ramp_std, a bisection on the ramp      ramp_std_min_us at every         Met. 1.89 us (ff_hot) to 3.84 us
      standard mode                                 time                                   corner, held to 20 us            (ff_hot_rcmax). Fast mode 0.082 to 0.178
                                                                                                                            us.
R9    ontime at ff_hot_rcmax, standard    High      Schmitt trigger on ``tmr`` with its    release bench, 0.2 to 24 ohm in  Met. refires 0 in all 60 release runs and
      mode: the trip stage has no                   lower threshold at 0.16 to 0.19 of     both modes at every corner, 20   all 240 mismatch samples (1, 4 and 24 ohm
      hysteresis, the reset is weak and             VDD, a reset-window latch driven at    mismatch samples at              at ff_hot_rcmax and ss_cold).
      a few-ohm source refires the clamp            full swing, the window ending only     ff_hot_rcmax and ss_cold
                                                    once the latch has let go
R10   A second 1 A pulse 2 us after a     High      The keeper is reset only for a window  pulse_powered second pulse 1 us  Met. Second peak at most 2.49 V (sf_hot)
      release, during the lockout, was              of about ten ``detb`` time constants   after the first firing ends, in  in standard mode and 2.50 V in fast mode.
      not clamped (5.0 V, four firings)             (0.20 us at ff_hot to 0.62 us at       each mode, held to 2.8 V         ``detb`` lags VDD by at most 0.3 mV when
                                                    ss_cold). The timer is cleared                                          the window ends.
                                                    whenever the keeper is reset, so a
                                                    new discharge gets a whole on-time
R11   The lockout clear level rises with  Medium    The lockout clears on an idle          release bench prints the         Met. dets at the clear at most 0.4 mV in
      the supply's jump at release, so              detector that needs ``tmr``, ``dets``  lockout and dets at the clear    standard mode, where the hold empties
      it ended while ``dets`` still held            and ``rst`` all low, with NMOS inputs                                   ``dets``, and 51 to 362 mV in fast mode,
      the step                                      twice the set NMOS against a 0.2 uA                                     where ``dets`` is not joined to the set
                                                    load                                                                    NMOS.
R12   A MODE change during a fast-mode    High      ``sets`` is held at VSS by the         glitch, MODE to standard 0.1 us  Met. Array current at most 44 nA
      lockout joins a charged ``dets``              lockout, which clears only on          after a fast-mode release        (ss_cold).
      to the set NMOS                               ``dets``                               behind 24 ohm, held to 1 mA
R13   idd_after_ua = 0.00045 read as a    Low       The bench lists idd_after_ua in        pulse_powered at ss_cold         Met. release reads 0.00055 uA at ss_cold
      figure without its prefix                     as_printed                                                              and is judged.
====  ==================================  ========  =====================================  ===============================  ==========================================

2 Notes
=======

In standard mode the lockout lasts 0.66 to 0.96 us, shorter than the 3 us that
the plan expected. The lockout's hold on ``sets`` also empties ``dets`` through
the standard-mode gate, so the slow path is cleared rather than waited out,
and the lockout ends on the node that could set the keeper, as the plan
requires. In fast mode ``dets`` decays through its own resistor, and the
lockout lasts 0.95 to 3.0 us.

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
ss_cold under that fault, against 23 mV without it, so on_peak catches it with
little room. The fault against startup_std exchanges ``on`` and ``on_b`` at the
restorer, which reverses the preset as the driver sees it. The layout fault
unit_ties_missing leaves the substrate-tie ring out of the clamp unit, which
LVS of the clamp unit and the rule script (LU.b) catch.
