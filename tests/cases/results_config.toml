[[spec]]
name = "delay"
figure = "decision.delay_ns"
max = 300
unit = "ns"
about = "Decision delay"

[[spec]]
name = "offset"
figure = "trim.offset_trimmed_mv"
max = 1.0
samples = 3
unit = "mV"
about = "Offset after trim"

[[spec]]
name = "sigma"
figure = "trim.offset_untrimmed_mv"
statistic = "sigma"
samples = 3
max = 3.3
unit = "mV"
about = "Offset sigma"

[[spec]]
name = "unused"
figure = "noise.total_uv"
min = -1
max = 1
about = "Not in the run"
