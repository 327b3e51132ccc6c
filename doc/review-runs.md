# Design-review runs

Written by `make review`; each line is one signoff sim run of signoff/pepdbl.toml, with the drawn and extracted core and lo_split and bias from their schematics. The mismatch lines give each figure's range over 16 samples; the vbal lines put the balance pin at the ends of its trim range. review_headroom reads the devices' operating points, which the extraction renumbers, so it runs on the schematic (--schematic).

```
review_lo tt frf=2300000000.0: lo_peak_p_v=0.4322, lo_peak_n_v=0.4199, vref_vgq_v=0.1862, lo_peak_margin_v=0.1337, lo_balance_db=-0.004, lo_phase_error_deg=0.7479, lo_harmonic_pct=2.3846, duty_ratio=0.4435
review_lo tt frf=5800000000.0: lo_peak_p_v=0.3995, lo_peak_n_v=0.4084, vref_vgq_v=0.1865, lo_peak_margin_v=0.113, lo_balance_db=-0.4054, lo_phase_error_deg=3.5386, lo_harmonic_pct=2.5974, duty_ratio=0.4669
review_lo ss_hot frf=2300000000.0: lo_peak_p_v=0.435, lo_peak_n_v=0.3805, vref_vgq_v=0.1677, lo_peak_margin_v=0.1128, lo_balance_db=0.6859, lo_phase_error_deg=3.31, lo_harmonic_pct=2.5139, duty_ratio=0.4408
review_lo ss_hot frf=5800000000.0: lo_peak_p_v=0.4086, lo_peak_n_v=0.3656, vref_vgq_v=0.1679, lo_peak_margin_v=0.0978, lo_balance_db=0.6554, lo_phase_error_deg=9.3959, lo_harmonic_pct=2.118, duty_ratio=0.4591
review_lo ss_cold frf=2300000000.0: lo_peak_p_v=0.4269, lo_peak_n_v=0.4129, vref_vgq_v=0.204, lo_peak_margin_v=0.1089, lo_balance_db=-0.3516, lo_phase_error_deg=2.1438, lo_harmonic_pct=2.964, duty_ratio=0.4941
review_lo ss_cold frf=5800000000.0: lo_peak_p_v=0.3874, lo_peak_n_v=0.4094, vref_vgq_v=0.2044, lo_peak_margin_v=0.083, lo_balance_db=-0.9068, lo_phase_error_deg=2.9204, lo_harmonic_pct=2.3875, duty_ratio=0.5276
review_lo ff_cold frf=2300000000.0: lo_peak_p_v=0.3661, lo_peak_n_v=0.364, vref_vgq_v=0.1688, lo_peak_margin_v=0.0952, lo_balance_db=-0.0159, lo_phase_error_deg=0.8333, lo_harmonic_pct=2.1022, duty_ratio=0.4637
review_lo ff_cold frf=5800000000.0: lo_peak_p_v=0.3442, lo_peak_n_v=0.3466, vref_vgq_v=0.1689, lo_peak_margin_v=0.0753, lo_balance_db=-0.1848, lo_phase_error_deg=3.6007, lo_harmonic_pct=2.2861, duty_ratio=0.4907
review_lo ff_hot frf=2300000000.0: lo_peak_p_v=0.4348, lo_peak_n_v=0.3899, vref_vgq_v=0.1683, lo_peak_margin_v=0.1215, lo_balance_db=0.8325, lo_phase_error_deg=1.5223, lo_harmonic_pct=3.1507, duty_ratio=0.4318
review_lo ff_hot frf=5800000000.0: lo_peak_p_v=0.4085, lo_peak_n_v=0.3742, vref_vgq_v=0.1685, lo_peak_margin_v=0.1056, lo_balance_db=0.6419, lo_phase_error_deg=5.6964, lo_harmonic_pct=3.2949, duty_ratio=0.4504
review_lo ss_hot frf=2300000000.0 mismatch: lo_peak_p_v=0.4339..0.4364(sigma 0.000646), lo_peak_n_v=0.3761..0.384(sigma 0.00198), vref_vgq_v=0.1642..0.1707(sigma 0.00197), lo_peak_margin_v=0.1084..0.1189(sigma 0.00319), lo_balance_db=0.6058..0.7307(sigma 0.0421), lo_phase_error_deg=2.031..4.2315(sigma 0.547), lo_harmonic_pct=2.254..2.7913(sigma 0.139), duty_ratio=0.4287..0.4496(sigma 0.00622)
review_lo ss_hot frf=5800000000.0 mismatch: lo_peak_p_v=0.4071..0.4096(sigma 0.000732), lo_peak_n_v=0.3636..0.3679(sigma 0.00133), vref_vgq_v=0.1644..0.1708(sigma 0.00194), lo_peak_margin_v=0.0944..0.1015(sigma 0.00208), lo_balance_db=0.5297..0.7435(sigma 0.0582), lo_phase_error_deg=7.2449..11.267(sigma 1.11), lo_harmonic_pct=1.8716..2.2696(sigma 0.0878), duty_ratio=0.4513..0.4678(sigma 0.00517)
review_lo ss_cold frf=2300000000.0 mismatch: lo_peak_p_v=0.4258..0.4284(sigma 0.000708), lo_peak_n_v=0.4088..0.4159(sigma 0.0019), vref_vgq_v=0.1992..0.2087(sigma 0.00302), lo_peak_margin_v=0.1032..0.1167(sigma 0.00414), lo_balance_db=-0.4065..-0.3167(sigma 0.0283), lo_phase_error_deg=1.2622..3.4233(sigma 0.548), lo_harmonic_pct=2.677..3.2733(sigma 0.155), duty_ratio=0.479..0.5067(sigma 0.00845)
review_lo ss_cold frf=5800000000.0 mismatch: lo_peak_p_v=0.3854..0.388(sigma 0.000832), lo_peak_n_v=0.4085..0.4113(sigma 0.00083), vref_vgq_v=0.1997..0.2091(sigma 0.003), lo_peak_margin_v=0.0766..0.0866(sigma 0.00293), lo_balance_db=-0.9957..-0.8432(sigma 0.0424), lo_phase_error_deg=0.4819..4.7917(sigma 1.15), lo_harmonic_pct=2.3036..2.6019(sigma 0.0782), duty_ratio=0.518..0.5417(sigma 0.00757)
review_lo ff_hot frf=2300000000.0 mismatch: lo_peak_p_v=0.4337..0.4361(sigma 0.000639), lo_peak_n_v=0.3865..0.3929(sigma 0.0018), vref_vgq_v=0.1649..0.1714(sigma 0.00197), lo_peak_margin_v=0.1174..0.1268(sigma 0.00277), lo_balance_db=0.7371..0.9181(sigma 0.0512), lo_phase_error_deg=0.2344..2.4631(sigma 0.583), lo_harmonic_pct=2.943..3.6468(sigma 0.195), duty_ratio=0.4221..0.44(sigma 0.00556)
review_lo ff_hot frf=5800000000.0 mismatch: lo_peak_p_v=0.4067..0.4091(sigma 0.000739), lo_peak_n_v=0.3705..0.3785(sigma 0.00218), vref_vgq_v=0.1651..0.1716(sigma 0.00197), lo_peak_margin_v=0.1016..0.1087(sigma 0.00246), lo_balance_db=0.4882..0.7629(sigma 0.0759), lo_phase_error_deg=3.4646..7.7654(sigma 1.26), lo_harmonic_pct=2.8134..3.6005(sigma 0.225), duty_ratio=0.4435..0.4599(sigma 0.00512)
review_lo ss_cold frf=2300000000.0 vbal=0.6: lo_peak_p_v=0.427, lo_peak_n_v=0.4184, vref_vgq_v=0.2043, lo_peak_margin_v=0.114, lo_balance_db=-0.4237, lo_phase_error_deg=1.2911, lo_harmonic_pct=3.0102, duty_ratio=0.4884
review_lo ss_cold frf=2300000000.0 vbal=1.2: lo_peak_p_v=0.4272, lo_peak_n_v=0.3993, vref_vgq_v=0.2036, lo_peak_margin_v=0.0957, lo_balance_db=-0.113, lo_phase_error_deg=3.9842, lo_harmonic_pct=3.3031, duty_ratio=0.5098
review_lo ss_cold frf=5800000000.0 vbal=0.6: lo_peak_p_v=0.3873, lo_peak_n_v=0.4111, vref_vgq_v=0.2047, lo_peak_margin_v=0.0826, lo_balance_db=-0.9108, lo_phase_error_deg=3.1126, lo_harmonic_pct=2.4167, duty_ratio=0.5285
review_lo ss_cold frf=5800000000.0 vbal=1.2: lo_peak_p_v=0.3875, lo_peak_n_v=0.4013, vref_vgq_v=0.204, lo_peak_margin_v=0.0834, lo_balance_db=-0.8129, lo_phase_error_deg=2.2356, lo_harmonic_pct=2.798, duty_ratio=0.5266
review_lo ff_hot frf=2300000000.0 vbal=0.6: lo_peak_p_v=0.4347, lo_peak_n_v=0.3954, vref_vgq_v=0.1684, lo_peak_margin_v=0.1269, lo_balance_db=0.7413, lo_phase_error_deg=2.446, lo_harmonic_pct=3.5319, duty_ratio=0.426
review_lo ff_hot frf=2300000000.0 vbal=1.2: lo_peak_p_v=0.4347, lo_peak_n_v=0.3794, vref_vgq_v=0.1684, lo_peak_margin_v=0.111, lo_balance_db=1.0732, lo_phase_error_deg=0.1226, lo_harmonic_pct=2.9714, duty_ratio=0.4438
review_lo ff_hot frf=5800000000.0 vbal=0.6: lo_peak_p_v=0.408, lo_peak_n_v=0.3756, vref_vgq_v=0.1686, lo_peak_margin_v=0.1069, lo_balance_db=0.6324, lo_phase_error_deg=6.0353, lo_harmonic_pct=3.5786, duty_ratio=0.449
review_lo ff_hot frf=5800000000.0 vbal=1.2: lo_peak_p_v=0.4086, lo_peak_n_v=0.3703, vref_vgq_v=0.1686, lo_peak_margin_v=0.1018, lo_balance_db=0.724, lo_phase_error_deg=4.5887, lo_harmonic_pct=3.2194, duty_ratio=0.4552
stab tt: pm_deg=119.8, crossover_ghz=0.8985, loop_gain_1g14_db=-1.6158, loop_gain_2g89_db=-7.7276
stab ss_hot: pm_deg=120.28, crossover_ghz=0.8971, loop_gain_1g14_db=-1.5975, loop_gain_2g89_db=-8.0532
stab ss_cold: pm_deg=121.07, crossover_ghz=0.8444, loop_gain_1g14_db=-1.9875, loop_gain_2g89_db=-7.5994
stab ff_cold: pm_deg=116.7, crossover_ghz=1.0285, loop_gain_1g14_db=-0.7239, loop_gain_2g89_db=-7.2812
stab ff_hot: pm_deg=119.21, crossover_ghz=0.9427, loop_gain_1g14_db=-1.2911, loop_gain_2g89_db=-7.8792
conv tt frf=3500000000.0 plo=4.0 prf=-30: cg_db=7.6173, cg_settle_db=0.0042, if_cm_2lo_mv=11.53
conv tt frf=3500000000.0 plo=2.0 prf=-30: cg_db=6.4865, cg_settle_db=-0.0029, if_cm_2lo_mv=7.8094
conv ss_hot frf=3500000000.0 plo=4.0 prf=-30: cg_db=5.3859, cg_settle_db=0.0001, if_cm_2lo_mv=12.025
conv ss_hot frf=3500000000.0 plo=2.0 prf=-30: cg_db=4.3966, cg_settle_db=-0.0004, if_cm_2lo_mv=8.3895
review_headroom ss_cold: sat_margin_mp_v=0.0863, sat_margin_mn_v=0.0864, sat_margin_map_v=0.0069, sat_margin_mbp_v=0.0133, sat_margin_msp_v=0.0512, sat_margin_man_v=0.0069, sat_margin_mbn_v=0.0133, sat_margin_msn_v=0.0513, sat_margin_mlp_v=0.3763, sat_margin_mln_v=0.3762, sat_margin_worst_v=0.0069
review_headroom ss_hot: sat_margin_mp_v=0.0379, sat_margin_mn_v=0.038, sat_margin_map_v=0.0139, sat_margin_mbp_v=0.0585, sat_margin_msp_v=0.0504, sat_margin_man_v=0.0138, sat_margin_mbn_v=0.0584, sat_margin_msn_v=0.0504, sat_margin_mlp_v=0.303, sat_margin_mln_v=0.303, sat_margin_worst_v=0.0138
```
