kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -20

[[spec]]
name = "conversion_gain"
figure = "chip.gain_db"
min = -4
unit = "dB"
about = "conversion gain"

[[spec]]
name = "replica_error"
figure = "trim.replica_error_pct"
min = -20
max = 20
unit = "%"
samples = 2

[[spec]]
name = "input_compression"
figure = "model.icp1_dbm"
min = -8
unit = "dBm"
about = "input 1 dB compression point, on the model"

[[spec]]
name = "ctrl_bench_failures"
figure = "ctrl.failures"
max = 0
corners = ["tt"]
