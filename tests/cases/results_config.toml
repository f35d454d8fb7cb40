# Three rows of the locked limits, for the results table tests
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 105

[[spec]]
name = "amplitude_150"
figure = "loop150.amp_err_pct"
min = -10
max = 10
unit = "%"

[[spec]]
name = "setpoint_mismatch"
figure = "setpoint.err_pct"
max = 3
unit = "%"

[[spec]]
name = "slow_ramp_150"
figure = "loop150.settle_us"
max = 600
unit = "us"

[[spec]]
name = "setpoint_step_150_tt"
figure = "step150.step_overshoot_pct"
max = 25
unit = "%"

[[spec]]
name = "setpoint_step_150_slow"
figure = "step150.step_overshoot_pct"
max = 25
unit = "%"

[[spec]]
name = "tia_hd3_500"
figure = "loop500.hd3_dbc"
max = -40
unit = "dBc"

[[spec]]
name = "model_agreement"
figure = "model.amp_match_pct"
max = 5
unit = "%"
