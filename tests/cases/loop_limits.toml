kind = "models"

[[spec]]
name = "loop_typical"
figure = "loop150.amp_err_pct"
min = -10
max = 10
corners = ["tt"]

[[spec]]
name = "amplitude_150"
figure = "loop150.amp_err_pct"
min = -10
max = 10

[[spec]]
name = "amplitude_500"
figure = "loop500.amp_err_pct"
min = -10
max = 10

[[spec]]
name = "settling_150"
figure = "loop150.settle_us"
max = 600

[[spec]]
name = "settling_500"
figure = "loop500.settle_us"
max = 600
