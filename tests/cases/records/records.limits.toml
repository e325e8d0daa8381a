# Rows of the results tables' test, written like the specification's

kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test rows only"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "prbs_typical"
figure = "lane.errors"
max = 0
corners = ["typical"]
reason = "the first lane is closed at the typical corner"
unit = "errors"
about = "PRBS7 errors at 2 Gb/s, typical corner"

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 250
corners = ["slow"]
reason = "the specification sets the RX-pad eye at the slow corner"
unit = "mV"
about = "RX-pad eye height at the best instant"

[[spec]]
name = "pullup_impedance"
figure = "zcal.pullup_ohm"
min = 27
max = 33
samples = 3
unit = "ohm"
about = "driver pull-up impedance after calibration"

[[spec]]
name = "deskew_step"
figure = "deskew.step_max_ps"
max = 15
unit = "ps"
about = "largest deskew step"

[[spec]]
name = "sampler_offset"
figure = "sampler.offset_mv"
min = -25
max = 25
samples = 3
statistic = "3sigma"
unit = "mV"
about = "StrongARM input-referred offset"

[[spec]]
name = "energy"
figure = "power.energy_pj_per_bit"
max = 20
corners = ["typical"]
reason = "the specification sets energy at the typical corner"
unit = "pJ/bit"
about = "energy per bit"

[[spec]]
name = "margin_early"
figure = "model.margin_early_ui"
min = 0.15
unit = "UI"
about = "model margin before the sampling point"

[[spec]]
name = "wake"
figure = "model.wake_word_clocks"
max = 8
stretch = true
unit = "word clocks"
about = "idle exit to error-free data"

[[spec]]
name = "setup_slack_slow"
figure = "flow.setup_slack_slow_ns"
min = 0
corners = ["typical"]
reason = "the flow times its own slow and fast corners in one run"
unit = "ns"
