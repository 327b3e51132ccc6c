# Range-crossing runs

Written by `make crossings` with the drawn and extracted core; each line is one signoff sim run of sweeps/crossings.toml.

```
conv ss_cold_hv frf=2300000000.0 prf=-30: cg_db=10.807, cg_settle_db=0.0048, if_cm_2lo_mv=13.407
conv ss_cold_hv frf=5800000000.0 prf=-30: cg_db=6.1562, cg_settle_db=0.0015, if_cm_2lo_mv=7.2165
conv ff_cold_lv frf=2300000000.0 prf=-30: cg_db=8.311, cg_settle_db=0.0029, if_cm_2lo_mv=12.431
conv ff_cold_lv frf=5800000000.0 prf=-30: cg_db=4.5953, cg_settle_db=-0.0008, if_cm_2lo_mv=6.9404
conv ss_hot_pwcs frf=2300000000.0 prf=-30: cg_db=8.1301, cg_settle_db=0.003, if_cm_2lo_mv=13.686
conv ss_hot_pwcs frf=5800000000.0 prf=-30: cg_db=3.212, cg_settle_db=-0.0027, if_cm_2lo_mv=7.368
conv ff_cold_pwcs frf=2300000000.0 prf=-30: cg_db=10.649, cg_settle_db=0.0098, if_cm_2lo_mv=12.816
conv ff_cold_pwcs frf=5800000000.0 prf=-30: cg_db=6.6348, cg_settle_db=0.0037, if_cm_2lo_mv=7.1575
conv ff_cold_rwcs frf=2300000000.0 prf=-30: cg_db=10.508, cg_settle_db=0.0039, if_cm_2lo_mv=13.963
conv ff_cold_rwcs frf=5800000000.0 prf=-30: cg_db=6.55, cg_settle_db=-0.0018, if_cm_2lo_mv=7.6316
review_lo ss_cold_hv frf=2300000000.0: lo_peak_p_v=0.4275, lo_peak_n_v=0.4523, vref_vgq_v=0.2043, lo_peak_margin_v=0.1231, lo_balance_db=-0.7893, lo_phase_error_deg=2.8748, lo_harmonic_pct=1.9608, duty_ratio=0.478
review_lo ss_cold_hv frf=5800000000.0: lo_peak_p_v=0.3877, lo_peak_n_v=0.4423, vref_vgq_v=0.2048, lo_peak_margin_v=0.083, lo_balance_db=-1.3729, lo_phase_error_deg=1.4291, lo_harmonic_pct=2.6625, duty_ratio=0.5281
review_lo ff_cold_lv frf=2300000000.0: lo_peak_p_v=0.3659, lo_peak_n_v=0.35, vref_vgq_v=0.1683, lo_peak_margin_v=0.0817, lo_balance_db=0.2113, lo_phase_error_deg=1.4883, lo_harmonic_pct=1.5554, duty_ratio=0.4808
review_lo ff_cold_lv frf=5800000000.0: lo_peak_p_v=0.3434, lo_peak_n_v=0.3332, vref_vgq_v=0.1684, lo_peak_margin_v=0.0648, lo_balance_db=0.0889, lo_phase_error_deg=4.8319, lo_harmonic_pct=2.1587, duty_ratio=0.5054
review_lo ss_hot_pwcs frf=2300000000.0: lo_peak_p_v=0.4966, lo_peak_n_v=0.4392, vref_vgq_v=0.2048, lo_peak_margin_v=0.1344, lo_balance_db=0.365, lo_phase_error_deg=2.0099, lo_harmonic_pct=5.1416, duty_ratio=0.4663
review_lo ss_hot_pwcs frf=5800000000.0: lo_peak_p_v=0.4505, lo_peak_n_v=0.4389, vref_vgq_v=0.2054, lo_peak_margin_v=0.1335, lo_balance_db=-0.2326, lo_phase_error_deg=4.2268, lo_harmonic_pct=2.8964, duty_ratio=0.4679
review_lo ff_cold_pwcs frf=2300000000.0: lo_peak_p_v=0.4271, lo_peak_n_v=0.4498, vref_vgq_v=0.2056, lo_peak_margin_v=0.1215, lo_balance_db=-0.5222, lo_phase_error_deg=4.7743, lo_harmonic_pct=3.5679, duty_ratio=0.4814
review_lo ff_cold_pwcs frf=5800000000.0: lo_peak_p_v=0.3881, lo_peak_n_v=0.443, vref_vgq_v=0.206, lo_peak_margin_v=0.0821, lo_balance_db=-1.2668, lo_phase_error_deg=2.2077, lo_harmonic_pct=3.8325, duty_ratio=0.5307
review_lo ff_cold_rwcs frf=2300000000.0: lo_peak_p_v=0.4202, lo_peak_n_v=0.4177, vref_vgq_v=0.2062, lo_peak_margin_v=0.1115, lo_balance_db=-0.013, lo_phase_error_deg=1.4962, lo_harmonic_pct=3.1, duty_ratio=0.4936
review_lo ff_cold_rwcs frf=5800000000.0: lo_peak_p_v=0.384, lo_peak_n_v=0.3999, vref_vgq_v=0.2064, lo_peak_margin_v=0.0776, lo_balance_db=-0.4505, lo_phase_error_deg=0.5509, lo_harmonic_pct=3.0777, duty_ratio=0.5376
stab ss_cold_hv: pm_deg=120.59, crossover_ghz=0.8842, loop_gain_1g14_db=-1.6881, loop_gain_2g89_db=-7.2615
stab ff_cold_lv: pm_deg=117.08, crossover_ghz=0.9896, loop_gain_1g14_db=-0.9904, loop_gain_2g89_db=-7.5803
stab ss_hot_pwcs: pm_deg=122.52, crossover_ghz=0.7922, loop_gain_1g14_db=-2.3772, loop_gain_2g89_db=-8.0957
stab ff_cold_pwcs: pm_deg=119.41, crossover_ghz=0.9082, loop_gain_1g14_db=-1.5511, loop_gain_2g89_db=-7.3411
stab ff_cold_rwcs: pm_deg=117.16, crossover_ghz=0.9169, loop_gain_1g14_db=-1.5448, loop_gain_2g89_db=-7.8211
current ss_cold_hv: idd_ma=3.1393
current ff_cold_lv: idd_ma=3.275
current ss_hot_pwcs: idd_ma=2.9718
current ff_cold_pwcs: idd_ma=3.4749
current ff_cold_rwcs: idd_ma=3.4658
```
