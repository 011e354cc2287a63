include = "cases/datasheet_limits.toml"

[[spec]]
name = "loop_error_sigma"
about = "Loop amplitude error before trim, over mismatch"
figure = "amplitude.error_mv"
max = 8
unit = "mV"
at = {vin = 0.02}
samples = 20
statistic = "sigma"
