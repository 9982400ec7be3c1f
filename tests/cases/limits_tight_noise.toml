# frontend12 limits with the noise row tightened to 20 uVrms, a test case of an infeasible sizing

kind = "analog"
kit = "sky130"

# Corners
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "tt_cold"
process = "tt"
vdd = 1.8
temp = -40

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 1.8
temp = 125

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.8
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.8
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.8
temp = 125
res = "low"
cap = "low"

# Binding rows
[[spec]]
name = "settling"
figure = "settling.error_lsb"
max = 0.5
unit = "LSB"
about = "acquisition error 200 ns after a full-scale differential step, worst of both directions"

[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = -70
unit = "dBc"
about = "THD of the held samples, 1.4 Vpp differential near 100 kHz, 1 MS/s"

[[spec]]
name = "pedestal"
figure = "pedestal.span_mv"
max = 0.78
unit = "mV"
about = "signal-dependent pedestal, input-referred, max minus min across the input range"

[[spec]]
name = "pedestal_mismatch"
figure = "pedestal.span_mv"
max = 0.78
unit = "mV"
samples = 40
about = "the pedestal row over 40 fixed-seed mismatch samples"

[[spec]]
name = "noise"
figure = "noise.noise_uvrms"
max = 20
unit = "uVrms"
corners = ["tt_hot", "ss_hot", "ff_hot"]
reason = "the specification states the noise at the hot corner"
about = "track-mode differential noise integrated to a kT/C figure"

[[spec]]
name = "msb_settling"
figure = "msb.error_lsb"
max = 0.5
unit = "LSB"
about = "differential top-plate error 40 ns after the MSB step, worst of both directions"

[[spec]]
name = "area"
figure = "frontend12.area_um2"
max = 15000
unit = "um2"
about = "0.015 mm2 for the whole front end"

# Stretch rows
[[spec]]
name = "thd_stretch"
figure = "thd.thd_dbc"
max = -80
unit = "dBc"
stretch = true
about = "THD at 1.4 Vpp differential near 100 kHz"

[[spec]]
name = "thd_490k"
figure = "thd490.thd_dbc"
max = -70
unit = "dBc"
stretch = true
about = "THD at 1.4 Vpp differential near 490 kHz"
