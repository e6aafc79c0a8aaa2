# Model parameters as printed by the model bench, a section for each run, written by
# tests/cases/record_model.py from these runs:
#   signoff sim signoff/culmen_count.toml model --corner tt --out build/logic_tests/model_tt
#   signoff sim signoff/culmen_count.toml model --corner ff_hot --out build/logic_tests/model_ff_hot
# commit c3eff89
# At the ff_hot run flow/spice_netlist.py held an uncommitted change. The model bench does not read
# it.

[tt]
model_q_fc = 74.3369
model_cf_ff = 458.174
model_vth_v = 0.801119
model_gain = 7837.74
model_offset_uv = -6.13094
model_vint_low_v = 0.06968
model_vint_high_v = 1.75942
model_vint_fit_low_v = 0.388873
model_vint_fit_high_v = 1.06336
model_delay_ns = 25.093
model_hysteresis_mv = 2.78097
model_leak_pa = -0.0161355
model_temp_c = 27

[tt_temp_85]
model_q_fc = 74.4184
model_cf_ff = 458.137
model_vth_v = 0.803191
model_gain = 6500.76
model_offset_uv = 3.25386
model_vint_low_v = 0.0914125
model_vint_high_v = 1.74304
model_vint_fit_low_v = 0.390754
model_vint_fit_high_v = 1.06563
model_delay_ns = 26.5513
model_hysteresis_mv = 3.21659
model_leak_pa = -0.0601496
model_temp_c = 85

[ff_hot]
model_q_fc = 65.3185
model_cf_ff = 392.997
model_vth_v = 0.806011
model_gain = 5979.01
model_offset_uv = 22.3103
model_vint_low_v = 0.0979516
model_vint_high_v = 1.91738
model_vint_fit_low_v = 0.389805
model_vint_fit_high_v = 1.07222
model_delay_ns = 26.0142
model_hysteresis_mv = 3.63718
model_leak_pa = -0.291932
model_temp_c = 85

[ff_hot_temp_85]
model_q_fc = 65.3185
model_cf_ff = 392.997
model_vth_v = 0.806011
model_gain = 5979.01
model_offset_uv = 22.3103
model_vint_low_v = 0.0979516
model_vint_high_v = 1.91738
model_vint_fit_low_v = 0.389805
model_vint_fit_high_v = 1.07222
model_delay_ns = 26.0142
model_hysteresis_mv = 3.63718
model_leak_pa = -0.291932
model_temp_c = 85
