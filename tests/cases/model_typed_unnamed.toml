[source]
offset = "a run"
cycle = ""
input_timing = "a run"

[tt]
offset_sigma_mv = 15.3
cycle_ns = 2.895
setup_a_ns = 0.109
hold_a_ns = 0.016
setup_d_ns = 0.125
hold_d_ns = -0.031
setup_wen_ns = 0.109
hold_wen_ns = 0.016
setup_cen_ns = 0.000
hold_cen_ns = 0.047
setup_tm_ns = 0.062
hold_tm_ns = 0.016
