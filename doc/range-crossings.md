# Range crossings

The five locked corners pair each process extreme with one supply, one temperature and one
set of passives. `make crossings` runs each block's shortest bench at the crossings that they
leave out, defined in `sweeps/crossings.toml` (not a sign-off configuration, so CI does not run
it), on the drawn and extracted core with lo_split and bias from their schematics, and writes
every figure to `doc/range-crossings-runs.md`. The tables below are read from that file
(`make crossings JOBS='-j 8'`, about 2 minutes on 8 cores). Conversion gain is the conv bench at
2.3 and 5.8 GHz RF; the LO figures are review_lo at the same two RF frequencies (LO 1.14 and
2.89 GHz); stab and current run once a crossing.

| Crossing | Process | VDD | Temp | rppd | cmim |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.26 V | -20 C | wcs | wcs |
| ff_cold_lv | ff | 1.14 V | -20 C | bcs | bcs |
| ss_hot_pwcs | ss | 1.14 V | 85 C | wcs | wcs |
| ff_cold_pwcs | ff | 1.26 V | -20 C | wcs | wcs |
| ff_cold_rwcs | ff | 1.26 V | -20 C | wcs | bcs |

## Results

| Crossing | CG 2.3 GHz | CG 5.8 GHz | 2xLO CM at IF, 2.3 GHz | Least LO peak margin | Balance (worst) | Phase error (worst) | VREF - VGQ over gate peak | Phase margin | Supply current |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 10.81 dB | 6.16 dB | 13.4 mV | 83.0 mV | **-1.37 dB** (5.8 GHz) | 2.9 deg | 0.48 to 0.53 | 120.6 deg | 3.14 mA |
| ff_cold_lv | 8.31 dB | 4.60 dB | 12.4 mV | 64.8 mV | +0.21 dB | 4.8 deg | 0.48 to 0.51 | 117.1 deg | 3.28 mA |
| ss_hot_pwcs | 8.13 dB | 3.21 dB | 13.7 mV | 133.5 mV | +0.37 dB | 4.2 deg | 0.47 | 122.5 deg | 2.97 mA |
| ff_cold_pwcs | 10.65 dB | 6.63 dB | 12.8 mV | 82.1 mV | **-1.27 dB** (5.8 GHz) | 4.8 deg | 0.48 to 0.53 | 119.4 deg | 3.47 mA |
| ff_cold_rwcs | 10.51 dB | 6.55 dB | 14.0 mV | 77.6 mV | -0.45 dB | 1.5 deg | 0.49 to 0.54 | 117.2 deg | 3.47 mA |

Every block works at every crossing, and every figure that a locked row reads holds its limit
there: conversion gain at least 3.21 dB (cg_2g3 and cg_5g8 ask at least 0 dB), phase margin
at least 117.1 deg (split_pm asks 45 deg), supply current at most 3.47 mA (idd asks at most
5 mA at tt). The LO peaks clear VREF - VGQ + 0.1 V by at least 64.8 mV at every crossing
(design review R1 asks 30 mV), which is R20's failing case (ff_cold with rppd wcs) passing,
and the 2xLO common mode at the IF pins stays at most 14.0 mV (R14 aims at 15 mV).

Two design targets miss at the crossings, each listed in signoff/pending:

- **LO balance at 5.8 GHz with both passives wcs (R1, R16).** LOP stands 1.37 dB below LON at
  ss_cold_hv and 1.27 dB at ff_cold_pwcs, against 1 dB. High rppd and high cmim together
  raise LON's gain, which follows 2 pi f C2 R4 at the LO, while LOP's path is passive; the
  splitter's loop gain is below one at 2.89 GHz (-7.3 dB, stab), so the feedback does not
  hold the ratio. The locked corners pair ss with wcs passives only at 1.14 V and ff only with
  bcs passives, so no locked corner shows this. The balance pin cannot trim it: from 0.6 to
  1.2 V it moves the balance by 0.1 dB at 2.89 GHz LO (R26, make review).
- **VREF - VGQ against the gate peak (R6).** 0.47 to 0.54, below the 0.5 to 0.7 aimed at at
  several crossings, as at the locked corners.
