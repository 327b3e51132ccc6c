# pepdbl

pepdbl is a double-balanced subharmonic down-conversion mixer for the direct-conversion
receiver of a 2.3 to 5.8 GHz radio, on IHP SG13G2 with sg13_lv MOS only, from 1.2 V
(1.14 to 1.26 V) over -20 to 85 C. A single-ended half-rate LO is split into two antiphase
drives that switch a push-push quad twice per LO period, so the RF current is commutated at
2xLO and converted to a 20 MHz IF. The 2xLO product is common mode at both ports, so 2xLO
leakage to the antenna and the self-mixing DC offset that follows from it cancel by symmetry.
The core (transconductor, quad and IF load) is drawn in Magic, and every row of the
specification that runs on transistors runs on its extraction. A Verilog-A model
(`model/pepdbl_mixer.va`), whose parameters come from block runs at each corner, carries
the linearity row. The datasheet is `doc/datasheet.md`. Its I/Q pair, `pepdbl_iq` (two cores
driven in quadrature by `lo_quad`), is built in transistors and simulated on its schematic; its
results are in [The I/Q pair](#the-iq-pair-pepdbl_iq) below.

```
 VDD ---+--------------------------------------------+------------------------+
        |                                            | if_load: PMOS pair,    |
  LO --+-- rsil 50 -- VSS               IFP <--------+ rppd centre tap,       +-------> IFN
       |                                             | 0.86 pF cmim to VDD    |
     [cmim]  +------------- lo_split -------------+  | on each IF pin         |
       +---->| push-pull inverter at gain -1      |  +------------------------+
             | (M2, M3, rppd // cmim feedback),   |        ^          ^
             | M1 diode from IBS, M5 balance at   |   +----+----------+----+
             | VBAL, series rppd on LOP           |   | quad: per branch a  |
             +--LOP----------------LON------------+   | push-push pair and  |
                 |  [cmim]          |  [cmim]         | a steering device   |
                 +------------------+---------------->| at VREF; VREF to VGQ|
                                                      | by cmim             |
                                                      +--DP-----------DN----+
  RFP --+-- rsil 50 --+                                  ^  ^      ^  ^
        |             VBRF (cmim to VSS)                 |  bleed PMOS at VBLD
  RFN --+-- rsil 50 --+--- rf_gm: two common-source NMOS +------------+

  IREF --> bias: mirrors and replicas --> VBRF, VREF, VGQ (one current, one rppd), IBS, VBLD
           \_____________________ pepdbl_core (drawn): rf_gm, quad, if_load ____________/
```

## Results

Every figure of the first table comes from `signoff run signoff/pepdbl.toml` (the run that
`.ci/run` makes; in the CI run of 2026-12-23 on a clean clone it took 14 min 39 s on 8 cores,
10 min 6 s of it the rows and 4 min 33 s the planted faults), with the drawn and extracted core (`make extract`,
capacitance only) and lo_split and bias from their schematics. signoff's own table marks
these rows "met on the schematic"; lo_split and bias have no layout, and each run folder's
cells.spice holds the extracted core. Rows with mismatch take the worst of 16 fixed-seed
samples at each of the five corners; the floor rows read the perfectly symmetric copy
(schematic netlists). Extraction is capacitance only, so every extracted isolation figure is
an upper bound: substrate and resistive coupling are not in it. The run ends SIGNOFF PASS.

| Row | Limit | Worst | Margin | Worst at | Netlist |
|---|---|---|---|---|---|
| function_tt: conversion gain, 3.5 GHz, -30 dBm, typical | >= 3 dB | 7.62 dB | 4.62 dB | tt | extracted core |
| cg_3g5: conversion gain, 3.5 GHz, every corner | >= 3 dB | 5.39 dB | 2.39 dB | ss_hot | extracted core |
| cg_2g3: conversion gain, 2.3 GHz, every corner | >= 0 dB | 6.65 dB | 6.65 dB | ss_hot | extracted core |
| cg_5g8: conversion gain, 5.8 GHz, every corner | >= 0 dB | 2.18 dB | 2.18 dB | ss_hot | extracted core |
| iso_2lo_rf: 2xLO-to-RF isolation, 5.8 GHz | >= 40 dB | 72.4 dB (upper bound) | 32.4 dB | ss_cold, sample 8 | extracted core, C only |
| iso_lo_rf: LO-to-RF isolation, 5.8 GHz | >= 45 dB | 76.2 dB (upper bound) | 31.2 dB | ss_hot, sample 4 | extracted core, C only |
| psrr_if: 30 MHz supply tone to IF, 3.5 GHz RF (LO 1.74 GHz); lower toward 5.8 GHz RF, still above 30 dB | >= 30 dB | 41.2 dB | 11.2 dB | ss_hot, sample 8 | extracted core |
| floor_2lo_rf | >= 60 dB | 265 dB | 205 dB | tt | symmetric copy, schematic |
| floor_lo_rf | >= 65 dB | 267 dB | 202 dB | tt | symmetric copy, schematic |
| floor_psrr_if | >= 50 dB | 230 dB | 180 dB | tt | symmetric copy, schematic |
| split_pm: phase margin of the splitter's loop | >= 45 deg | 116.7 deg | 71.7 deg | ff_cold | splitter schematic, extracted core as its load |
| iip3: IIP3, 3.5 GHz, two tones 2 MHz apart | >= -12 dBm | -4.50 dBm | 7.50 dB | ss_cold | model, parameters from the extracted core |
| model_cg_agree: model against transistors, CG at 3.5 GHz | <= 1 dB | 0.063 dB | 0.94 dB | ss_hot | model against the whole mixer, extracted core |
| idd: supply current, LO running | <= 5 mA | 3.24 mA | 1.76 mA | tt | extracted core |
| nf_ssb: SSB noise figure, 3.5 GHz (stretch, an estimate from .noise) | <= 20 dB | 21.7 dB | missed by 1.7 dB | tt | extracted core |

The model's IIP3 at the other corners is -3.18 dBm (tt), -3.06 (ss_hot), -2.08 (ff_cold) and
-2.51 (ff_hot). The recorded two-tone transistor run (`make two_tone`, written to
`doc/two-tone.md`; whole mixer, extracted core) gives IIP3 -3.30 dBm at tt and -4.84 dBm at
ss_cold, against the model's -3.18 and -4.50 dBm at the same corners; the model's parameters
at every corner are listed there too.

`signoff run signoff/core.toml` (about 30 s on 8 cores) judges the drawn core alone: KLayout DRC
with no violation, LVS (Magic and netgen) matched, pex matched, and core_cg_3g5 (conversion
gain at 3.5 GHz inside the whole mixer, at least 3 dB) 5.39 dB at ss_hot, 2.39 dB over the
limit; tt 7.62, ss_cold 8.86, ff_cold 7.81, ff_hot 5.85 dB. The runs catch their three planted
faults: a slipped digit in the bias replica's mirror (`tests/faults/bias_replica_width.patch`,
caught by idd: 8.0 mA), a slipped decimal point in the replica's bleed device, which starves the
quad and moves the model (`tests/faults/bias_bleed_replica_width.patch`, caught by iip3:
-18.3 dBm at ss_cold), and a steering device drawn onto the wrong IF net
(`tests/faults/layout_steering_drain.patch`, caught by lvs).

Both runs end SIGNOFF PASS. `signoff/pending` lists what is still missed: the stretch row
nf_ssb, the I/Q pair's missed targets (below), and the design targets and design-review findings
that are still open, each with its reason.

Design targets beside the locked rows (`make review`, recorded in `doc/review-runs.md`, and
`make crossings`, in `doc/range-crossings.md`; extracted core, splitter and bias schematic):

| Target | Aim | Result | Where |
|---|---|---|---|
| CG at 3.5 GHz, every corner | >= 4.5 dB | 5.39 dB | ss_hot (signoff run) |
| CG at 2.3 and 5.8 GHz, every corner | >= 1.5 dB | 2.18 dB | ss_hot, 5.8 GHz (signoff run) |
| CG lost from +4 to +2 dBm of LO | <= 1.5 dB | 1.13 dB tt, 0.99 dB ss_hot | make review |
| LO peak over VREF - VGQ + 0.1 V, 1.14 and 2.89 GHz LO | >= 30 mV | 75.3 mV | ff_cold, 2.89 GHz |
| LOP over LON at the quad gates | within 1 dB | -0.91 to +0.83 dB; 16 samples -0.996 to +0.92 dB; -1.37 dB at a range crossing (missed) | ss_cold and ff_hot; ss/1.26 V/-20 C |
| LON phase error | <= 10 deg | 9.40 deg; 11.27 deg on the worst of 16 samples (missed) | ss_hot, 2.89 GHz |
| VREF - VGQ over the gate peak | 0.5 to 0.7 | 0.43 to 0.53 (missed, traded for the LO-drop target) | every corner |
| 2xLO common mode at the IF pins, tt | <= 15 mV | 11.5 mV at 3.5 GHz, 14.0 mV at 2.3 GHz; 14.7 mV at ss_hot, 2.3 GHz | tt (signoff run) |
| psrr_if, worst of 16 samples | >= 36 dB | 41.2 dB | ss_hot (signoff run) |
| Supply current at tt | <= 4.5 mA | 3.24 mA | tt (signoff run) |
| Quad gate and DP/DN wiring | 25 and 20 fF | 22.8 and 26.4 fF (DP/DN over) | `doc/layout.md` |

Against the plan's budget for conversion gain at 3.5 GHz (same signoff run, extracted core):

| Corner | Budget | Result |
|---|---|---|
| tt | 7.6 dB | 7.62 dB |
| ss_hot (ss, 1.14 V, 85 C, rppd and cmim low) | >= 6 dB | 5.39 dB |
| ss_cold (ss, 1.14 V, -20 C, rppd and cmim high) | | 8.86 dB |
| ff_cold (ff, 1.26 V, -20 C, rppd and cmim low) | | 7.81 dB |
| ff_hot (ff, 1.14 V, 85 C, rppd and cmim low) | | 5.85 dB |

ss_hot stays 0.61 dB below the budget's 6 dB; the locked row and the 4.5 dB target hold there.

## Layout

![layout of pepdbl_core](doc/layout.png)

pepdbl_core, 117.0 x 102.9 um, drawn by `layout/pepdbl_core.tcl` with the kit's Magic device
generators and rendered by `make layout-png` from build/layout/pepdbl_core.gds. The gm pair is
interdigitated with dummies, each quad branch's three devices share the array's centroid, and
the cell is mirror-symmetric about the IFP/IFN axis. `doc/layout.md` gives the floorplan and
each net's extracted capacitance.

## The I/Q pair (pepdbl_iq)

`pepdbl_iq` (`spice/pepdbl_iq.spice`) is the receiver's I/Q down-converter: two pepdbl cores on
one RF port, their quads driven 45 deg apart at the LO, so that their 2xLO switching is 90 deg
apart and the two IFs are in quadrature. lo_split is the single mixer's; `lo_quad` turns its
LOP/LON into the two paths' gate drives; `iq_gm` holds one 100 ohm termination and both cores'
transconductors (each rf_gm's pair with its bleed devices); each core's quad and if_load are
the drawn core's cells, here from their schematics; one bias serves both, and each quad takes
VREF and VGQ through its own 10 kOhm. The pair is built in transistors and simulated on the
schematic with estimated wire loads; it has no layout yet. Its rows in `signoff/iq.toml` are
the plan's targets (there are no locked limits for the pair), judged in the pair's own
configuration.

```
                  +------------------------------- lo_quad --------------------------------+
 LO -> lo_split --| LOP/LON -1 pF-> RC polyphase, three stages (poles 1.0, 1.8, 3.15 GHz)   |
                  |  -> eight-node resistive ring: I at 22.5 deg, Q at 67.5 deg about the   |
                  |     bisector (29:12), four nodes carrying gate dummies                  |
                  |  -> a path each: stages A, B, C (current-mode, rppd loads), two source  |
 VIQ (1 kOhm) --->|     followers; the trim pair's MOS capacitors at the followers' gates   |
                  +-------GIP/GIN (0 deg at the LO)---------------GQP/GQN (45 deg)---------+
                              |                                        |
 RFP/RFN --+-- iq_gm: 2 x 50 ohm rsil to VBRF, two common-source NMOS pairs, bleed PMOS
           |                  | DIP/DIN                                | DQP/DQN
           |             quad (I) -- if_load --> IFIP/IFIN        quad (Q) -- if_load --> IFQP/IFQN
 IREF -> bias: VBRF, VBLD, IBS; VREF and VGQ to each quad through 10 kOhm of rppd
 IREF -> lo_quad's own mirrors: the stages' tails
```

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V, 0 |
| RFP, RFN | in | 100 ohm differential, shared by both cores |
| LO | in | single-ended LO at (frf - 20 MHz)/2, as the single mixer's |
| IFIP, IFIN, IFQP, IFQN | out | the I and Q IFs, each into 20 kOhm // 2 pF differential |
| IREF | in | 20 uA reference current |
| VBAL | in | the splitter's balance bias, 0.9 V nominal |
| VIQ | in | I/Q phase trim, 0 to VDD from a 1 kOhm DAC; VDD/2 is mid-range (untrimmed) |

Every figure of the two tables below comes from `signoff run signoff/iq.toml` in the last CI
run of 2026-12-24 on a clean clone (1680 s, below; schematic, with estimated wire loads;
lo_split, bias, quad and if_load from their schematics too, none extracted); the first table's
figures are the same as in the day's earlier CI runs, s11 now read from the iq runs (-12.94 dB
at tt there against -12.9 dB from the ports deck). Mismatch rows take the worst of 16 fixed-seed
samples. The run ends SIGNOFF OPEN: 14 of its 28 rows miss, each listed in `signoff/pending`
with the attempts made at it, and the planted fault is caught.

| Row | Target | tt | Worst | Worst at | Status |
|---|---|---|---|---|---|
| cg_i_3g5, cg_q_3g5: CG of each path, 3.5 GHz, every corner | >= 4.5 dB | 4.51, 4.54 dB | 0.06, 0.08 dB | ss_hot | missed (ff_hot 0.67 dB too) |
| cg_i_edges, cg_q_edges: CG at 2.3 and 5.8 GHz, every corner | >= 1.5 dB | 1.20, 1.27 dB (5.8 GHz) | -3.59, -3.69 dB | ss_hot, 5.8 GHz | missed |
| iq_phase_2g3, iq_phase_3g5, iq_phase_5g8: I/Q phase error | within 1 deg | -0.20, -0.20, +0.24 deg | -0.72, -0.90, +0.97 deg (10 ps step) | ff_cold, ff_cold, ss_cold | met at 2.3 and 3.5 GHz; at 5.8 GHz missed at ss_cold, where both fail with a 5 ps step (the iq bench's 10 ps step does not resolve the 5.8 GHz phase) |
| iq_gain_2g3, iq_gain_3g5, iq_gain_5g8: I/Q gain imbalance | within 0.2 dB | -0.01, +0.03, +0.07 dB | -0.093, +0.039, -0.094 dB | ff_hot, ff_cold, ss_hot | met |
| irr_2g3, irr_3g5, irr_5g8: image rejection | >= 40 dB | 55.0, 51.9, 47.0 dB | 43.0, 41.7, 40.7 dB (10 ps step) | ff_hot, ff_cold, ss_hot | met at 2.3 and 3.5 GHz; at 5.8 GHz missed at ss_cold, where both fail with a 5 ps step (the iq bench's 10 ps step does not resolve the 5.8 GHz phase) |
| irr_mismatch: image rejection, 5.8 GHz, untrimmed, tt and ss_hot | >= 30 dB | 27.5 dB | 27.5 dB | tt, sample 12 | missed (ss_hot 27.8 dB) |
| iq_gain_mismatch: gain imbalance, 5.8 GHz, tt and ss_hot | within 0.5 dB | -0.49 dB | -0.56 dB | ss_hot, sample 12 | missed |
| s11: RF port match, 5.8 GHz, every corner | <= -10 dB | -12.9 dB | -11.2 dB | ff_cold | met |
| iso_lo_rf: LO-to-RF isolation, 5.8 GHz, ss_hot, 16 samples | >= 45 dB | | 84.7 dB | sample 3 | met |
| iso_2lo_rf: 2xLO-to-RF isolation, 5.8 GHz, ss_hot, 16 samples | >= 40 dB | | 80.8 dB | sample 5 | met |
| psrr_ifi, psrr_ifq: 30 MHz supply tone at each IF, ss_hot, 16 samples | >= 30 dB | | 24.1, 23.5 dB | samples 1 and 5 | missed |
| idd: supply current, LO running | <= 15 mA | 17.0 mA | 17.0 mA | tt | missed |
| floor_irr: floor of the image-rejection method, symmetric cores, stiff RF sources | >= 60 dB | 61.1 dB | 61.1 dB | tt | met |

The plan's second cut adds five rows (the same CI run; `signoff sim signoff/iq.toml BENCH
--corner C` at each corner gave the same figures); all but gate_tone miss on this lo_quad, and
each stands in `signoff/pending`:

| Row | Target | tt | Worst | Worst at | Status |
|---|---|---|---|---|---|
| gate_margin: smallest quad gate peak over VREF - VGQ + 0.1 V, 2.89 GHz LO, every corner | >= 0 V | -38 mV | -95 mV | ss_hot | missed |
| poly_balance, poly_balance_deg: polyphase P0 against P90 with its real loads, 1.14 to 2.89 GHz, every corner | within 0.05 dB, 0.1 deg | 0.20 dB, 0.58 deg | 0.27 dB, 0.66 deg | ff_cold, ss_cold | missed |
| iq_angle_plo: the gates' I/Q angle at 0 and +8 dBm against +4 dBm of LO, 1.14 GHz, tt and ff_cold | within 0.5 deg | 0.74 deg | 0.74 deg | tt | missed |
| gate_tone: 30 MHz supply tone on gate common mode - VREF, every corner | >= 20 dB | 27.3 dB | 23.8 dB | ss_cold | met |
| floor_irr_50: the floor deck on 50 ohm RF sources at 0.35 V of gate drive, tt | >= 45 dB | 44.5 dB | 44.5 dB | tt | missed |

A second cut of lo_quad was built and run in full (commit ae044ea, `signoff run
signoff/iq.toml` on the schematic): after the first cut's stages A and B it took a split-gate
class-AB driver and output stage a path, copies of stage A on the four unused ring nodes, and a
replica of the quad branch per core that set VREF from that core's own drive. It drew 14.2 mA at
tt, kept 6.5 dB of CG at ss_hot, 3.5 GHz and 1.96 dB at 5.8 GHz, and met gate_margin at every
corner; but its drive had no ceiling, 0.6 to 0.7 V at the cold corners, and nine rows that this
lo_quad meets were missed there (the I/Q phase to -2.43 deg and the image rejection to 32.2 dB
at ss_cold and ff_cold, floor_irr 59.6 dB). lo_quad is therefore still the first cut described
above; `doc/failures.md` (I/Q pair, second cut) records the second cut's trials, and the fix it
lacks, a gate amplitude held within about 0.30 to 0.42 V over the corners and band, is not built.

The isolation figures are from the schematic with estimated wire loads and no substrate, so
they are upper bounds. At 85 C the buffers' gain falls about 5 dB and the quad gates sit at 0.19
to 0.26 V (R22, R48 in the review), which sets the CG misses; lo_quad's three stages and two
followers a path take 13.6 mA of the 17.0 mA.

The mismatch rows at the other three corners and the VIQ trim come from `make iq_trim`
(`doc/iq-trim.md`, schematic, all five corners: the mismatch sweep and the trim at ss_hot,
ff_cold and ff_hot run later on 2026-12-24, the trim at tt and ss_cold from its earlier run that
day on the same cells). Untrimmed, the worst of 16 samples at 5.8 GHz reads 27.5 dB (tt), 27.8 (ss_hot),
26.4 (ss_cold), 27.0 (ff_cold) and 28.3 dB (ff_hot), sample 12 each time, its gain imbalance
-0.49, -0.56, -0.71, -0.61 and -0.48 dB. The trim searches VIQ for the least I/Q phase error on
16 samples of its own deck, which are other draws than the iq bench's:

| Corner | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| worst image rejection, untrimmed (iq_trim's samples) | 30.5 dB | 29.9 dB | 28.2 dB | 31.3 dB | 31.9 dB |
| worst image rejection, trimmed | 34.0 dB | 31.4 dB | 29.5 dB | 37.7 dB | 37.7 dB |
| worst gain imbalance, trimmed | 0.35 dB | 0.47 dB | 0.58 dB | -0.23 dB | 0.23 dB |

Trimmed, the phase is within 0.33 deg everywhere; the gain imbalance stays, and at ss_hot and
ss_cold the MOS capacitors that move the phase widen it (R70), so ss_cold misses 30 dB even
trimmed. `make iq_mismatch` (`doc/iq-mismatch.md`, tt, 5.8 GHz) holds the kit's mismatch at
zero cell by cell: the gain spread is 0.19 dB sigma with only iq_gm varying, 0.20 dB with the
two cores, and 0.06 dB with only lo_split and lo_quad: the gain imbalance that holds the
mismatch rows comes from iq_gm's transconductors, not from the LO chain; split one level
further (same run), the gm pairs alone spread it 0.201 dB and the phase 2.10 deg sigma, the
bleed devices and the termination 0.002 dB each. Larger gm devices
(120u/0.2u, a hand run at tt) lifted the worst sample to 30.2 dB but cost 2.9 dB of CG at 5.8 GHz
and the nominal image rejection (38.6 dB), and were not kept (`doc/failures.md`).

The pair's benches drive it through the single mixer's sources (`benches/sources.spice` with
pair = 1: VIQ at VDD/2 through the trim DAC's 1 kOhm, and the next stage, 20 kOhm // 2 pF, on
the Q IF as on the I IF):

| Bench | Stimulus | Figures | Rows | Run time (the 3466 s CI run of 2026-12-24 below, 8 at a time, unless named) |
|---|---|---|---|---|
| iq | RF tone at frf, -30 dBm, both IFs, each core's VREF and the RF pin currents recorded | irr_db, iq_phase_deg, iq_gain_db, cg_i_db, cg_q_db, vref_i_2lo_mv, vref_q_2lo_mv, s11_db | cg, iq_phase, iq_gain, irr, the mismatch rows and s11 (5.8 GHz) | 129 to 234 s |
| iq_floor | the symmetric cores, gates at exact 45 deg bench phases through 100 ohm, stiff RF sources, or 50 ohm ones at a set gate amplitude | as iq | floor_irr, floor_irr_50 | 46 s |
| poly | ac, LO only: lo_quad's polyphase outputs with their loads | poly_balance_db, poly_balance_deg | poly_balance, poly_balance_deg | about 1 s (last CI run, file times) |
| iq_angle | LO only, at 0, +4 and +8 dBm | iq_angle_plo_deg | iq_angle_plo | about 155 s, three transients (last CI run, file times) |
| leak, supply, current, ports | the single mixer's decks with pair = 1 | iso_lo_rf_db, iso_2lo_rf_db; psrr_if_db, psrr_ifq_db, gate_tone_db; idd_ma; s11_db | iso_lo_rf, iso_2lo_rf, psrr_ifi, psrr_ifq, gate_tone, idd; ports none (s11 comes from the iq runs since the CI run named here) | 153 to 203, 113 to 159, 116, 181 to 223 s |
| review_iq, review_iq_exact | LO only; the second with exact antiphase sources in the splitter's place | gate peaks and margin, gate common mode, I/Q angle and gain at the gates, the polyphase's ratio and angle, buffer delay | none (make review_iq, `doc/review-iq-runs.md`) | not read |
| iq_trim | command (`pepdbl/trim.py`): four pair runs a sample, VIQ from mid-range by secant steps to the least phase error | viq_trim_v, irr, phase and gain untrimmed and trimmed | none (make iq_trim) | about 10 min a sample, six at a time |

The 3466 s run's times are about twice those of the CI run of 2026-12-23 (57 to 100 s an iq run) for
the same decks and netlists; nothing in the runs changed between the two, so the difference is
the machine's, and the whole CI's time below shows it too.

`doc/design_review.rst` holds the pair's review: the plan's findings R21 to R27, the two
reviews of the changed lo_quad plan (R36 to R57) and R58 from the pair's runs; `doc/failures.md`
(I/Q pair) records what was tried, and `signoff/pending` what is still missed, each with its
attempts. The planted fault `tests/faults/lo_quad_ring_unit.patch` (one ring unit 44 um long
instead of 4.4 um) is a [[fault]] of iq.toml; the CI run above reports it caught by iq_phase_3g5, whose worst corner
reads -19.1 deg (ss_cold) against 1 deg.

## Getting started

On a machine with the tools below, two commands do everything, each building what it needs
from source first (netlists, layout, extraction):

    make typical    # the mixer at the typical corner on the extracted core: gain at 2.3, 3.5 and 5.8 GHz, the measurement floors, supply current, and the model's IIP3 and agreement; then the I/Q pair at tt: each path's CG, the I/Q phase error and the image rejection at the three band points (about 4 min once built)
    make test       # the measurement code's tests (CI runs this too)

`make two_tone` runs the two-tone transistor sweep at tt and ss_cold and the model bench at
every corner, and writes `doc/two-tone.md` and `doc/datasheet/two_tone.csv`. `make
datasheet-runs` copies the locked rows of the last full `signoff run` and runs the
datasheet's sweeps into `doc/datasheet/`; `make plots` draws the datasheet's curves from those
tables and `make datasheet` writes its generated sections. `make review` runs the design-review benches and writes `doc/review-runs.md`; `make
crossings` runs each block's shortest bench at the range crossings that the locked corners
leave out and writes `doc/range-crossings-runs.md` (summary in `doc/range-crossings.md`).
`make review_iq`, `make iq_trim`, `make iq_checks` and `make iq_mismatch` are the I/Q pair's records (below).
`.ci/run` is the whole CI: it installs what it needs, builds netlists, layout and extraction
from source, runs the tests and then `signoff run` on every configuration in `signoff/`
(`core.toml`, the drawn core; `iq.toml`, the I/Q pair; `pepdbl.toml`, the whole mixer), and
prints `signoff/pending`. In its run of 2026-12-23 on a clean clone with an empty HOME the three
sign-off runs took about 40 s (core.toml), 15 min 21 s (iq.toml: 14 min 5 s of rows, 1 min 16 s
of the planted fault) and 14 min 39 s (pepdbl.toml), and the whole CI 1873 s (31 min 13 s)
against the 30 minutes it aims at. Its run of 2026-12-24 on a clean clone with an empty
HOME, the one the pair's tables above come from, ended with core.toml and pepdbl.toml at SIGNOFF PASS and iq.toml at SIGNOFF OPEN, and took
3466 s (57 min 46 s): iq.toml's rows 1820 s and its fault 129 s, pepdbl.toml's rows 1034 s and its
faults 388 s. pepdbl.toml's decks and netlists were the same in both runs, and its rows took 1.7
times as long, so most of the difference is the machine's speed on that day, not the pair. A
later run the same day, on a fresh clone with the specification's folder beside it (so the lock
check ran, and passed), ended the same three ways in 2924 s (48 min 44 s): iq.toml's rows
1373 s, pepdbl.toml's rows 964 s and faults 406 s. The last run of 2026-12-24, the same way, with
the pair's five new rows and their poly and iq_angle benches, and s11 read from the iq runs
instead of five ports runs (`doc/iq-timing.md`), ended the same three ways in 1680 s (28 min):
core.toml about 31 s, iq.toml's rows 811 s and its fault 60 s, pepdbl.toml's rows 531 s and its
faults 222 s; pepdbl.toml's decks were again unchanged, so the machine's speed again moves most
of the time. A rerun on the next commit (documents and pending reasons only changed) ended the
same three ways in 1640 s. One row
pair moved out of R27's placement to keep CI near its aim: the pair's mismatch rows
(irr_mismatch, iq_gain_mismatch) run in CI at tt and ss_hot only, and `make iq_trim` runs them at
all five corners, because a pair run takes 57 to 100 s when eight share the machine (129 to 234 s
in the slower run) and 48 more would add about 10 minutes (about 20 in the slower run).

The project needs ngspice 45, OpenVAF, xschem, Magic, netgen and KLayout, the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`), Python 3 with NumPy, pytest and the klayout module (matplotlib for `make plots`), and
`signoff`, the sign-off tool that judges the benches against the locked limits in
`signoff/pepdbl.limits.toml` and `signoff/core.limits.toml` and checks the layout (DRC, LVS,
extraction). Only SIGNOFF PASS, the last line of `signoff run`, is signed off.

## Ports

| Pin | Direction | DC at tt | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V, 0 | one supply; substrate at VSS |
| RFP, RFN | in | 0.535 V (VBRF) | 100 ohm differential rsil termination, also the transconductor's bias tee |
| LO | in | 0 V | single-ended LO, 50 ohm rsil to VSS, AC-coupled into the splitter |
| IFP, IFN | out | 0.697 V | differential IF, no buffer; drives 20 kOhm // 2 pF differential |
| IREF | in | 0.469 V | 20 uA reference current into the bias generator |
| VBAL | in | 0.9 V nominal | gate bias of the splitter's balance device (the trim point) |

The DC levels are the means over the last 100 ns of the tt conv run of the signoff run above
(RF, IF) and of a hand run of its tt current deck with the IREF node saved (IREF).

## Test conditions

Every bench drives the mixer as in `benches/surroundings.spice`: RF from two antiphase 50 ohm
sources (an ideal balun) through DC blocks, at the available power prf; LO from a 50 ohm
source at +4 dBm available (plo) for every bench, at (frf - 20 MHz)/2; IREF 20 uA from a
source of 1 MOhm // 1 pF to VSS; VBAL at its nominal 0.9 V through 1 kOhm; the supply through
0.5 ohm; the next stage, 20 kOhm // 2 pF differential, on IF. Each transient settles for
100 ns and then records two 100 ns windows, sampled every 10 ps. Every tone is on a 10 MHz
grid, so each window holds whole periods and `pepdbl/measure.py` reads single DFT bins. A leak
is the larger of its differential bin and that bin's change between the windows, so no figure
claims to resolve what the method can't.

| Bench | Stimulus | Figures | Rows | Run time (one run, one thread) |
|---|---|---|---|---|
| conv | RF tone at frf, -30 dBm | cg_db, if_cm_2lo_mv (2xLO common mode at the IF pins) | function_tt, cg_3g5, cg_2g3, cg_5g8; core_cg_3g5 in core.toml (`benches/core_conv.sp`) | 16 to 27 s |
| leak | LO only, RF terminated; sym 0 or 1 | iso_lo_rf_db, iso_2lo_rf_db | iso_lo_rf, iso_2lo_rf, floor_lo_rf, floor_2lo_rf | 20 to 31 s |
| supply | LO at 1.74 GHz, 10 mV at 30 MHz on VDD; sym 0 or 1 | psrr_if_db | psrr_if, floor_psrr_if | 16 to 25 s |
| current | LO running, transient | idd_ma (VDD pin plus IREF) | idd | 16 to 18 s |
| noise | conv's transient, then .noise at 8 frozen LO phases | nf_ssb_db, an estimate, and each block's share of its output noise (nf_part_gm_pct, nf_part_load_pct, nf_part_quad_pct, nf_part_term_pct, nf_part_source_pct, nf_part_bench_pct, nf_part_splitter_pct, nf_part_bias_pct) | nf_ssb (stretch) | 16 to 17 s |
| stab | .ac, the splitter's loop broken at its 0 V probe (Tian's two injections), with the LO source, the quad and the rest of the mixer around it | pm_deg, crossover, loop gain at 1.14 and 2.89 GHz; gm_db where the phase reaches -180 deg (at no corner up to 100 GHz, which the bench notes) | split_pm | 0.3 to 0.5 s |
| review_lo | LO only | LO peaks, VREF - VGQ and its ratio to the gate peak, balance, phase, harmonics | design review R1, R6 (make review, make crossings) | 16 to 32 s |
| review_headroom | RF tone at 3.5 GHz, schematic | saturation margin of each core device | design review R4 (make review) | 16 to 19 s |
| model | command (`pepdbl/model.py`): four transient block runs and one .ac run give the parameters, then the model's conv and three two-tone runs, then conv on the whole mixer | iip3_dbm, oip3_dbv, cg_error_db, cg_model_db, cg_transistor_db, the IM3 slopes and every parameter | iip3, model_cg_agree | 117 to 118 s a corner |
| two_tone | two RF tones of prf each at 3.500 and 3.502 GHz, two 500 ns windows | fund_dbv, im3_dbv, im3_floor_dbv | none (make two_tone, `doc/two-tone.md`) | 54 to 63 s |
| ports | RF tone at frf, LO running | s11_db, zin_re_ohm, zin_im_ohm, iso_rf_if_db, iso_lo_if_db, iso_2lo_if_db | none (make datasheet-runs) | 15 to 25 s |
| ifbw | LO held at 1.74 GHz, RF at 3.49 to 3.68 GHz | cg_db at IF 10 to 200 MHz | none (make datasheet-runs) | 17 to 21 s |

The run times were read from the run folders of the signoff runs above (8 runs at a time on
8 cores), of `make review` and of `make crossings`; a conv run on the extracted core took
15.4 to 18.6 s in the core runs. Halving the time step to 5 ps moved the conversion gain at
5.8 GHz, tt, by 0.07 dB (a hand run of the same deck on the first cut's schematic). The noise
figure is an estimate: ngspice has no periodic noise analysis, so each of 8 LO phases over a
quarter period is frozen by a DC current into each quad gate net (an ideal current source
adds no noise), the output noise density at 20 MHz is averaged, and the result is referred to
the conversion gain that the same deck measures.

## Files

| Path | Contents |
|---|---|
| `cells/` | the leaf cells, xschem schematics and symbols: the mixer's five, and the pair's `lo_quad` and `iq_gm` |
| `spice/` | `pepdbl.spice` (the top), `pepdbl_core.spice` (rf_gm, quad, if_load), `pepdbl_iq.spice` (the I/Q pair and its two cores) |
| `layout/` | `pepdbl_core.tcl` (the drawn core, Magic), `extblock.py`, `extract.tcl` and `subckt.py` (the merged extraction), `render.py` (the PNG) |
| `benches/` | ngspice decks; `sources.spice` (the sources and the next stage), `surroundings.spice` (the mixer in them), `second_tone.spice`, `driven_core.spice` (the model's block runs) |
| `model/` | `pepdbl_mixer.va`, the Verilog-A model (compiled by `make model` with OpenVAF into build/model/) |
| `pepdbl/` | `measure.py` (bench figures), `review.py` (design-review figures), `model.py` (the model bench), `twotone.py` (two-tone reading and `make two_tone`'s record), `datasheet.py` (ports and ifbw figures), `trim.py` (the pair's VIQ search), `tables.py`, `plots.py` and `sheet.py` (the datasheet's tables, plots and generated sections) |
| `tests/` | pytest tests of the measurement code; own inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `signoff/` | `pepdbl.toml`, `core.toml`, the locked `*.limits.toml`, `iq.toml` (the I/Q pair, the plan's targets), and `pending` |
| `sweeps/` | `crossings.toml`, the range-crossing corners for `make crossings`, `iq_reltol.toml`, the pair at reltol 1e-5 for `make iq_checks`, and `iq_mm.toml`, the pair with some cells' mismatch held at zero for `make iq_mismatch` (none a sign-off configuration) |
| `doc/` | `datasheet.md` and its tables and plots in `datasheet/`, `two-tone.md`, `design_review.rst` (design-review table), `failures.md`, `layout.md`, `review-runs.md`, `range-crossings.md`, and the I/Q pair's records `iq-trim.md`, `review-iq-runs.md`, `iq-checks.md` and `iq-mismatch.md` |
