# I/Q method checks

Written by `make iq_checks`; schematic, tt. The first line is the wanted tone at 3.5 GHz with the LO at 1.74 GHz, the second the image tone at 3.46 GHz with the same LO, whose irr_db is its own bin over the wanted bin; the third repeats the first at reltol 1e-5.

```
iq tt flo=1740000000.0 frf=3500000000.0: irr_db=51.912, iq_phase_deg=-0.1985, iq_gain_db=0.0322, cg_i_db=4.5122, cg_q_db=4.5444, vref_i_2lo_mv=5.4566, vref_q_2lo_mv=5.5434
iq tt flo=1740000000.0 frf=3460000000.0: irr_db=52.353, iq_phase_deg=-0.172, iq_gain_db=0.0328, cg_i_db=4.5348, cg_q_db=4.5675, vref_i_2lo_mv=5.4558, vref_q_2lo_mv=5.5425
iq tt frf=3500000000.0: irr_db=54.128, iq_phase_deg=0.0364, iq_gain_db=0.0337, cg_i_db=4.5107, cg_q_db=4.5444, vref_i_2lo_mv=5.4712, vref_q_2lo_mv=5.5645
```
