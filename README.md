# railclamp

railclamp is the VDD-to-VSS ESD clamp of the 1.2 V core domain in IHP SG13G2. A
30 ns RC detects the edge of a discharge and turns on 6400 um of thick-oxide
NMOS between the rails, at once through a boost PMOS and then through a keeper
latch and a tapered driver. A timer started only by the latch releases it after
about 1 us (fast mode) or 3 us (standard mode), and a lockout keeps the release
step from setting it again. Standby current on the schematic is 11 nA at tt and
2.3 uA at 125 C on the fast corner, from the sign-off run in the table below.

## Block diagram

The signal path runs from the rail edge to the gate of the clamp array.

```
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
```

The blocks and ports are listed in the next table.

| Block       | File                      | Ports                                | Content |
|-------------|---------------------------|--------------------------------------|---------|
| detector    | netlist/detector.spice    | VDD VSS on on_b detb dets sets       | 30 ns and 1 us edge RCs, set PMOS and set NMOS |
| restorer    | netlist/restorer.spice    | VDD VSS on on_b gate tmr tmrx        | keeper latch with capacitive preset, timer, trip and lockout, gate pull-down |
| driver      | netlist/driver.spice      | VDD VSS on detb gate                 | four-stage taper, foot NMOS, boost PMOS |
| clamp_unit  | netlist/clamp_unit.spice  | VDD VSS gate                         | 400 um of sg13_hv_nmos and 2.5 pF of cap_cmim across the rail |
| clamp_array | netlist/clamp_array.spice | VDD VSS gate                         | 16 units on estimated bus wiring, typed out by scripts/gen_clamp_array.py |
| mode_switch | netlist/mode_switch.spice | VDD VSS MODE dets sets tmr tmrx      | MODE pull-down, decode, two transmission gates and holds |
| railclamp   | netlist/railclamp.spice   | VDD VSS MODE                         | top level and wire load estimates |

MODE tied to VDD selects fast mode, for supplies that ramp in 1 us. MODE open or
tied to VSS selects standard mode. The pull-down on MODE releases once MODE
reads high, so it draws no current in fast mode.

## Results

The table gives every row of signoff/railclamp.toml with its limit, the worst
figure over the corners it names, and the corner where that falls. All figures
come from the schematic netlists in ngspice (no block is drawn yet), in the
whole sign-off run `signoff run signoff/railclamp.toml` of this revision, read
from build/signoff/railclamp/spec/values.csv. Rows from `refires_ontime_fast`
down are the project's own. Rows that the specification asks of an extracted
layout are met on the schematic only, and stay open in signoff/pending.

| Row                  | Limit    | Unit | Worst     | Corner                 | Netlist   | Status           |
|----------------------|----------|------|-----------|------------------------|-----------|------------------|
| idd_typ_std          | <= 200   | nA   | 10.68     | tt                     | schematic | met              |
| idd_typ_fast         | <= 200   | nA   | 10.21     | tt                     | schematic | met              |
| idd_hot_std          | <= 5000  | nA   | 2267      | ff_hot_rcmax           | schematic | met              |
| idd_hot_fast         | <= 5000  | nA   | 2260      | ff_hot_rcmax           | schematic | met              |
| idd_hot_std_stretch  | <= 1000  | nA   | 2267      | ff_hot_rcmax           | schematic | missed (stretch) |
| idd_hot_fast_stretch | <= 1000  | nA   | 2260      | ff_hot_rcmax           | schematic | missed (stretch) |
| peak_1a_std          | <= 2.8   | V    | 2.156     | ss_hot                 | schematic | met              |
| peak_1a_fast         | <= 2.8   | V    | 2.156     | ss_hot                 | schematic | met              |
| peak_vf_std          | <= 3.3   | V    | 3.752     | ss_hot                 | schematic | missed (stretch) |
| peak_vf_fast         | <= 3.3   | V    | 3.787     | ss_hot                 | schematic | missed (stretch) |
| ontime_fast          | 0.3 to 3 | us   | 0.7448    | ff_hot                 | schematic | met              |
| ontime_std           | 1 to 10  | us   | 2.49      | ff_hot                 | schematic | met              |
| ramp_fast            | <= 1     | mA   | 0.07428   | ss_cold                | schematic | met              |
| ramp_fast_mismatch   | <= 1     | mA   | 0.07312   | ff_hot_rcmax sample 19 | schematic | met              |
| function_tt          | <= 2.8   | V    | 2.305     | tt                     | schematic | met              |
| release_tt           | <= 0.2   | uA   | 0.01068   | tt                     | schematic | met              |
| function             | <= 2.8   | V    | 2.305     | tt                     | schematic | met              |
| release              | <= 5     | uA   | 2.267     | ff_hot_rcmax           | schematic | met              |
| startup_std          | <= 100   | mV   | 86.35     | ss_cold                | schematic | met              |
| startup_fast         | <= 100   | mV   | 86.36     | ss_cold                | schematic | met              |
| model_peak_1a        | <= 10    | %    | not built |                        |           | pending          |
| refires_ontime_fast  | <= 0     |      | 0         | tt                     | schematic | met              |
| refires_ontime_std   | <= 0     |      | 0         | tt                     | schematic | met              |
| refires_powered      | <= 0     |      | 0         | tt                     | schematic | met              |
| on_peak              | <= 100   | mV   | 15.39     | ff_hot_rcmax           | schematic | met              |
| glitch_step_fast     | <= 1     | mA   | 0.0003986 | ff_hot                 | schematic | met              |
| glitch_step_std      | <= 1     | mA   | 0.0003986 | ff_hot                 | schematic | met              |
| glitch_brown_fast    | <= 1     | mA   | 0.0003487 | ff_hot_rcmax           | schematic | met              |
| glitch_brown_std     | <= 1     | mA   | 0.0003482 | ff_hot_rcmax           | schematic | met              |
| glitch_mode_up       | <= 1     | mA   | 0.0003482 | ff_hot                 | schematic | met              |
| glitch_mode_down     | <= 1     | mA   | 0.0003482 | ff_hot                 | schematic | met              |

The last whole run of `.ci/run`, in a fresh clone with an empty HOME, took 88 s on 8 cores.

## Use

Two commands do all the set-up on a fresh machine, from the repository root:

- `make sim` runs every bench at tt and prints the rows it judges.
- `make test` runs the project's own tests, then `signoff run signoff/railclamp.toml` over every corner, mismatch run and planted fault, and prints signoff/pending.

`make char` measures leakage and drive per um of the kit's MOS devices
(doc/device_choice.rst), and `make set-trip` sweeps the set trip point of the
latch against VDD (doc/set_trip.rst).

The project needs `signoff`, the installed sign-off command, together with
ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails
is listed in signoff/pending, which holds every row and part not met or not
built yet. The clamp has no clocked logic (the mode decode is two static
inverters), so the check's logic items (self-checking logic bench, reset test
and place-and-route flow) have nothing to act on and do not apply.

## Documents

| File                    | Content |
|-------------------------|---------|
| doc/design_review.rst   | reviewed faults of the plan, fixes and status |
| doc/failures.rst        | design failures met so far, with cause and fix |
| doc/device_choice.rst   | oxide and length of the array, driver and boost |
| doc/set_trip.rst        | set trip point of the latch against VDD |
