# Design-review runs of the I/Q pair

Written by `make review_iq`; each line is one signoff sim run of signoff/iq.toml on the schematic. The mismatch lines give each figure's range over 16 fixed-seed samples (sigma in brackets).

```
review_iq tt frf=2300000000.0: gate_margin_v=0.0299, gate_peak_v=0.3161, gate_cm_pct=0.2216, gate_fund_i_v=0.3501, gate_iq_2lo_deg=0.9217, gate_iq_gain_db=0.0003, poly_ratio_db=-0.1224, poly_angle_deg=90.558, vref_2lo_mv=6.5625, buffer_delay_ps=102.11
review_iq tt frf=3500000000.0: gate_margin_v=0.0148, gate_peak_v=0.3004, gate_cm_pct=0.2962, gate_fund_i_v=0.3255, gate_iq_2lo_deg=0.5851, gate_iq_gain_db=-0.0311, poly_ratio_db=0.0566, poly_angle_deg=90.579, vref_2lo_mv=5.5515, buffer_delay_ps=101.3
review_iq tt frf=5800000000.0: gate_margin_v=-0.0378, gate_peak_v=0.247, gate_cm_pct=0.429, gate_fund_i_v=0.2591, gate_iq_2lo_deg=0.2002, gate_iq_gain_db=-0.0514, poly_ratio_db=0.1918, poly_angle_deg=90.111, vref_2lo_mv=3.1048, buffer_delay_ps=96.255
review_iq ss_hot frf=2300000000.0: gate_margin_v=-0.0334, gate_peak_v=0.234, gate_cm_pct=0.2863, gate_fund_i_v=0.2579, gate_iq_2lo_deg=0.5409, gate_iq_gain_db=-0.0588, poly_ratio_db=0.0807, poly_angle_deg=90.268, vref_2lo_mv=3.9933, buffer_delay_ps=94.274
review_iq ss_hot frf=3500000000.0: gate_margin_v=-0.048, gate_peak_v=0.2191, gate_cm_pct=0.2358, gate_fund_i_v=0.237, gate_iq_2lo_deg=0.3649, gate_iq_gain_db=0.0196, poly_ratio_db=-0.0712, poly_angle_deg=90.279, vref_2lo_mv=3.2084, buffer_delay_ps=94.661
review_iq ss_hot frf=5800000000.0: gate_margin_v=-0.0948, gate_peak_v=0.172, gate_cm_pct=0.6714, gate_fund_i_v=0.1837, gate_iq_2lo_deg=0.189, gate_iq_gain_db=-0.0974, poly_ratio_db=0.2413, poly_angle_deg=89.969, vref_2lo_mv=1.6151, buffer_delay_ps=90.978
review_iq ss_cold frf=2300000000.0: gate_margin_v=0.0258, gate_peak_v=0.3281, gate_cm_pct=0.8241, gate_fund_i_v=0.3767, gate_iq_2lo_deg=1.0294, gate_iq_gain_db=0.0376, poly_ratio_db=-0.1301, poly_angle_deg=90.65, vref_2lo_mv=6.2233, buffer_delay_ps=111.87
review_iq ss_cold frf=3500000000.0: gate_margin_v=0.0133, gate_peak_v=0.3147, gate_cm_pct=1.2347, gate_fund_i_v=0.3507, gate_iq_2lo_deg=0.8322, gate_iq_gain_db=-0.0015, poly_ratio_db=0.1768, poly_angle_deg=90.635, vref_2lo_mv=5.4006, buffer_delay_ps=110.02
review_iq ss_cold frf=5800000000.0: gate_margin_v=-0.0419, gate_peak_v=0.2582, gate_cm_pct=1.868, gate_fund_i_v=0.2772, gate_iq_2lo_deg=0.4035, gate_iq_gain_db=0.0631, poly_ratio_db=-0.0581, poly_angle_deg=90.078, vref_2lo_mv=2.9932, buffer_delay_ps=103.5
review_iq ff_cold frf=2300000000.0: gate_margin_v=0.0327, gate_peak_v=0.3015, gate_cm_pct=0.1332, gate_fund_i_v=0.336, gate_iq_2lo_deg=0.9618, gate_iq_gain_db=-0.151, poly_ratio_db=0.091, poly_angle_deg=90.577, vref_2lo_mv=7.7299, buffer_delay_ps=94.177
review_iq ff_cold frf=3500000000.0: gate_margin_v=0.0208, gate_peak_v=0.2893, gate_cm_pct=0.1406, gate_fund_i_v=0.3126, gate_iq_2lo_deg=0.5563, gate_iq_gain_db=-0.097, poly_ratio_db=-0.0703, poly_angle_deg=90.638, vref_2lo_mv=6.6911, buffer_delay_ps=94.313
review_iq ff_cold frf=5800000000.0: gate_margin_v=-0.027, gate_peak_v=0.2409, gate_cm_pct=0.1522, gate_fund_i_v=0.2538, gate_iq_2lo_deg=0.2324, gate_iq_gain_db=-0.1788, poly_ratio_db=0.2763, poly_angle_deg=90.226, vref_2lo_mv=4.0632, buffer_delay_ps=90.441
review_iq ff_hot frf=2300000000.0: gate_margin_v=-0.0282, gate_peak_v=0.2406, gate_cm_pct=0.1581, gate_fund_i_v=0.2605, gate_iq_2lo_deg=0.7936, gate_iq_gain_db=-0.1117, poly_ratio_db=0.0769, poly_angle_deg=90.37, vref_2lo_mv=4.76, buffer_delay_ps=93.919
review_iq ff_hot frf=3500000000.0: gate_margin_v=-0.0407, gate_peak_v=0.2279, gate_cm_pct=0.0397, gate_fund_i_v=0.2408, gate_iq_2lo_deg=0.362, gate_iq_gain_db=-0.0457, poly_ratio_db=-0.0683, poly_angle_deg=90.398, vref_2lo_mv=3.9382, buffer_delay_ps=94.223
review_iq ff_hot frf=5800000000.0: gate_margin_v=-0.0849, gate_peak_v=0.1833, gate_cm_pct=0.1956, gate_fund_i_v=0.1909, gate_iq_2lo_deg=0.0986, gate_iq_gain_db=-0.1473, poly_ratio_db=0.2521, poly_angle_deg=90.042, vref_2lo_mv=2.1087, buffer_delay_ps=90.612
review_iq ss_hot frf=5800000000.0 mismatch: gate_margin_v=-0.1029..-0.0923(sigma 0.00326), gate_peak_v=0.164..0.1744(sigma 0.00326), gate_cm_pct=0.7017..1.7495(sigma 0.287), gate_fund_i_v=0.1782..0.1883(sigma 0.00264), gate_iq_2lo_deg=-0.3023..1.8067(sigma 0.515), gate_iq_gain_db=-0.1629..0.0042(sigma 0.0411), poly_ratio_db=0.2214..0.2659(sigma 0.0111), poly_angle_deg=89.842..90.154(sigma 0.0935), vref_2lo_mv=1.3544..2.0205(sigma 0.16), buffer_delay_ps=90.547..91.539(sigma 0.258)
review_iq ff_hot frf=5800000000.0 mismatch: gate_margin_v=-0.0928..-0.082(sigma 0.00332), gate_peak_v=0.1755..0.1863(sigma 0.00327), gate_cm_pct=0.2091..1.5693(sigma 0.342), gate_fund_i_v=0.1847..0.1961(sigma 0.0029), gate_iq_2lo_deg=-0.317..1.8915(sigma 0.657), gate_iq_gain_db=-0.2047..-0.0265(sigma 0.0477), poly_ratio_db=0.2321..0.2766(sigma 0.0113), poly_angle_deg=89.918..90.225(sigma 0.092), vref_2lo_mv=1.8068..2.5421(sigma 0.182), buffer_delay_ps=90.092..91.311(sigma 0.353)
review_iq_exact ss_hot frf=5800000000.0 mismatch: gate_margin_v=-0.1172..-0.1007(sigma 0.00396), gate_peak_v=0.155..0.1637(sigma 0.00227), gate_cm_pct=0.2583..1.5148(sigma 0.344), gate_fund_i_v=0.1674..0.1758(sigma 0.0024), gate_iq_2lo_deg=-1.1368..1.2229(sigma 0.689), gate_iq_gain_db=-0.2271..0.0499(sigma 0.0774), poly_ratio_db=0.2273..0.2712(sigma 0.0112), poly_angle_deg=89.857..90.113(sigma 0.074), vref_2lo_mv=0.9898..1.7565(sigma 0.211), buffer_delay_ps=90.647..91.532(sigma 0.239)
review_iq_exact ff_hot frf=5800000000.0 mismatch: gate_margin_v=-0.11..-0.0915(sigma 0.00442), gate_peak_v=0.1636..0.1734(sigma 0.00258), gate_cm_pct=0.2044..1.4375(sigma 0.299), gate_fund_i_v=0.1733..0.1819(sigma 0.0024), gate_iq_2lo_deg=-1.258..1.4357(sigma 0.765), gate_iq_gain_db=-0.2628..0.1113(sigma 0.0865), poly_ratio_db=0.2388..0.2837(sigma 0.0115), poly_angle_deg=89.924..90.179(sigma 0.0746), vref_2lo_mv=1.3799..2.1636(sigma 0.231), buffer_delay_ps=90.442..91.54(sigma 0.302)
```
