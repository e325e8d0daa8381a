include = "tests/cases/records/records.limits.toml"

[[spec]]
name = "rise_fall_split"
figure = "rise_fall.split_max_ps"
max = 15
unit = "ps"
about = "fall minus rise delay at the sampler input"

[[spec]]
name = "deskew_step_cold"
figure = "deskew.step_max_ps"
max = 15
corners = ["slow"]
reason = "the step is largest there"
at = {temp = -40}
unit = "ps"
about = "largest deskew step at slow, 1.14 V and -40 C"
