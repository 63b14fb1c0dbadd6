[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 105

[[spec]]
name = "threshold"
figure = "threshold.threshold_mv"
min = 0.3
max = 0.8
unit = "mV"
about = "input threshold"

[[spec]]
name = "threshold_mismatch"
figure = "threshold.threshold_mv"
min = 0.3
max = 0.8
unit = "mV"
samples = 2
corners = ["tt"]
about = "input threshold in mismatch runs"

[[spec]]
name = "ready"
figure = "ready.ready_us"
max = 1000
unit = "us"
about = "enable to ready"

[[spec]]
name = "powerdown_current"
figure = "powerdown.off_na"
max = 200
unit = "nA"
corners = ["fast"]
about = "current with enable low"

[[spec]]
name = "multiplier_offset"
figure = "multiplier.offset_units"
min = -1
max = 1
unit = "trim units"
about = "offset in trim units"

[[spec]]
name = "model_agreement"
figure = "model.threshold_error_pct"
max = 20
unit = "%"
about = "model threshold against the transistors'"
