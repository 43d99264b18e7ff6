include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "butterworth_shape"
figure = "filter_ac.butterworth_deviation_db"
max = 0.25
unit = "dB"
about = "largest gain error against a Butterworth at the measured cutoff"

[[spec]]
name = "model_cutoff_made_up"
figure = "model.fc_error_pct"
max = 3
unit = "%"
about = "model against transistors"
