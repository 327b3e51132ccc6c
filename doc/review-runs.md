# Design-review runs

Written by `make review`; each line is one signoff sim run of signoff/pepdbl.toml, with the drawn and extracted core and lo_split and bias from their schematics. review_headroom reads the devices' operating points, which the extraction renumbers, so it runs on the schematic (--schematic).

```
review_lo tt frf=2300000000.0: lo_peak_p_v=0.4319, lo_peak_n_v=0.4198, vref_vgq_v=0.1862, lo_peak_margin_v=0.1335, lo_balance_db=-0.0039, lo_phase_error_deg=0.7526, lo_harmonic_pct=2.385, duty_ratio=0.4436
review_lo tt frf=5800000000.0: lo_peak_p_v=0.399, lo_peak_n_v=0.4084, vref_vgq_v=0.1865, lo_peak_margin_v=0.1125, lo_balance_db=-0.4061, lo_phase_error_deg=3.5246, lo_harmonic_pct=2.582, duty_ratio=0.4674
review_lo ss_hot frf=2300000000.0: lo_peak_p_v=0.4348, lo_peak_n_v=0.3803, vref_vgq_v=0.1677, lo_peak_margin_v=0.1127, lo_balance_db=0.6853, lo_phase_error_deg=3.307, lo_harmonic_pct=2.5131, duty_ratio=0.4409
review_lo ss_hot frf=5800000000.0: lo_peak_p_v=0.4082, lo_peak_n_v=0.3654, vref_vgq_v=0.1679, lo_peak_margin_v=0.0975, lo_balance_db=0.6539, lo_phase_error_deg=9.3871, lo_harmonic_pct=2.0689, duty_ratio=0.4594
review_lo ss_cold frf=2300000000.0: lo_peak_p_v=0.4267, lo_peak_n_v=0.4128, vref_vgq_v=0.204, lo_peak_margin_v=0.1088, lo_balance_db=-0.3516, lo_phase_error_deg=2.1496, lo_harmonic_pct=2.9624, duty_ratio=0.4942
review_lo ss_cold frf=5800000000.0: lo_peak_p_v=0.3869, lo_peak_n_v=0.4093, vref_vgq_v=0.2044, lo_peak_margin_v=0.0825, lo_balance_db=-0.9076, lo_phase_error_deg=2.9045, lo_harmonic_pct=2.3402, duty_ratio=0.5283
review_lo ff_cold frf=2300000000.0: lo_peak_p_v=0.3659, lo_peak_n_v=0.3639, vref_vgq_v=0.1688, lo_peak_margin_v=0.0951, lo_balance_db=-0.0157, lo_phase_error_deg=0.8287, lo_harmonic_pct=2.0917, duty_ratio=0.4638
review_lo ff_cold frf=5800000000.0: lo_peak_p_v=0.3437, lo_peak_n_v=0.3464, vref_vgq_v=0.1689, lo_peak_margin_v=0.0748, lo_balance_db=-0.1853, lo_phase_error_deg=3.5876, lo_harmonic_pct=2.2277, duty_ratio=0.4915
review_lo ff_hot frf=2300000000.0: lo_peak_p_v=0.4346, lo_peak_n_v=0.3898, vref_vgq_v=0.1683, lo_peak_margin_v=0.1214, lo_balance_db=0.8321, lo_phase_error_deg=1.5191, lo_harmonic_pct=3.1305, duty_ratio=0.4319
review_lo ff_hot frf=5800000000.0: lo_peak_p_v=0.4076, lo_peak_n_v=0.3734, vref_vgq_v=0.1685, lo_peak_margin_v=0.1049, lo_balance_db=0.6407, lo_phase_error_deg=5.6848, lo_harmonic_pct=3.2639, duty_ratio=0.4514
stab tt: pm_deg=119.8, crossover_ghz=0.8983, loop_gain_1g14_db=-1.6172, loop_gain_2g89_db=-7.7291
stab ss_hot: pm_deg=120.28, crossover_ghz=0.8968, loop_gain_1g14_db=-1.5993, loop_gain_2g89_db=-8.0551
stab ss_cold: pm_deg=121.08, crossover_ghz=0.8442, loop_gain_1g14_db=-1.9887, loop_gain_2g89_db=-7.6009
stab ff_cold: pm_deg=116.71, crossover_ghz=1.0282, loop_gain_1g14_db=-0.7255, loop_gain_2g89_db=-7.2825
stab ff_hot: pm_deg=119.21, crossover_ghz=0.9424, loop_gain_1g14_db=-1.2929, loop_gain_2g89_db=-7.8809
conv tt frf=3500000000.0 plo=4.0 prf=-30: cg_db=7.6574, cg_settle_db=0.0042, if_cm_2lo_mv=12.774
conv tt frf=3500000000.0 plo=2.0 prf=-30: cg_db=6.5217, cg_settle_db=-0.0029, if_cm_2lo_mv=8.6511
conv ss_hot frf=3500000000.0 plo=4.0 prf=-30: cg_db=5.4185, cg_settle_db=0.0001, if_cm_2lo_mv=13.283
conv ss_hot frf=3500000000.0 plo=2.0 prf=-30: cg_db=4.4253, cg_settle_db=-0.0004, if_cm_2lo_mv=9.2659
review_headroom ss_cold: sat_margin_mp_v=0.0864, sat_margin_mn_v=0.0865, sat_margin_map_v=0.0059, sat_margin_mbp_v=0.0123, sat_margin_msp_v=0.0501, sat_margin_man_v=0.006, sat_margin_mbn_v=0.0123, sat_margin_msn_v=0.0501, sat_margin_mlp_v=0.3748, sat_margin_mln_v=0.3748, sat_margin_worst_v=0.0059
review_headroom ss_hot: sat_margin_mp_v=0.038, sat_margin_mn_v=0.0381, sat_margin_map_v=0.0127, sat_margin_mbp_v=0.0576, sat_margin_msp_v=0.0491, sat_margin_man_v=0.0126, sat_margin_mbn_v=0.0576, sat_margin_msn_v=0.049, sat_margin_mlp_v=0.3014, sat_margin_mln_v=0.3014, sat_margin_worst_v=0.0126
```
