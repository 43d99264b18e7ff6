include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "butterworth_shape"
figure = "filter_ac.butterworth_deviation_db"
max = 0.25
unit = "dB"
about = "largest gain error against a Butterworth at the measured cutoff"
