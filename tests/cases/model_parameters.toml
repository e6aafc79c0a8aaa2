# Model parameters as printed by the model bench, a section for each run, written by
# tests/cases/record_model.py from these runs:
#   signoff sim signoff/culmen_count.toml model --corner tt --out build/model_tt
#   signoff sim signoff/culmen_count.toml model --corner ff_hot --out build/model_ff_hot
# commit f8fbdac
# The runs were made on an uncommitted copy of the tree that was then committed unchanged in the files
# that the model bench reads, as f8fbdac.

[tt]
model_q_fc = 74.3174
model_cf_ff = 458.234
model_vth_v = 0.801119
model_gain = 7838.58
model_offset_uv = -6.13042
model_vint_low_v = 0.06968
model_vint_high_v = 1.75942
model_vint_fit_low_v = 0.388936
model_vint_fit_high_v = 1.0633
model_delay_ns = 25.0916
model_hysteresis_mv = 2.78096
model_trip_centre_v = 0.799166
model_leak_pa = -0.098035
model_static_leak_pa = -0.0206368
model_temp_c = 27

[tt_temp_85]
model_q_fc = 74.3986
model_cf_ff = 458.156
model_vth_v = 0.803191
model_gain = 6502.3
model_offset_uv = 3.25527
model_vint_low_v = 0.0914126
model_vint_high_v = 1.74304
model_vint_fit_low_v = 0.390804
model_vint_fit_high_v = 1.06558
model_delay_ns = 26.5497
model_hysteresis_mv = 3.21665
model_trip_centre_v = 0.800832
model_leak_pa = -0.108942
model_static_leak_pa = -0.0667136
model_temp_c = 85

[ff_hot]
model_q_fc = 65.2995
model_cf_ff = 393.009
model_vth_v = 0.806012
model_gain = 5981.51
model_offset_uv = 22.3129
model_vint_low_v = 0.0979517
model_vint_high_v = 1.91738
model_vint_fit_low_v = 0.389859
model_vint_fit_high_v = 1.07216
model_delay_ns = 26.0129
model_hysteresis_mv = 3.63721
model_trip_centre_v = 0.802519
model_leak_pa = -0.133893
model_static_leak_pa = -0.295359
model_temp_c = 85

[ff_hot_temp_85]
model_q_fc = 65.2995
model_cf_ff = 393.009
model_vth_v = 0.806012
model_gain = 5981.51
model_offset_uv = 22.3129
model_vint_low_v = 0.0979517
model_vint_high_v = 1.91738
model_vint_fit_low_v = 0.389859
model_vint_fit_high_v = 1.07216
model_delay_ns = 26.0129
model_hysteresis_mv = 3.63721
model_trip_centre_v = 0.802519
model_leak_pa = -0.133893
model_static_leak_pa = -0.295359
model_temp_c = 85
