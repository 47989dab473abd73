include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "noise"
about = "sequencer testbench failures"
figure = "noise.rms_uv"
max = 0
