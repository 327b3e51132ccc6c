# Where the I/Q pair's mismatch comes from

Written by `make iq_mismatch`; schematic, tt, 5.8 GHz, 16 fixed-seed samples. Each run holds the kit's mismatch at zero (mm_ok=0) on the devices named off: every MOS, rppd, rsil and cmim of a cell named alone, the named devices of cell/DEV+DEV; only the others vary. The samples' draws differ between runs, so only the ranges compare. The LO drive is lo_quad as of commit fb6b515.

```
lo_chain: mismatch off in iq_gm,quad,if_load,bias
iq tt frf=5800000000.0 mismatch: irr_db=33.143..43.593(sigma 2.97), iq_phase_deg=-2.5231..1.7017(sigma 1.31), iq_gain_db=-0.076..0.154(sigma 0.0567), cg_i_db=0.9387..1.436(sigma 0.154), cg_q_db=1.0424..1.5144(sigma 0.145), vref_i_2lo_mv=2.8687..3.2539(sigma 0.119), vref_q_2lo_mv=2.9054..3.2913(sigma 0.116)
cores: mismatch off in lo_split,lo_quad,bias
iq tt frf=5800000000.0 mismatch: irr_db=25.869..46.936(sigma 6.92), iq_phase_deg=-1.1459..4.6217(sigma 1.91), iq_gain_db=-0.0967..0.5385(sigma 0.198), cg_i_db=0.8706..1.3755(sigma 0.129), cg_q_db=1.1303..1.506(sigma 0.114), vref_i_2lo_mv=2.8198..3.1988(sigma 0.112), vref_q_2lo_mv=2.9745..3.3665(sigma 0.109)
gm: mismatch off in lo_split,lo_quad,quad,if_load,bias
iq tt frf=5800000000.0 mismatch: irr_db=28.881..50.564(sigma 6.45), iq_phase_deg=-3.2785..3.3199(sigma 1.85), iq_gain_db=-0.3075..0.3703(sigma 0.194), cg_i_db=0.9786..1.3824(sigma 0.13), cg_q_db=1.0111..1.5096(sigma 0.143), vref_i_2lo_mv=2.8639..3.2358(sigma 0.115), vref_q_2lo_mv=2.8827..3.3082(sigma 0.131)
gm_pairs: mismatch off in lo_split,lo_quad,quad,if_load,bias,iq_gm/XMBLEEDPI+XMBLEEDNI+XMBLEEDPQ+XMBLEEDNQ+XRTP+XRTN+XCB
iq tt frf=5800000000.0 mismatch: irr_db=25.614..56.317(sigma 8.8), iq_phase_deg=-5.2208..3.2112(sigma 2.1), iq_gain_db=-0.4486..0.3657(sigma 0.201), cg_i_db=0.9903..1.5464(sigma 0.134), cg_q_db=1.0607..1.4602(sigma 0.128), vref_i_2lo_mv=2.8778..3.4174(sigma 0.129), vref_q_2lo_mv=2.9152..3.2608(sigma 0.11)
bleed: mismatch off in lo_split,lo_quad,quad,if_load,bias,iq_gm/XMPI+XMNI+XMPQ+XMNQ+XRTP+XRTN+XCB
iq tt frf=5800000000.0 mismatch: irr_db=45.334..47.608(sigma 0.714), iq_phase_deg=-0.0402..0.4052(sigma 0.12), iq_gain_db=0.068..0.0738(sigma 0.00157), cg_i_db=1.2288..1.2323(sigma 0.00112), cg_q_db=1.2997..1.3028(sigma 0.000871), vref_i_2lo_mv=3.0677..3.1015(sigma 0.00902), vref_q_2lo_mv=3.101..3.1209(sigma 0.00576)
term: mismatch off in lo_split,lo_quad,quad,if_load,bias,iq_gm/XMPI+XMNI+XMPQ+XMNQ+XMBLEEDPI+XMBLEEDNI+XMBLEEDPQ+XMBLEEDNQ
iq tt frf=5800000000.0 mismatch: irr_db=46.649..47.05(sigma 0.109), iq_phase_deg=0.2322..0.2455(sigma 0.00371), iq_gain_db=0.0676..0.0727(sigma 0.00141), cg_i_db=1.2303..1.2319(sigma 0.000466), cg_q_db=1.2995..1.3031(sigma 0.00099), vref_i_2lo_mv=3.0823..3.0829(sigma 0.000181), vref_q_2lo_mv=3.1116..3.1121(sigma 0.000154)
```
