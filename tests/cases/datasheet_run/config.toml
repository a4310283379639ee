# ----------------------------------------------------------------------------
# config.toml  made-up configuration of the datasheet test run
# ----------------------------------------------------------------------------

include = "tests/cases/datasheet_run/limits.toml"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.32
temp    = 125

[[cell]]
name      = "detector"
schematic = "netlist/detector.spice"
layout    = "build/layout/detector.gds"
extracted = "build/merged/detector.spice"

[[cell]]
name      = "restorer"
schematic = "netlist/restorer.spice"
layout    = "build/layout/restorer.gds"
extracted = "build/merged/restorer.spice"

[[spec]]
name   = "refires_release_std"
about  = "Firings after the first, release, standard mode"
figure = "release.refires_std"
max    = 0
at     = {rsrc = [1, 24]}

[[spec]]
name   = "glitch_mode_down"
about  = "Array current, MODE driven from fast to standard"
figure = "glitch.mode_down_ma"
max    = 1
unit   = "mA"

[[spec]]
name   = "glitch_mode_release"
about  = "Array current, MODE driven from fast to standard after a release"
figure = "glitch.mode_release_ma"
max    = 1
unit   = "mA"

[[spec]]
name    = "ramp_fast_mismatch"
about   = "Peak clamp current, fast mode, 1 us ramp, under mismatch"
figure  = "ramp_fast.iclamp_peak_ma"
max     = 1
unit    = "mA"
samples = 2
corners = ["tt"]

[[spec]]
name   = "model_peak_std"
about  = "Peak VDD, 1 A pulse, standard mode, by the model"
figure = "model.model_vdd_peak_std_v"
max    = 2.8
unit   = "V"

[[spec]]
name   = "ramp_std"
about  = "Fastest standard-mode power-up ramp"
figure = "ramp_std.ramp_std_min_us"
max    = 20
unit   = "us"
