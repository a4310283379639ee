# ----------------------------------------------------------------------------
# limits.toml  made-up limits of the datasheet test run
# ----------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.08
temp    = 125

[[spec]]
name    = "idd_typ_std"
about   = "Settled supply current, standard mode, typical"
figure  = "idd.idd_std_na"
max     = 200
unit    = "nA"
corners = ["tt"]

[[spec]]
name   = "peak_1a_std"
about  = "Peak VDD, 1 A pulse, standard mode"
figure = "pulse_1a.vdd_peak_std_v"
max    = 2.8
unit   = "V"

[[spec]]
name    = "peak_vf_std"
about   = "Peak VDD, 1 A pulse of 0.2 ns rise, standard mode, stretch"
figure  = "pulse_vf.vdd_peak_std_v"
max     = 3.3
unit    = "V"
stretch = true

[[spec]]
name   = "ontime_fast"
about  = "On-time, fast mode"
figure = "ontime.ontime_fast_us"
min    = 0.3
max    = 3
unit   = "us"

[[spec]]
name   = "ontime_std"
about  = "On-time, standard mode"
figure = "ontime.ontime_std_us"
min    = 1
max    = 10
unit   = "us"
