include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "sequencer_bench"
about = "sequencer testbench failures"
figure = "sequencer.failures"
max = 0
