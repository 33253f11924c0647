[source]
offset = "a run"
cycle = "a run"
input_timing = "a run"

[tt]
offset_sigma_mv = 15.3
cycle_ns = 2.895
