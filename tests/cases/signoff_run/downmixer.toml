include = "tests/cases/signoff_run/limits.toml"

[[spec]]
name = "q1_vce_peak"
figure = "chip.q1_vce_peak"
max = 1.4
unit = "V"
about = "peak collector-emitter voltage of the LO buffer transistor"
