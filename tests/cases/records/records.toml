include = "tests/cases/records/records.limits.toml"

[[spec]]
name = "rise_fall_split"
figure = "rise_fall.split_max_ps"
max = 15
unit = "ps"
about = "fall minus rise delay at the sampler input"
