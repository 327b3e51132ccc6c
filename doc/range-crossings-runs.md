# Range-crossing runs

Written by `make crossings` with the drawn and extracted core; each line is one signoff sim run of sweeps/crossings.toml.

```
conv ss_cold_hv frf=2300000000.0 prf=-30: cg_db=10.86, cg_settle_db=0.0048, if_cm_2lo_mv=14.888
conv ss_cold_hv frf=5800000000.0 prf=-30: cg_db=6.2066, cg_settle_db=0.0011, if_cm_2lo_mv=8.0098
conv ff_cold_lv frf=2300000000.0 prf=-30: cg_db=8.344, cg_settle_db=0.0029, if_cm_2lo_mv=13.754
conv ff_cold_lv frf=5800000000.0 prf=-30: cg_db=4.6226, cg_settle_db=-0.0006, if_cm_2lo_mv=7.6754
conv ss_hot_pwcs frf=2300000000.0 prf=-30: cg_db=8.1788, cg_settle_db=0.0031, if_cm_2lo_mv=15.187
conv ss_hot_pwcs frf=5800000000.0 prf=-30: cg_db=3.2608, cg_settle_db=-0.0024, if_cm_2lo_mv=8.1764
conv ff_cold_pwcs frf=2300000000.0 prf=-30: cg_db=10.699, cg_settle_db=0.0098, if_cm_2lo_mv=14.242
conv ff_cold_pwcs frf=5800000000.0 prf=-30: cg_db=6.679, cg_settle_db=0.0035, if_cm_2lo_mv=7.9497
conv ff_cold_rwcs frf=2300000000.0 prf=-30: cg_db=10.549, cg_settle_db=0.0039, if_cm_2lo_mv=15.449
conv ff_cold_rwcs frf=5800000000.0 prf=-30: cg_db=6.5866, cg_settle_db=-0.0015, if_cm_2lo_mv=8.4408
review_lo ss_cold_hv frf=2300000000.0: lo_peak_p_v=0.4273, lo_peak_n_v=0.4522, vref_vgq_v=0.2043, lo_peak_margin_v=0.1229, lo_balance_db=-0.7888, lo_phase_error_deg=2.8804, lo_harmonic_pct=1.961, duty_ratio=0.4782
review_lo ss_cold_hv frf=5800000000.0: lo_peak_p_v=0.3873, lo_peak_n_v=0.4421, vref_vgq_v=0.2048, lo_peak_margin_v=0.0825, lo_balance_db=-1.3727, lo_phase_error_deg=1.4119, lo_harmonic_pct=2.6092, duty_ratio=0.5287
review_lo ff_cold_lv frf=2300000000.0: lo_peak_p_v=0.3657, lo_peak_n_v=0.3498, vref_vgq_v=0.1683, lo_peak_margin_v=0.0816, lo_balance_db=0.2113, lo_phase_error_deg=1.484, lo_harmonic_pct=1.5543, duty_ratio=0.481
review_lo ff_cold_lv frf=5800000000.0: lo_peak_p_v=0.3433, lo_peak_n_v=0.3331, vref_vgq_v=0.1684, lo_peak_margin_v=0.0647, lo_balance_db=0.0882, lo_phase_error_deg=4.8202, lo_harmonic_pct=2.1136, duty_ratio=0.5056
review_lo ss_hot_pwcs frf=2300000000.0: lo_peak_p_v=0.4964, lo_peak_n_v=0.4391, vref_vgq_v=0.2048, lo_peak_margin_v=0.1343, lo_balance_db=0.3645, lo_phase_error_deg=2.0151, lo_harmonic_pct=5.1393, duty_ratio=0.4664
review_lo ss_hot_pwcs frf=5800000000.0: lo_peak_p_v=0.4502, lo_peak_n_v=0.4387, vref_vgq_v=0.2054, lo_peak_margin_v=0.1333, lo_balance_db=-0.2341, lo_phase_error_deg=4.2128, lo_harmonic_pct=2.8939, duty_ratio=0.4681
review_lo ff_cold_pwcs frf=2300000000.0: lo_peak_p_v=0.4269, lo_peak_n_v=0.4496, vref_vgq_v=0.2056, lo_peak_margin_v=0.1213, lo_balance_db=-0.5217, lo_phase_error_deg=4.7805, lo_harmonic_pct=3.5548, duty_ratio=0.4816
review_lo ff_cold_pwcs frf=5800000000.0: lo_peak_p_v=0.3871, lo_peak_n_v=0.4422, vref_vgq_v=0.206, lo_peak_margin_v=0.0812, lo_balance_db=-1.2669, lo_phase_error_deg=2.2267, lo_harmonic_pct=3.8096, duty_ratio=0.532
review_lo ff_cold_rwcs frf=2300000000.0: lo_peak_p_v=0.42, lo_peak_n_v=0.4175, vref_vgq_v=0.2062, lo_peak_margin_v=0.1114, lo_balance_db=-0.0129, lo_phase_error_deg=1.5029, lo_harmonic_pct=3.0864, duty_ratio=0.4938
review_lo ff_cold_rwcs frf=5800000000.0: lo_peak_p_v=0.384, lo_peak_n_v=0.3996, vref_vgq_v=0.2064, lo_peak_margin_v=0.0775, lo_balance_db=-0.4511, lo_phase_error_deg=0.5681, lo_harmonic_pct=3.053, duty_ratio=0.5376
stab ss_cold_hv: pm_deg=120.6, crossover_ghz=0.884, loop_gain_1g14_db=-1.6893, loop_gain_2g89_db=-7.2629
stab ff_cold_lv: pm_deg=117.09, crossover_ghz=0.9894, loop_gain_1g14_db=-0.992, loop_gain_2g89_db=-7.5817
stab ss_hot_pwcs: pm_deg=122.53, crossover_ghz=0.792, loop_gain_1g14_db=-2.3785, loop_gain_2g89_db=-8.0974
stab ff_cold_pwcs: pm_deg=119.41, crossover_ghz=0.908, loop_gain_1g14_db=-1.5523, loop_gain_2g89_db=-7.3425
stab ff_cold_rwcs: pm_deg=117.17, crossover_ghz=0.9167, loop_gain_1g14_db=-1.546, loop_gain_2g89_db=-7.8222
current ss_cold_hv: idd_ma=3.1393
current ff_cold_lv: idd_ma=3.275
current ss_hot_pwcs: idd_ma=2.9718
current ff_cold_pwcs: idd_ma=3.4749
current ff_cold_rwcs: idd_ma=3.4657
```
