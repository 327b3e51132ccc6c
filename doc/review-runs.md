# Design-review runs

Written by `make review`; each line is one signoff sim run of signoff/pepdbl.toml, with the drawn and extracted core and lo_split and bias from their schematics. The mismatch lines give each figure's range over 16 samples. review_headroom reads the devices' operating points, which the extraction renumbers, so it runs on the schematic (--schematic).

```
review_lo tt frf=2300000000.0: lo_peak_p_v=0.4319, lo_peak_n_v=0.4198, vref_vgq_v=0.1862, lo_peak_margin_v=0.1335, lo_balance_db=-0.0039, lo_phase_error_deg=0.7526, lo_harmonic_pct=2.385, duty_ratio=0.4436
review_lo tt frf=5800000000.0: lo_peak_p_v=0.3992, lo_peak_n_v=0.4083, vref_vgq_v=0.1865, lo_peak_margin_v=0.1127, lo_balance_db=-0.406, lo_phase_error_deg=3.5247, lo_harmonic_pct=2.5817, duty_ratio=0.4672
review_lo ss_hot frf=2300000000.0: lo_peak_p_v=0.4348, lo_peak_n_v=0.3803, vref_vgq_v=0.1677, lo_peak_margin_v=0.1127, lo_balance_db=0.6853, lo_phase_error_deg=3.307, lo_harmonic_pct=2.5131, duty_ratio=0.4409
review_lo ss_hot frf=5800000000.0: lo_peak_p_v=0.4082, lo_peak_n_v=0.3653, vref_vgq_v=0.1679, lo_peak_margin_v=0.0975, lo_balance_db=0.6539, lo_phase_error_deg=9.3872, lo_harmonic_pct=2.0683, duty_ratio=0.4595
review_lo ss_cold frf=2300000000.0: lo_peak_p_v=0.4267, lo_peak_n_v=0.4128, vref_vgq_v=0.204, lo_peak_margin_v=0.1088, lo_balance_db=-0.3516, lo_phase_error_deg=2.1496, lo_harmonic_pct=2.9624, duty_ratio=0.4942
review_lo ss_cold frf=5800000000.0: lo_peak_p_v=0.3867, lo_peak_n_v=0.4093, vref_vgq_v=0.2044, lo_peak_margin_v=0.0823, lo_balance_db=-0.9077, lo_phase_error_deg=2.9045, lo_harmonic_pct=2.3343, duty_ratio=0.5285
review_lo ff_cold frf=2300000000.0: lo_peak_p_v=0.3659, lo_peak_n_v=0.3639, vref_vgq_v=0.1688, lo_peak_margin_v=0.0951, lo_balance_db=-0.0157, lo_phase_error_deg=0.8287, lo_harmonic_pct=2.0917, duty_ratio=0.4638
review_lo ff_cold frf=5800000000.0: lo_peak_p_v=0.3438, lo_peak_n_v=0.3463, vref_vgq_v=0.1689, lo_peak_margin_v=0.0748, lo_balance_db=-0.1852, lo_phase_error_deg=3.5878, lo_harmonic_pct=2.2296, duty_ratio=0.4914
review_lo ff_hot frf=2300000000.0: lo_peak_p_v=0.4346, lo_peak_n_v=0.3898, vref_vgq_v=0.1683, lo_peak_margin_v=0.1214, lo_balance_db=0.8321, lo_phase_error_deg=1.5191, lo_harmonic_pct=3.1305, duty_ratio=0.4319
review_lo ff_hot frf=5800000000.0: lo_peak_p_v=0.4081, lo_peak_n_v=0.374, vref_vgq_v=0.1685, lo_peak_margin_v=0.1055, lo_balance_db=0.6407, lo_phase_error_deg=5.6857, lo_harmonic_pct=3.2674, duty_ratio=0.4507
review_lo ss_hot frf=2300000000.0 mismatch: lo_peak_p_v=0.4337..0.4362(sigma 0.000645), lo_peak_n_v=0.3759..0.3838(sigma 0.00197), vref_vgq_v=0.1642..0.1707(sigma 0.00196), lo_peak_margin_v=0.1083..0.1186(sigma 0.00316), lo_balance_db=0.6054..0.7332(sigma 0.0414), lo_phase_error_deg=2.0471..4.2364(sigma 0.55), lo_harmonic_pct=2.257..2.7883(sigma 0.138), duty_ratio=0.429..0.4498(sigma 0.00621)
review_lo ss_hot frf=5800000000.0 mismatch: lo_peak_p_v=0.4066..0.4091(sigma 0.000735), lo_peak_n_v=0.3631..0.3677(sigma 0.00137), vref_vgq_v=0.1644..0.1708(sigma 0.00194), lo_peak_margin_v=0.0941..0.1013(sigma 0.00208), lo_balance_db=0.5311..0.7433(sigma 0.0571), lo_phase_error_deg=7.1676..11.252(sigma 1.11), lo_harmonic_pct=1.8595..2.2098(sigma 0.0787), duty_ratio=0.4515..0.4681(sigma 0.00516)
review_lo ss_cold frf=2300000000.0 mismatch: lo_peak_p_v=0.4256..0.4282(sigma 0.000735), lo_peak_n_v=0.4086..0.4158(sigma 0.0019), vref_vgq_v=0.1992..0.2087(sigma 0.00302), lo_peak_margin_v=0.1031..0.1165(sigma 0.00415), lo_balance_db=-0.4053..-0.3132(sigma 0.0278), lo_phase_error_deg=1.2638..3.4047(sigma 0.551), lo_harmonic_pct=2.678..3.2721(sigma 0.156), duty_ratio=0.4792..0.5069(sigma 0.00843)
review_lo ss_cold frf=5800000000.0 mismatch: lo_peak_p_v=0.3846..0.3878(sigma 0.000925), lo_peak_n_v=0.408..0.4112(sigma 0.000968), vref_vgq_v=0.1997..0.2091(sigma 0.003), lo_peak_margin_v=0.0758..0.0866(sigma 0.00301), lo_balance_db=-0.9928..-0.8502(sigma 0.0413), lo_phase_error_deg=0.4033..4.7667(sigma 1.16), lo_harmonic_pct=2.2425..2.5473(sigma 0.0824), duty_ratio=0.5181..0.5428(sigma 0.00769)
review_lo ff_hot frf=2300000000.0 mismatch: lo_peak_p_v=0.4334..0.4359(sigma 0.000662), lo_peak_n_v=0.3863..0.3928(sigma 0.00182), vref_vgq_v=0.1649..0.1714(sigma 0.00197), lo_peak_margin_v=0.1173..0.1267(sigma 0.00277), lo_balance_db=0.738..0.9154(sigma 0.0503), lo_phase_error_deg=0.2504..2.4666(sigma 0.586), lo_harmonic_pct=2.9454..3.6209(sigma 0.186), duty_ratio=0.4224..0.4402(sigma 0.00556)
review_lo ff_hot frf=5800000000.0 mismatch: lo_peak_p_v=0.4064..0.4088(sigma 0.000736), lo_peak_n_v=0.3699..0.378(sigma 0.00218), vref_vgq_v=0.1652..0.1716(sigma 0.00196), lo_peak_margin_v=0.1013..0.1085(sigma 0.00244), lo_balance_db=0.4895..0.7628(sigma 0.0752), lo_phase_error_deg=3.3908..7.7491(sigma 1.27), lo_harmonic_pct=2.7774..3.5614(sigma 0.222), duty_ratio=0.4438..0.4602(sigma 0.0051)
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
