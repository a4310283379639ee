# railclamp

railclamp is the VDD-to-VSS ESD clamp of the 1.2 V core domain in IHP SG13G2. A
30 ns RC detects the edge of a discharge and turns on 6400 um of thick-oxide
NMOS between the rails, at once through 12 pF of cap_cmim from VDD to the
array gate and then through a keeper latch and a tapered driver whose last
pull-up is thick oxide. A timer started only by the latch releases it after
about 1 us (fast mode) or 3 us (standard mode). At the release a Schmitt
trigger on the timer gives a reset pulse of a few tens of nanoseconds, which
flips the keeper and clears the timer, and the array gate then falls slowly,
through a resistor in the driver, over several edge time constants, so the
supply recovers without setting the keeper again. Nothing holds the keeper
reset, so a discharge at any moment sets it again and gets a whole on-time,
and the timer is held while the edge detector still sees a discharge. A
slow-path lockout holds the standard-mode detector off until its node has
returned near VSS. All five blocks are drawn, and every row below is
simulated on their extracted layouts. A Python model
(model/railclamp_model.py), fitted at each corner from block simulations,
gives the leakage against temperature, the clamp voltage against current, the
on-times and the peak VDD under the 1 A pulse, and doc/datasheet.rst is the
datasheet.

## Block diagram

The signal path runs from the rail edge to the gate of the clamp array.

```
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
```

The blocks and ports are listed in the next table.

| Block       | File                      | Ports                                   | Content |
|-------------|---------------------------|-----------------------------------------|---------|
| detector    | netlist/detector.spice    | VDD VSS on on_b detb dets sets          | 30 ns and 1 us edge RCs, set PMOS and set NMOS |
| restorer    | netlist/restorer.spice    | VDD VSS on on_b gate tmr tmrx dets sets detb | keeper latch with capacitive preset, timer with hold, Schmitt trigger, reset pulse, lockout and hold of sets while the array conducts, delayed gate pull-down |
| driver      | netlist/driver.spice      | VDD VSS on detb gate                    | four-stage taper with a thick-oxide last pull-up, slow-fall resistor, gate hold resistor |
| clamp_unit  | netlist/clamp_unit.spice  | VDD VSS gate                            | 400 um of sg13_hv_nmos, 1.75 pF of cap_cmim across the rail and 0.75 pF from VDD to the gate |
| clamp_array | netlist/clamp_array.spice | VDD VSS gate                            | 16 units on the bus drawn in the macro, typed out by scripts/gen_clamp_array.py |
| mode_switch | netlist/mode_switch.spice | VDD VSS MODE dets sets tmr tmrx         | MODE pull-down, decode, two transmission gates and holds |
| railclamp   | netlist/railclamp.spice   | VDD VSS MODE                            | top level and wire load estimates |
| railclamp (macro) | layout/railclamp.tcl, netlist/railclamp_devices.spice, netlist/railclamp.v | VDD VSS MODE | the whole clamp drawn as one block, its device netlist for LVS, LEF from make lef, Verilog blackbox |

MODE tied to VDD selects fast mode, for supplies that ramp in 1 us. MODE open or
tied to VSS selects standard mode. The pull-down on MODE releases once MODE
reads high, so it draws no current in fast mode.

## Results

The table gives every row of signoff/railclamp.toml with its limit, the worst
figure over the corners it names, and the corner where that falls. The figures
are from the whole sign-off run `signoff run signoff/railclamp.toml` of this
revision (the last step of `make test`), read from
build/signoff/railclamp/spec/values.csv, and rounded to three digits as in
doc/generated/rows.rst. Every block is simulated from its extracted layout
(capacitance only, fingers joined by scripts/merge_fingers.py). The array bus
of netlist/clamp_array.spice is computed from the straps that the macro
draws (layout/bus.txt), and the wiring between blocks stays estimated in
netlist/railclamp.spice. Source `model` marks the figures of the Python model,
from the bench `model`, which fits the model to block simulations at each
corner and runs the whole clamp under the pulse of pulse_1a beside it. Each
1 A pulse comes from a 50 ohm TLP line stepped 52.5 V above its rest level
(0 V unpowered, VDD on a powered clamp), with a linear rise. Rows
from `refires_ontime_fast` down are the project's own, and rows with rsrc sweep
the source resistance of the release bench (0.2, 1, 2, 4, 8 and 24 ohm). The
corner sf_hot (slow NMOS, fast PMOS, 1.32 V, 125 C) is added to the five locked
corners, because the crossings run found the start-up of the gate worst there
(doc/crossings.rst). The row function_hv pulses a clamp settled at 1.32 V
behind 24 ohm at every corner (bench pulse_hv), since the rail then starts
from the top of the supply range and slow transistors turn on latest, and
signoff/function_hv.toml holds the same row at fs_hot, fs_cold and sf_cold. The bench second_pulse runs one clamp a run, a first
pass a mode and then each of its six cases alone. In the fresh-clone run of
`.ci/run` of 767b37a it took 43 s of CPU time at ss_cold and 44 to 49 s for each
of its mismatch samples there, with every core busy, and no case needed the
first-order rerun.

| Row                               | Limit    | Unit | Worst    | Corner                | Source    | Status      |
|-----------------------------------|----------|------|----------|-----------------------|-----------|-------------|
| idd_typ_std                       | <= 200   | nA   | 4.90     | tt                    | extracted | met         |
| idd_typ_fast                      | <= 200   | nA   | 4.35     | tt                    | extracted | met         |
| idd_hot_std                       | <= 5000  | nA   | 861      | ff_hot_rcmax          | extracted | met         |
| idd_hot_fast                      | <= 5000  | nA   | 853      | ff_hot_rcmax          | extracted | met         |
| idd_hot_std_stretch               | <= 1000  | nA   | 861      | ff_hot_rcmax          | extracted | stretch met |
| idd_hot_fast_stretch              | <= 1000  | nA   | 853      | ff_hot_rcmax          | extracted | stretch met |
| peak_1a_std                       | <= 2.8   | V    | 2.06     | ss_hot                | extracted | met         |
| peak_1a_fast                      | <= 2.8   | V    | 2.06     | ss_hot                | extracted | met         |
| peak_vf_std                       | <= 3.3   | V    | 2.90     | ss_hot                | extracted | stretch met |
| peak_vf_fast                      | <= 3.3   | V    | 2.90     | ss_hot                | extracted | stretch met |
| ontime_fast                       | 0.3 to 3 | us   | 2.60     | ss_cold               | extracted | met         |
| ontime_std                        | 1 to 10  | us   | 2.00     | ff_hot                | extracted | met         |
| ramp_fast                         | <= 1     | mA   | 0.134    | ss_cold               | extracted | met         |
| ramp_fast_mismatch                | <= 1     | mA   | 0.111    | tt sample 5           | extracted | met         |
| function_tt                       | <= 2.8   | V    | 2.42     | tt                    | extracted | met         |
| release_tt                        | <= 0.2   | uA   | 0.00490  | tt                    | extracted | met         |
| function                          | <= 2.8   | V    | 2.52     | sf_hot                | extracted | met         |
| release                           | <= 5     | uA   | 0.861    | ff_hot_rcmax          | extracted | met         |
| startup_std                       | <= 100   | mV   | 44.4     | ss_cold               | extracted | met         |
| startup_fast                      | <= 100   | mV   | 44.4     | ss_cold               | extracted | met         |
| model_peak_1a                     | <= 10    | %    | 8.04     | tt                    | model     | met         |
| refires_ontime_fast               | <= 0     |      | 0        | every run             | extracted | met         |
| refires_ontime_std                | <= 0     |      | 0        | every run             | extracted | met         |
| refires_powered                   | <= 0     |      | 0        | every run             | extracted | met         |
| function_hv                       | <= 2.8   | V    | 2.65     | ss_cold               | extracted | met         |
| refires_release_std               | <= 0     |      | 0        | every run             | extracted | met         |
| refires_release_fast              | <= 0     |      | 0        | every run             | extracted | met         |
| refires_release_std_mismatch      | <= 0     |      | 0        | every run             | extracted | met         |
| refires_release_fast_mismatch     | <= 0     |      | 0        | every run             | extracted | met         |
| release_lag_std                   | <= 150   | mV   | 38.9     | ss_cold rsrc=24       | extracted | met         |
| release_lag_fast                  | <= 150   | mV   | 38.8     | ss_cold rsrc=24       | extracted | met         |
| release_lag_powered_std           | <= 150   | mV   | 38.9     | ss_cold rsrc=24       | extracted | met         |
| release_lag_powered_fast          | <= 150   | mV   | 38.8     | ss_cold rsrc=24       | extracted | met         |
| gate_fall_std                     | >= 0.29  | us   | 1.36     | ss_cold rsrc=8        | extracted | met         |
| gate_fall_fast                    | >= 0.29  | us   | 1.36     | ss_cold rsrc=8        | extracted | met         |
| gate_hold_std                     | <= 0.1   | V    | 0.0554   | ss_cold rsrc=24       | extracted | met         |
| gate_hold_fast                    | <= 0.1   | V    | 0.0554   | ss_cold rsrc=24       | extracted | met         |
| second_pulse_std                  | <= 2.8   | V    | 2.48     | sf_hot                | extracted | met         |
| second_pulse_fast                 | <= 2.8   | V    | 2.47     | sf_hot                | extracted | met         |
| pulse_sweep_std                   | <= 2.8   | V    | 2.25     | sf_hot                | extracted | met         |
| pulse_sweep_firings_std           | <= 2     |      | 2.00     | every run             | extracted | met         |
| pulse_sweep_fast                  | <= 2.8   | V    | 2.25     | sf_hot                | extracted | met         |
| pulse_sweep_firings_fast          | <= 2     |      | 2.00     | every run             | extracted | met         |
| pulse_sweep_std_mismatch          | <= 2.8   | V    | 2.15     | ff_hot_rcmax sample 9 | extracted | met         |
| pulse_sweep_firings_std_mismatch  | <= 2     |      | 2.00     | every run             | extracted | met         |
| pulse_sweep_fast_mismatch         | <= 2.8   | V    | 2.23     | ff_hot_rcmax sample 9 | extracted | met         |
| pulse_sweep_firings_fast_mismatch | <= 2     |      | 2.00     | every run             | extracted | met         |
| on_peak                           | <= 100   | mV   | 46.7     | ss_cold               | extracted | met         |
| glitch_step_fast                  | <= 1     | mA   | 0.0223   | ff_hot_rcmax          | extracted | met         |
| glitch_step_std                   | <= 1     | mA   | 0.0224   | ff_hot_rcmax          | extracted | met         |
| glitch_step_fast_mismatch         | <= 1     | mA   | 0.0175   | ff_hot sample 13      | extracted | met         |
| glitch_step_std_mismatch          | <= 1     | mA   | 0.0176   | ff_hot sample 4       | extracted | met         |
| glitch_brown_fast                 | <= 1     | mA   | 0.0858   | ss_cold               | extracted | met         |
| glitch_brown_std                  | <= 1     | mA   | 0.00441  | ff_hot_rcmax          | extracted | met         |
| glitch_mode_up                    | <= 1     | mA   | 0.0211   | ss_cold               | extracted | met         |
| glitch_mode_down                  | <= 1     | mA   | 0.101    | ff_hot                | extracted | met         |
| glitch_mode_release               | <= 1     | mA   | 4.35e-05 | ss_cold               | extracted | met         |
| model_leak                        | <= 25    | %    | 4.72     | ss_hot                | model     | met         |
| model_peak_std                    | <= 2.8   | V    | 2.11     | sf_hot                | model     | met         |
| model_peak_fast                   | <= 2.8   | V    | 2.11     | sf_hot                | model     | met         |
| ramp_std                          | <= 20    | us   | 3.81     | ff_hot_rcmax          | extracted | met         |
| ramp_fast_min                     | <= 1     | us   | 0.196    | ff_hot_rcmax          | extracted | met         |

The stretch rows peak_vf_std and peak_vf_fast hold on the unpowered clamp. A
clamp powered behind 24 ohm misses their 3.3 V.

Each drawn block also has a configuration of its own (signoff/BLOCK.toml), of
kind analog, with zero DRC errors, an LVS match and one row on the block alone
at tt, ss_cold and ff_hot on its extracted layout. The next table gives the
drawn blocks with the worst figure of that row, from the same `make test`.

| Block       | Size, um      | Row                            | Limit        | Worst     | Corner  |
|-------------|---------------|--------------------------------|--------------|-----------|---------|
| clamp_unit  | 124.0 x 24.0  | VDD at 62.5 mA, gate on VDD    | <= 2.2 V     | 1.77 V    | ss_cold |
| detector    | 85.1 x 77.2   | detb time constant             | 15 to 60 ns  | 58.1 ns   | ss_cold |
| driver      | 81.0 x 52.6   | gate rise into 15 pF           | <= 20 ns     | 6.29 ns   | ss_cold |
| restorer    | 156.0 x 119.6 | timer on-time, fast mode       | 0.3 to 3 us  | 0.541 us  | ff_hot  |
| mode_switch | 31.9 x 22.8   | tmrx behind tmr, standard mode | <= 50 mV     | 43.3 mV   | ss_cold |

The whole clamp is also drawn as one macro, cell railclamp (layout/railclamp.tcl,
307.5 x 384.0 um), with the 16 units abutted in a column and the four control
blocks beside its gate end. The gate bus is fed from the driver at both ends of
the column, and the rails are the units' TopMetal1 (VDD) and TopMetal2 (VSS)
straps. The strap sizes are kept in layout/bus.txt, which the script reads.
Its configuration, signoff/railclamp_macro.toml, matches the layout against
netlist/railclamp_devices.spice (the blocks and the array of
`scripts/gen_clamp_array.py --devices`, without wire loads) and holds two
rows on the extracted macro, its settled supply current in the worst of both
modes and the 1 A pulse of bench pulse_hv on the clamp settled at 1.32 V
(macro_function_hv), which sees the drawn wiring between the blocks but no
wire resistance.
`make lef` writes its LEF abstract (build/lef/railclamp.lef) from the GDS with
Magic's LEF writer, and the configuration's lef check compares it with the
layout. A planted fault (tests/faults/macro_unit_missing.patch, the column one
unit short) must fail its LVS. In a `signoff run signoff/railclamp_macro.toml`
of this revision it passed with zero DRC errors, an LVS match, the LEF
checked, the fault caught, 4.94 nA at tt, 0.401 nA at ss_cold and 855 nA at
ff_hot against 5000 nA, and a powered peak of 2.67 V at ss_cold (2.57 V at
tt, 2.44 V at ff_hot) against 2.8 V. scripts/gen_clamp_array.py
computes each bus resistor of netlist/clamp_array.spice from the same table,
the kit's largest sheet resistance at 125 C times the squares drawn, so the
leaf-block rows simulate the drawn bus (doc/datasheet.rst, section 8).

The pictures of the layouts are in doc/plots/layout_*.png. The project's own
rule script (layout/rules.py) finds no LU.b or wide-metal spacing violation in
any of them, nor in the macro.

## Use

Two commands do all the set-up on a fresh machine, from the repository root:

- `make sim` creates a Python virtual environment in build/venv and installs requirements.txt into it, draws and extracts the five blocks, then runs every bench at tt on their extraction without mismatch samples (second_pulse, the model and the ramp search included) in one call of `signoff sim`, so that the benches share the cores. It prints the rows it judges, and fails if a bench fails or a row is missed or left without a figure.
- `make test` draws and extracts the five blocks and the macro, runs the project's own tests, the layout rule script and the Icarus elaboration of the Verilog blackbox, then `signoff run` on each block's configuration, on the macro's, on signoff/function_hv.toml and on signoff/railclamp.toml over every corner, mismatch run and planted fault, checks that the datasheet's generated tables equal those of that run, and prints signoff/pending.

The environment is made by `make setup` (part of both) with `python3 -m venv`, from the Python named by `PYTHON` (default `python3`), so a stock system Python such as `make sim PYTHON=/usr/bin/python3` serves. Debian needs its python3-venv package for that, which .ci/run installs when it is missing. Every script, and every `python3` that signoff starts for a bench, then runs in build/venv, and the klayout module comes from the same environment. In a fresh clone of e5f4722, `make setup` and then `make sim` with `PYTHON=/usr/bin/python3` (Python 3.13), no PYTHON_EXE and no other Python on PATH passed, `make sim` in 50 s.

After `make test`, `make datasheet` writes the datasheet's tables (doc/generated/) and plots (doc/plots/) from that run.

The other targets are listed in the next table.

| Target            | Result |
|-------------------|--------|
| make layout       | build/layout/BLOCK.gds from layout/BLOCK.tcl, build/merged/BLOCK.spice, the extraction that the rows simulate, and the macro build/layout/railclamp.gds |
| make rules        | LU.b and the wide-metal spacing rules measured on every drawn GDS by layout/rules.py |
| make layout-plots | doc/plots/layout_BLOCK.png |
| make verilog      | elaborates the blackbox netlist/railclamp.v with Icarus, one clamp in each mode (tests/cases/railclamp_top.v); part of make test |
| make crossings    | every bench but pulse_vf at the crossing corners of signoff/crossings.toml (doc/crossings.rst), outside CI |
| make datasheet    | doc/generated/*.rst and doc/plots/ds_*.png from the last whole sign-off run, by scripts/datasheet.py |
| make char         | leakage and drive per um of the kit's MOS devices, bench devices of signoff/char.toml (doc/device_choice.rst) |
| make set-trip     | set trip point of the latch against VDD, bench set_trip of signoff/char.toml (doc/set_trip.rst) |
| make coupling     | sweep of the coupling capacitor from VDD to the array gate, 6 to 20 pF in the units or beside the driver, bench coupling of signoff/char.toml (doc/stretch.rst) |
| make hold         | sweep of the restorer's gate pull-down (40 to 2 um), each with and without a release by the discharge edge, bench hold of signoff/char.toml (doc/stretch.rst section 6) |
| make leakage      | settled supply current of each block in both modes at ff_hot_rcmax and tt beside the standby budget, bench leakage of signoff/char.toml (doc/datasheet.rst section 3.1) |
| make profile      | run time of every simulation and tool run of the last make sim and make test, by configuration and bench, by scripts/cpu_profile.py (doc/profile.rst) |

The project needs `signoff`, the installed sign-off command, together with
ngspice, Magic, the klayout Python module and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that fails is listed in signoff/pending,
which holds every row and part not met or not built yet. The clamp has no
clocked logic (the mode decode is two static inverters), so the check's logic
items (self-checking logic bench, reset test and place-and-route flow) have
nothing to act on and do not apply.

The last whole run of `.ci/run`, in a fresh clone of 299a763 with an empty
HOME, passed in 1837 s (30 min 37 s) on 8 cores, with `make sim` first and
then `make test`, every configuration at SIGNOFF PASS and the datasheet
tables in agreement. The processor time of every process that the run
started was 10435 s, each ngspice run on one thread, against 4362 s for the
run of 00953fd. Each bench took 2.3 to 2.9 times its time in doc/profile.rst,
and the glitch deck at tt, run alone once more after it, took 45.6 s on the
clamp of ee15df5 and 47.5 s on this one, so most of the growth was the
machine's speed that day rather than the circuit.
doc/profile.rst gives the time of the run of 767b37a by
configuration and bench, from `make profile`, which .ci/run prints at its end.

## Documents

| File                    | Content |
|-------------------------|---------|
| doc/datasheet.rst       | the datasheet: function, pins and modes, every row of the run, ramps, on-time and release, model, layout, integration |
| doc/design_review.rst   | reviewed faults of the plan and the first cut, fixes and status |
| doc/stretch.rst         | the attempts at each stretch row, the turn-on paths measured for them, the coupling sweep and the gate hold sweep |
| doc/failures.rst        | design failures met so far, with cause and fix |
| doc/crossings.rst       | the whole clamp at the crossings of the ranges |
| doc/device_choice.rst   | oxide and length of the array and the driver's last stage, and the turn-on path |
| doc/set_trip.rst        | set trip point of the latch against VDD |
| doc/profile.rst         | run time of the whole check by configuration and bench, and the step limits of the benches |
