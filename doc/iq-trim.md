# I/Q trim runs

Written by `make iq_trim TRIM_CORNERS=tt,ss_hot,ss_cold,ff_cold,ff_hot`; each line is one signoff sim run of signoff/iq.toml on the schematic at 5.8 GHz, with a figure's range over 16 fixed-seed samples, and the mismatch rows' verdicts at every corner. iq_trim searches VIQ in four runs a sample, from mid-range (untrimmed) to the least I/Q phase error (trimmed). iq_trim's deck places the pair on the sources directly, not through surroundings.spice, and its samples are other draws than iq's of the same number (their untrimmed figures differ), so only the ranges compare. The runs, the trim's a corner each:

- signoff sim signoff/iq.toml iq --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at frf=5.8e9 --samples 16, run on 2026-12-24
- tt: copied from doc/iq-trim.md of commit e7081e9 (make iq_trim TRIM_CORNERS=tt,ss_cold, run on 2026-12-24); the pair's cells and pepdbl/trim.py are unchanged since
- ss_hot: signoff sim signoff/iq.toml iq_trim --corner ss_hot --at frf=5.8e9 --samples 16, run on 2026-12-24
- ss_cold: copied from doc/iq-trim.md of commit e7081e9 (make iq_trim TRIM_CORNERS=tt,ss_cold, run on 2026-12-24); the pair's cells and pepdbl/trim.py are unchanged since
- ff_cold: signoff sim signoff/iq.toml iq_trim --corner ff_cold --at frf=5.8e9 --samples 16, run on 2026-12-24
- ff_hot: signoff sim signoff/iq.toml iq_trim --corner ff_hot --at frf=5.8e9 --samples 16, run on 2026-12-24

```
iq tt frf=5800000000.0: irr_db=46.984, iq_phase_deg=0.2414, iq_gain_db=0.0686, cg_i_db=1.2004, cg_q_db=1.269, vref_i_2lo_mv=3.075, vref_q_2lo_mv=3.1031, s11_db=-12.938, zin_re_ohm=75.278, zin_im_ohm=-31.646, p_rf_dbm=-30.085
iq ss_hot frf=5800000000.0: irr_db=40.693, iq_phase_deg=0.8557, iq_gain_db=-0.0943, cg_i_db=-3.5912, cg_q_db=-3.6855, vref_i_2lo_mv=1.6143, vref_q_2lo_mv=1.5873, s11_db=-13.425, zin_re_ohm=78.627, zin_im_ohm=-32.255, p_rf_dbm=-30.092
iq ss_cold frf=5800000000.0: irr_db=41.343, iq_phase_deg=0.9665, iq_gain_db=0.0261, cg_i_db=2.8944, cg_q_db=2.9205, vref_i_2lo_mv=2.9161, vref_q_2lo_mv=2.9899, s11_db=-12.855, zin_re_ohm=73.382, zin_im_ohm=-29.927, p_rf_dbm=-30.082
iq ff_cold frf=5800000000.0: irr_db=47.112, iq_phase_deg=0.1638, iq_gain_db=-0.0725, cg_i_db=2.3693, cg_q_db=2.2968, vref_i_2lo_mv=4.0604, vref_q_2lo_mv=3.9512, s11_db=-11.166, zin_re_ohm=60.39, zin_im_ohm=-20.758, p_rf_dbm=-30.086
iq ff_hot frf=5800000000.0: irr_db=46.624, iq_phase_deg=0.2836, iq_gain_db=-0.0687, cg_i_db=-2.7347, cg_q_db=-2.8034, vref_i_2lo_mv=2.1074, vref_q_2lo_mv=2.0832, s11_db=-12.986, zin_re_ohm=76.993, zin_im_ohm=-33.183, p_rf_dbm=-30.091
iq tt frf=5800000000.0 mismatch: irr_db=27.541..50.866(sigma 7.38), iq_phase_deg=-3.8613..3.1743(sigma 2.03), iq_gain_db=-0.4914..0.2821(sigma 0.216), cg_i_db=0.3621..1.7994(sigma 0.402), cg_q_db=-0.1292..1.7383(sigma 0.46), vref_i_2lo_mv=2.4889..3.7363(sigma 0.303), vref_q_2lo_mv=2.2337..3.5906(sigma 0.332), s11_db=-13.229..-12.767(sigma 0.117), zin_re_ohm=74.997..75.76(sigma 0.201), zin_im_ohm=-32.528..-30.418(sigma 0.531), p_rf_dbm=-30.089..-30.084(sigma 0.00123)
iq ss_hot frf=5800000000.0 mismatch: irr_db=27.788..51.609(sigma 5.95), iq_phase_deg=-2.8546..3.1217(sigma 1.76), iq_gain_db=-0.5623..0.0307(sigma 0.168), cg_i_db=-4.2757..-3.1309(sigma 0.311), cg_q_db=-4.838..-3.3288(sigma 0.361), vref_i_2lo_mv=1.3196..2.0168(sigma 0.165), vref_q_2lo_mv=1.1031..1.8724(sigma 0.185), s11_db=-13.724..-13.24(sigma 0.123), zin_re_ohm=78.302..79.133(sigma 0.212), zin_im_ohm=-33.12..-31.093(sigma 0.508), p_rf_dbm=-30.096..-30.086(sigma 0.00249)
iq ss_cold frf=5800000000.0 mismatch: irr_db=26.441..47.955(sigma 6.54), iq_phase_deg=-3.0632..4.5832(sigma 2.19), iq_gain_db=-0.7103..0.3048(sigma 0.281), cg_i_db=1.8006..3.6362(sigma 0.478), cg_q_db=1.0903..3.5011(sigma 0.59), vref_i_2lo_mv=2.3144..3.6367(sigma 0.325), vref_q_2lo_mv=2.0205..3.5204(sigma 0.37), s11_db=-13.167..-12.694(sigma 0.119), zin_re_ohm=73.133..73.892(sigma 0.196), zin_im_ohm=-30.819..-28.566(sigma 0.567), p_rf_dbm=-30.084..-30.079(sigma 0.00102)
iq ff_cold frf=5800000000.0 mismatch: irr_db=26.957..45.853(sigma 5.7), iq_phase_deg=-3.9069..3.3723(sigma 2.05), iq_gain_db=-0.6091..0.1934(sigma 0.22), cg_i_db=1.4852..2.9615(sigma 0.442), cg_q_db=0.8761..2.8539(sigma 0.486), vref_i_2lo_mv=3.236..4.887(sigma 0.419), vref_q_2lo_mv=2.81..4.6179(sigma 0.446), s11_db=-11.276..-11.112(sigma 0.0418), zin_re_ohm=60.302..60.632(sigma 0.097), zin_im_ohm=-21.381..-19.844(sigma 0.383), p_rf_dbm=-30.089..-30.082(sigma 0.00201)
iq ff_hot frf=5800000000.0 mismatch: irr_db=28.325..47.005(sigma 5.77), iq_phase_deg=-3.4501..2.6282(sigma 1.75), iq_gain_db=-0.4762..0.0733(sigma 0.144), cg_i_db=-3.3336..-2.3679(sigma 0.292), cg_q_db=-3.8097..-2.4868(sigma 0.327), vref_i_2lo_mv=1.7308..2.5402(sigma 0.192), vref_q_2lo_mv=1.5364..2.3984(sigma 0.208), s11_db=-13.267..-12.814(sigma 0.115), zin_re_ohm=76.672..77.493(sigma 0.213), zin_im_ohm=-34.024..-32.041(sigma 0.497), p_rf_dbm=-30.092..-30.09(sigma 0.000324)
row cg_i_3g5, missed on the schematic: -3.5912 dB (at least 4.5) at ss_hot frf=5800000000.0; 5 values from -3.5912 to 2.8944, 5 outside
row cg_q_3g5, missed on the schematic: -3.6855 dB (at least 4.5) at ss_hot frf=5800000000.0; 5 values from -3.6855 to 2.9205, 5 outside
row cg_i_edges, missed on the schematic: -3.5912 dB (at least 1.5) at ss_hot frf=5800000000.0; 5 values from -3.5912 to 2.8944, 3 outside
row cg_q_edges, missed on the schematic: -3.6855 dB (at least 1.5) at ss_hot frf=5800000000.0; 5 values from -3.6855 to 2.9205, 3 outside
row iq_phase_2g3, met on the schematic: 0.9665 deg (at least -1, at most 1) at ss_cold frf=5800000000.0; 5 values from 0.1638 to 0.9665
row iq_gain_2g3, met on the schematic: -0.0943 dB (at least -0.2, at most 0.2) at ss_hot frf=5800000000.0; 5 values from -0.0943 to 0.0686
row irr_2g3, met on the schematic: 40.6929 dB (at least 40) at ss_hot frf=5800000000.0; 5 values from 40.693 to 47.112
row iq_phase_3g5, met on the schematic: 0.9665 deg (at least -1, at most 1) at ss_cold frf=5800000000.0; 5 values from 0.1638 to 0.9665
row iq_gain_3g5, met on the schematic: -0.0943 dB (at least -0.2, at most 0.2) at ss_hot frf=5800000000.0; 5 values from -0.0943 to 0.0686
row irr_3g5, met on the schematic: 40.6929 dB (at least 40) at ss_hot frf=5800000000.0; 5 values from 40.693 to 47.112
row iq_phase_5g8, met on the schematic: 0.9665 deg (at least -1, at most 1) at ss_cold frf=5800000000.0; 5 values from 0.1638 to 0.9665
row iq_gain_5g8, met on the schematic: -0.0943 dB (at least -0.2, at most 0.2) at ss_hot frf=5800000000.0; 5 values from -0.0943 to 0.0686
row irr_5g8, met on the schematic: 40.6929 dB (at least 40) at ss_hot frf=5800000000.0; 5 values from 40.693 to 47.112
row irr_mismatch, missed on the schematic: 26.4412 dB (at least 30) at ss_cold frf=5800000000.0 sample 12; 80 values from 26.441 to 51.609, 14 outside
row iq_gain_mismatch, missed on the schematic: -0.7103 dB (at least -0.5, at most 0.5) at ss_cold frf=5800000000.0 sample 12; 80 values from -0.7103 to 0.3048, 4 outside
row s11, met on the schematic: -11.1657 dB (at most -10) at ff_cold frf=5800000000.0; 5 values from -13.425 to -11.166
iq_trim tt frf=5800000000.0 mismatch: viq_trim_v=0.5596..0.6201(sigma 0.0206), viq_offset_mv=-40.352..20.119(sigma 20.6), irr_untrimmed_db=30.491..50.97(sigma 5.74), irr_trimmed_db=33.994..59.196(sigma 9.1), iq_phase_untrimmed_deg=-1.6356..3.0375(sigma 1.55), iq_phase_trimmed_deg=-0.1707..0.0536(sigma 0.0589), iq_gain_untrimmed_db=-0.0908..0.3298(sigma 0.137), iq_gain_trimmed_db=-0.0696..0.3468(sigma 0.142)
iq_trim ss_hot frf=5800000000.0 mismatch: viq_trim_v=0.5134..0.5833(sigma 0.0217), viq_offset_mv=-56.554..13.316(sigma 21.7), irr_untrimmed_db=29.871..48.318(sigma 5.5), irr_trimmed_db=31.414..62.523(sigma 8.65), iq_phase_untrimmed_deg=-0.9818..3.5953(sigma 1.44), iq_phase_trimmed_deg=-0.176..0.003(sigma 0.0525), iq_gain_untrimmed_db=-0.1977..0.2368(sigma 0.127), iq_gain_trimmed_db=-0.1986..0.4668(sigma 0.222)
iq_trim ss_cold frf=5800000000.0 mismatch: viq_trim_v=0.5236..0.579(sigma 0.0178), viq_offset_mv=-46.416..8.997(sigma 17.8), irr_untrimmed_db=28.183..50.053(sigma 6.43), irr_trimmed_db=29.466..63.895(sigma 9.96), iq_phase_untrimmed_deg=-0.9979..3.9027(sigma 1.56), iq_phase_trimmed_deg=-0.235..0.0513(sigma 0.0935), iq_gain_untrimmed_db=-0.1595..0.4144(sigma 0.185), iq_gain_trimmed_db=-0.1504..0.5833(sigma 0.24)
iq_trim ff_cold frf=5800000000.0 mismatch: viq_trim_v=0.5916..0.65(sigma 0.0195), viq_offset_mv=-38.412..19.995(sigma 19.5), irr_untrimmed_db=31.256..68.446(sigma 9.58), irr_trimmed_db=37.663..73.322(sigma 11.3), iq_phase_untrimmed_deg=-1.281..3.1345(sigma 1.52), iq_phase_trimmed_deg=-0.3271..0.1449(sigma 0.109), iq_gain_untrimmed_db=-0.2341..0.2361(sigma 0.136), iq_gain_trimmed_db=-0.2273..0.1941(sigma 0.129)
iq_trim ff_hot frf=5800000000.0 mismatch: viq_trim_v=0.5191..0.5937(sigma 0.0266), viq_offset_mv=-50.884..23.725(sigma 26.6), irr_untrimmed_db=31.921..52.273(sigma 5.29), irr_trimmed_db=37.691..65.004(sigma 8.21), iq_phase_untrimmed_deg=-1.2597..2.8513(sigma 1.46), iq_phase_trimmed_deg=-0.011..0.0084(sigma 0.00595), iq_gain_untrimmed_db=-0.1795..0.218(sigma 0.0992), iq_gain_trimmed_db=-0.1766..0.2266(sigma 0.0999)
```
