# Design-review runs of the I/Q pair

Written by `make review_iq`; each line is one signoff sim run of signoff/iq.toml on the schematic. The mismatch lines give each figure's range over 16 fixed-seed samples (sigma in brackets).

```
review_iq tt frf=2300000000.0: gate_margin_v=-0.01, gate_peak_v=0.2763, gate_cm_pct=0.2023, gate_fund_i_v=0.309, gate_iq_2lo_deg=0.9216, gate_iq_gain_db=0.0115, poly_ratio_db=-0.1221, poly_angle_deg=90.559, vref_2lo_mv=4.9628, buffer_delay_ps=83.78
review_iq tt frf=3500000000.0: gate_margin_v=-0.0225, gate_peak_v=0.2634, gate_cm_pct=0.2732, gate_fund_i_v=0.291, gate_iq_2lo_deg=0.6883, gate_iq_gain_db=-0.0204, poly_ratio_db=0.0571, poly_angle_deg=90.578, vref_2lo_mv=4.2383, buffer_delay_ps=90.716
review_iq tt frf=5800000000.0: gate_margin_v=-0.063, gate_peak_v=0.2222, gate_cm_pct=0.4154, gate_fund_i_v=0.237, gate_iq_2lo_deg=0.3435, gate_iq_gain_db=-0.0476, poly_ratio_db=0.1908, poly_angle_deg=90.105, vref_2lo_mv=2.4709, buffer_delay_ps=89.891
review_iq ss_hot frf=2300000000.0: gate_margin_v=-0.0676, gate_peak_v=0.1999, gate_cm_pct=0.3154, gate_fund_i_v=0.2201, gate_iq_2lo_deg=0.5548, gate_iq_gain_db=-0.0464, poly_ratio_db=0.0808, poly_angle_deg=90.268, vref_2lo_mv=2.9153, buffer_delay_ps=72.689
review_iq ss_hot frf=3500000000.0: gate_margin_v=-0.0792, gate_peak_v=0.1882, gate_cm_pct=0.2482, gate_fund_i_v=0.205, gate_iq_2lo_deg=0.4712, gate_iq_gain_db=0.0343, poly_ratio_db=-0.071, poly_angle_deg=90.279, vref_2lo_mv=2.3257, buffer_delay_ps=82.111
review_iq ss_hot frf=5800000000.0: gate_margin_v=-0.1156, gate_peak_v=0.1514, gate_cm_pct=0.6754, gate_fund_i_v=0.1632, gate_iq_2lo_deg=0.2567, gate_iq_gain_db=-0.0916, poly_ratio_db=0.2426, poly_angle_deg=89.965, vref_2lo_mv=1.2165, buffer_delay_ps=83.506
review_iq ss_cold frf=2300000000.0: gate_margin_v=-0.0202, gate_peak_v=0.2827, gate_cm_pct=0.7791, gate_fund_i_v=0.33, gate_iq_2lo_deg=1.0404, gate_iq_gain_db=0.041, poly_ratio_db=-0.1296, poly_angle_deg=90.651, vref_2lo_mv=4.352, buffer_delay_ps=94.317
review_iq ss_cold frf=3500000000.0: gate_margin_v=-0.0314, gate_peak_v=0.2707, gate_cm_pct=1.1582, gate_fund_i_v=0.3119, gate_iq_2lo_deg=0.8606, gate_iq_gain_db=0.0007, poly_ratio_db=0.1774, poly_angle_deg=90.629, vref_2lo_mv=3.8247, buffer_delay_ps=99.135
review_iq ss_cold frf=5800000000.0: gate_margin_v=-0.0697, gate_peak_v=0.2313, gate_cm_pct=1.8169, gate_fund_i_v=0.2535, gate_iq_2lo_deg=0.405, gate_iq_gain_db=0.0664, poly_ratio_db=-0.0596, poly_angle_deg=90.071, vref_2lo_mv=2.2358, buffer_delay_ps=96.582
review_iq ff_cold frf=2300000000.0: gate_margin_v=0.0012, gate_peak_v=0.27, gate_cm_pct=0.1181, gate_fund_i_v=0.2988, gate_iq_2lo_deg=0.9535, gate_iq_gain_db=-0.1299, poly_ratio_db=0.0913, poly_angle_deg=90.579, vref_2lo_mv=6.3064, buffer_delay_ps=74.187
review_iq ff_cold frf=3500000000.0: gate_margin_v=-0.0104, gate_peak_v=0.2582, gate_cm_pct=0.1334, gate_fund_i_v=0.2814, gate_iq_2lo_deg=0.6888, gate_iq_gain_db=-0.079, poly_ratio_db=-0.0697, poly_angle_deg=90.637, vref_2lo_mv=5.4592, buffer_delay_ps=83.498
review_iq ff_cold frf=5800000000.0: gate_margin_v=-0.0501, gate_peak_v=0.218, gate_cm_pct=0.1529, gate_fund_i_v=0.2324, gate_iq_2lo_deg=0.3894, gate_iq_gain_db=-0.1706, poly_ratio_db=0.2756, poly_angle_deg=90.215, vref_2lo_mv=3.3559, buffer_delay_ps=84.279
review_iq ff_hot frf=2300000000.0: gate_margin_v=-0.0564, gate_peak_v=0.2125, gate_cm_pct=0.1518, gate_fund_i_v=0.2301, gate_iq_2lo_deg=0.7981, gate_iq_gain_db=-0.0973, poly_ratio_db=0.077, poly_angle_deg=90.371, vref_2lo_mv=3.6823, buffer_delay_ps=73.479
review_iq ff_hot frf=3500000000.0: gate_margin_v=-0.0667, gate_peak_v=0.2019, gate_cm_pct=0.0362, gate_fund_i_v=0.2151, gate_iq_2lo_deg=0.4676, gate_iq_gain_db=-0.0305, poly_ratio_db=-0.068, poly_angle_deg=90.397, vref_2lo_mv=3.0774, buffer_delay_ps=82.933
review_iq ff_hot frf=5800000000.0: gate_margin_v=-0.1028, gate_peak_v=0.1655, gate_cm_pct=0.1987, gate_fund_i_v=0.1737, gate_iq_2lo_deg=0.2114, gate_iq_gain_db=-0.1397, poly_ratio_db=0.2523, poly_angle_deg=90.039, vref_2lo_mv=1.6971, buffer_delay_ps=84.146
review_iq ss_hot frf=5800000000.0 mismatch: gate_margin_v=-0.1232..-0.1134(sigma 0.00304), gate_peak_v=0.144..0.1537(sigma 0.00303), gate_cm_pct=0.6591..1.7285(sigma 0.327), gate_fund_i_v=0.158..0.1673(sigma 0.00248), gate_iq_2lo_deg=-0.2138..1.7294(sigma 0.535), gate_iq_gain_db=-0.1544..0.0231(sigma 0.0436), poly_ratio_db=0.2231..0.2646(sigma 0.0107), poly_angle_deg=89.84..90.15(sigma 0.0924), vref_2lo_mv=1.0055..1.5522(sigma 0.132), buffer_delay_ps=83.097..84.108(sigma 0.264)
review_iq ff_hot frf=5800000000.0 mismatch: gate_margin_v=-0.1108..-0.1002(sigma 0.00331), gate_peak_v=0.1577..0.1678(sigma 0.00316), gate_cm_pct=0.243..1.1276(sigma 0.234), gate_fund_i_v=0.1678..0.1785(sigma 0.00277), gate_iq_2lo_deg=-0.4057..1.8396(sigma 0.666), gate_iq_gain_db=-0.1948..0.0013(sigma 0.0528), poly_ratio_db=0.2323..0.2768(sigma 0.0112), poly_angle_deg=89.915..90.222(sigma 0.0919), vref_2lo_mv=1.4413..2.0728(sigma 0.156), buffer_delay_ps=83.653..84.864(sigma 0.344)
review_iq_exact ss_hot frf=5800000000.0 mismatch: gate_margin_v=-0.1362..-0.12(sigma 0.00381), gate_peak_v=0.1362..0.1448(sigma 0.00216), gate_cm_pct=0.3268..1.6066(sigma 0.368), gate_fund_i_v=0.1483..0.1562(sigma 0.0023), gate_iq_2lo_deg=-1.6108..1.3458(sigma 0.784), gate_iq_gain_db=-0.2198..0.0371(sigma 0.0754), poly_ratio_db=0.2275..0.2714(sigma 0.0112), poly_angle_deg=89.855..90.11(sigma 0.074), vref_2lo_mv=0.7207..1.3485(sigma 0.174), buffer_delay_ps=83.193..84.072(sigma 0.253)
review_iq_exact ff_hot frf=5800000000.0 mismatch: gate_margin_v=-0.1267..-0.1087(sigma 0.00423), gate_peak_v=0.1471..0.1563(sigma 0.00243), gate_cm_pct=0.2397..1.153(sigma 0.231), gate_fund_i_v=0.1571..0.1654(sigma 0.00237), gate_iq_2lo_deg=-1.174..1.5283(sigma 0.808), gate_iq_gain_db=-0.26..0.0645(sigma 0.0796), poly_ratio_db=0.239..0.2838(sigma 0.0115), poly_angle_deg=89.921..90.176(sigma 0.0746), vref_2lo_mv=1.0879..1.762(sigma 0.198), buffer_delay_ps=83.937..84.967(sigma 0.287)
```
