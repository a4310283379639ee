=========================
railclamp design review
=========================

The plan was reviewed before any circuit work against the specification and
the locked limits, by reading and hand calculation. Each fault found is one row
below, with its fix and the run that covers it. Status figures are from the
whole sign-off run of this revision (``make test``, schematic netlists in
ngspice, ``build/signoff/railclamp/report.json``), unless a row says otherwise.

1 Findings
==========

The table gives each failing case with its severity and present status.

====  ==================================  ========  =====================================  ===============================  ==========================================
Case  Failing case                        Severity  Fix                                    Test or run                      Status
====  ==================================  ========  =====================================  ===============================  ==========================================
R1    pulse_1a at ss_cold: 5 pF on the    High      40 pF of cap_cmim across the rail in   pulse_1a at every corner, with   Met on the schematic. VDD passes 1 V at
      rail leaves 0.38 ns between 1 V               the units, one-stage boost PMOS from   t_vdd_1v and t_gate_on printed   0.97 ns (tt) and 1.01 ns (ss_cold), the
      and 2.8 V, too short for latch                ``detb`` to the gate, and a foot NMOS                                   gate passes 0.6 V 0.09 and 0.11 ns later.
      and driver                                    that opens the driver's last NMOS                                       Worst peak 2.16 V at ss_hot. Extracted
                                                    during the edge                                                         layout not drawn yet.
R2    ontime at ff_hot_rcmax: the         High      Lockout in the restorer holds the      ontime to 30 us in both modes    Met. refires 0 in ontime and
      release step re-sets the latch                latch reset until ``tmr`` falls below  and pulse_powered, refires       pulse_powered at every corner. A first
      and the clamp chatters unseen                 a level near VSS, stronger than both   rows at every corner             lockout ended too early at ff_hot
                                                    set devices                                                             (failures, entry 3).
R3    pulse_powered with a 1 ohm          High      Supply through 24 ohm, TLP line        gate_tied_low fault against      Met. function_tt 2.31 V and release_tt
      supply passes with a dead clamp               resting at VDD, idd_after of both      function_tt                      0.011 uA at tt. The fault reads 14.6 V
                                                    sources                                                                 and is caught.
R4    ramp_fast at ff_hot_rcmax: the      High      Capacitive preset of the keeper, and   ramp_fast on_peak row, glitch    Met on the whole clamp, on_peak at most
      latch powers up set near 0.26 V               the set current held below the         brown-out rows, set-trip sweep   15 mV, no glitch case fires. The 40 %
                                                    keeper at every VDD                    (``make set-trip``)              lag budget of the sweep is exceeded at
                                                                                                                            ff_hot_rcmax from 0.10 to 0.16 V
                                                                                                                            (doc/set_trip.rst), open.
R5    idd start-up rows read the gate     Medium    Peak of the gate over the whole ramp   preset_reversed fault against    Met. Start-up peak at most 86 mV
      only at the end                               and hold, limit 100 mV                 startup_std                      (ss_cold). The fault reads 0.85 V and is
                                                                                                                            caught.
R6    Powered clamp at ss_cold pulls      High      Array threshold above the lowest       pulse_powered at every corner    Met. vdd_on_min_v 0.72 V (ff_hot) to
      the timer supply below its                    supply of the timer, vdd_on_min_v      behind 24 ohm                    0.83 V (ss_cold), release met at every
      working level                                 printed                                                                 corner.
R7    Model delay taken at the corner     Medium    Delay of the gate path measured        model_peak_1a, model fault       Open. The model is not built yet.
      supply                                        against VDD on a ramping supply
R8    No bench for the fastest ramp in    Low       ramp_std, a bisection on the ramp      ramp_std_min_us at every corner  Open. The bench is not built yet.
      standard mode                                 time
====  ==================================  ========  =====================================  ===============================  ==========================================

2 Notes
=======

Exchanging the two preset capacitors alone does not make the keeper power up
set on the 100 us ramp of the idd bench, because the latch's own DC skew holds
it reset at slow ramps. That slip shows on the 1 us ramp instead, where the
latch output reaches 1.14 V at ss_cold, and is planted as a second fault
(preset_caps_reversed) against on_peak. The fault
against startup_std exchanges ``on`` and ``on_b`` at the restorer, which
reverses the preset as the driver sees it.
