[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[spec]]
name = "cutoff"
figure = "filter_ac.fc_mhz"
min = 1.88
max = 2.12
unit = "MHz"
about = "-3 dB frequency, best trim code"

[[spec]]
name = "cutoff_mismatch"
figure = "filter_ac.fc_mhz"
min = 1.88
max = 2.12
unit = "MHz"
samples = 3
about = "-3 dB frequency, each mismatch sample"

[[spec]]
name = "noise"
figure = "filter_noise.vn_uvrms"
max = 80
unit = "uVrms"
about = "|vn| integrated 1 kHz to 10 MHz"

[[spec]]
name = "noise_stretch"
figure = "filter_noise.vn_uvrms"
max = 60
unit = "uVrms"
stretch = true

[[spec]]
name = "thd"
figure = "filter_thd.thd_db"
min = -150
max = -50
unit = "dB"
about = "THD with 0.4 Vpp at OUT at 200 kHz, best trim code"

[[spec]]
name = "supply_current"
figure = "idle.idd_ma"
max = 1.5
unit = "mA"
corners = ["tt"]
reason = "made up for the tests: a row measured at tt alone"
about = "VDD current after start-up"
