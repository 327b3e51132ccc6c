# pepdbl datasheet

pepdbl is a double-balanced subharmonic down-conversion mixer for the direct-conversion
receiver of a 2.3 to 5.8 GHz radio, on IHP SG13G2 with sg13_lv MOS only. It runs from 1.2 V
(1.14 to 1.26 V) over -20 to 85 C and converts the RF to a 20 MHz IF with a half-rate LO. A
single-ended LO at (RF - 20 MHz)/2 is split on chip into two antiphase drives, which switch a
push-push quad twice per LO period, so the RF current is commutated at 2xLO. The 2xLO product
is common mode at both ports, so its leakage to the antenna and the self-mixing DC offset that
it causes cancel by symmetry. The IF output has no buffer and drives the next stage directly.

## Block diagram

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

The transconductor, the quad and the IF load form pepdbl_core, which is drawn in Magic
(117.0 x 102.9 um, `doc/layout.md`). The LO splitter and the bias generator are schematics.

## Ports

| Pin | Direction | DC at tt | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V, 0 | one supply; substrate at VSS |
| RFP, RFN | in | 0.535 V (VBRF) | 100 ohm differential rsil termination, also the transconductor's bias tee; AC-couple the source |
| LO | in | 0 V | single-ended LO, 50 ohm rsil to VSS, AC-coupled into the splitter on chip |
| IFP, IFN | out | 0.697 V | differential IF, no buffer |
| IREF | in | 0.469 V | 20 uA reference current into the bias generator |
| VBAL | in | 0.9 V nominal | gate bias of the splitter's balance device, the trim point |

The DC levels are means over the last 100 ns of the conv run at tt in `signoff run
signoff/pepdbl.toml` (RF, IF) and of a run of the current deck at tt with the IREF node saved
(IREF), extracted core.

## Operating conditions

| Quantity | Condition | Characterised |
|---|---|---|
| Supply | 1.2 V, 1.14 to 1.26 V, fed through 0.5 ohm | the five corners below |
| Temperature | -20 to 85 C | the five corners below |
| RF | 2.3 to 5.8 GHz from 100 ohm differential (two antiphase 50 ohm sources and DC blocks), -30 dBm available | 2.3 to 5.8 GHz |
| LO | (RF - 20 MHz)/2, 1.14 to 2.89 GHz, +4 dBm available from 50 ohm | 0 to +8 dBm at 3.5 GHz RF, tt and ss_hot |
| IF | 20 MHz into 20 kOhm // 2 pF differential (the next stage) | 10 to 200 MHz with the LO held |
| IREF | 20 uA from a source of 1 MOhm // 1 pF to VSS; psrr_if holds with this source and fails with its 1 MOhm // 1 pF returned to VDD | nominal only |
| VBAL | 0.9 V through 1 kOhm (a trim DAC's output); trim range 0.6 to 1.2 V | nominal; the ends of the range in `make review` |

| Corner | Process | VDD | Temperature | rppd, cmim |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_hot | ss | 1.14 V | 85 C | bcs |
| ss_cold | ss | 1.14 V | -20 C | wcs |
| ff_cold | ff | 1.26 V | -20 C | bcs |
| ff_hot | ff | 1.14 V | 85 C | bcs |

The corners are the specification's. Each hot corner pairs the transistors with the low
resistance and low capacitance that cost most gain, ss_cold takes the high ones that leave
the least headroom, and ff_hot is the fast, hot, low-supply crossing where the balance device
conducts most.

## Results

The table below holds every locked row of the specification, one column a corner. Every
figure comes from the run named in its first line, with the drawn core extracted
(`make extract`, capacitance only) and lo_split and bias from their schematics. Rows with
mismatch take the worst of their fixed-seed samples at each corner. The floor rows read a
perfectly symmetric copy of the mixer (schematic netlists), which bounds what the
measurement can resolve. Extraction gives capacitance only, so substrate and resistive
coupling are absent and every extracted isolation figure is an upper bound. The noise figure
is an estimate from `.noise` at eight frozen LO phases, since ngspice has no periodic noise
analysis. IIP3 and the model's agreement with the transistors come from the Verilog-A model
in the same run (bench `model`).

<!-- begin generated results: make datasheet (python3 -m pepdbl.sheet) writes this table; do not edit -->
Run: signoff run signoff/pepdbl.toml (verdict PASS), copied by `make datasheet-values` into `doc/datasheet/locked_rows.csv`. Each corner's column holds its worst value (its worst mismatch sample where the row draws samples).

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Worst | Margin | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|
| `function_tt` | Function: conversion gain, 3.5 GHz at -30 dBm, typical corner | >= 3 dB | 7.62 |  |  |  |  | 7.62 dB at tt | 4.62 dB | extracted core |
| `cg_3g5` | Conversion gain, 3.5 GHz RF at -30 dBm, extracted | >= 3 dB | 7.62 | 5.39 | 8.86 | 7.81 | 5.85 | 5.39 dB at ss_hot | 2.39 dB | extracted core |
| `cg_2g3` | Conversion gain, 2.3 GHz RF, extracted | >= 0 dB | 8.79 | 6.65 | 10.21 | 8.74 | 6.87 | 6.65 dB at ss_hot | 6.65 dB | extracted core |
| `cg_5g8` | Conversion gain, 5.8 GHz RF, extracted | >= 0 dB | 4.55 | 2.18 | 5.56 | 5.13 | 2.96 | 2.18 dB at ss_hot | 2.18 dB | extracted core |
| `iso_2lo_rf` | 2xLO-to-RF isolation, worst mismatch sample, extracted | >= 40 dB | 72.75 | 73.68 | 72.41 | 74.99 | 74.05 | 72.41 dB at ss_cold, sample 8 | 32.41 dB | extracted core, C only: upper bound |
| `iso_lo_rf` | LO-to-RF isolation, worst mismatch sample, extracted | >= 45 dB | 76.45 | 76.16 | 76.88 | 78.45 | 76.20 | 76.16 dB at ss_hot, sample 4 | 31.16 dB | extracted core, C only: upper bound |
| `psrr_if` | 30 MHz supply tone to differential IF rejection, worst mismatch sample, extracted | >= 30 dB | 46.99 | 41.24 | 42.93 | 44.72 | 45.85 | 41.24 dB at ss_hot, sample 8 | 11.24 dB | extracted core |
| `floor_2lo_rf` | Numerical floor of the 2xLO-to-RF isolation measurement | >= 60 dB | 264.6 |  |  |  |  | 264.6 dB at tt | 204.6 dB | schematic, symmetric copy |
| `floor_lo_rf` | Numerical floor of the LO-to-RF isolation measurement | >= 65 dB | 266.6 |  |  |  |  | 266.6 dB at tt | 201.6 dB | schematic, symmetric copy |
| `floor_psrr_if` | Numerical floor of the supply-rejection measurement | >= 50 dB | 230.1 |  |  |  |  | 230.1 dB at tt | 180.1 dB | schematic, symmetric copy |
| `split_pm` | Phase margin of the LO splitter's feedback loop, every corner | >= 45 deg | 119.8 | 120.3 | 121.1 | 116.7 | 119.2 | 116.7 deg at ff_cold | 71.70 deg | lo_split schematic, extracted core as its load |
| `iip3` | IIP3 at 3.5 GHz, two tones 2 MHz apart, from the model | >= -12 dBm | -3.18 | -3.06 | -4.50 | -2.08 | -2.51 | -4.50 dBm at ss_cold | 7.50 dB | model, parameters from the extracted core |
| `model_cg_agree` | Model and extracted transistors agree on conversion gain at 3.5 GHz | <= 1 dB | 0.05 | 0.06 | 0.04 | 0.03 | 0.03 | 0.06 dB at ss_hot | 0.94 dB | model, parameters from the extracted core |
| `idd` | Supply current, LO running, typical, schematic | <= 5 mA | 3.24 |  |  |  |  | 3.24 mA at tt | 1.76 mA | extracted core |
| `nf_ssb` (stretch) | SSB noise figure at 3.5 GHz, estimate from .noise | <= 20 dB | 21.70 |  |  |  |  | 21.70 dB at tt | missed by 1.70 dB | extracted core, estimate from .noise |
<!-- end generated results -->

## Characterisation

The figures below are not locked rows. `make datasheet-runs` measures them on the same
netlists, one `signoff sim` sweep a table.

<!-- begin generated characterisation: make datasheet (python3 -m pepdbl.sheet) writes this table; do not edit -->
Each row's run is a `signoff sim signoff/pepdbl.toml` command, given here without its first three words and in full in the first lines of its table in `doc/datasheet/`; the extracted core with lo_split and bias from their schematics, nominal devices unless the row says mismatch.

| Figure | Conditions | Typical (tt) | Worst | Run |
|---|---|---|---|---|
| Conversion gain | 2.3 to 5.8 GHz RF, -30 dBm, +4 dBm LO | 4.55 to 8.79 dB | 2.18 dB at ss_hot, 5.8 GHz | `conv --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at frf=2.3e9,2.8e9,3.3e9,3.5e9,3.8e9,4.3e9,4.8e9,5.3e9,5.8e9` |
| Gain lost at 0 dBm LO | against +4 dBm, 3.5 GHz RF | 3.12 dB | 3.12 dB at tt | `conv --corner tt,ss_hot --at frf=3.5e9 --at plo=0,2,4,6,8` |
| Gain lost at +2 dBm LO | against +4 dBm, 3.5 GHz RF | 1.13 dB | 1.13 dB at tt | `conv --corner tt,ss_hot --at frf=3.5e9 --at plo=0,2,4,6,8` |
| Gain lost at +6 dBm LO | against +4 dBm, 3.5 GHz RF | 0.35 dB | 0.52 dB at ss_hot | `conv --corner tt,ss_hot --at frf=3.5e9 --at plo=0,2,4,6,8` |
| Gain lost at +8 dBm LO | against +4 dBm, 3.5 GHz RF | 2.50 dB | 2.69 dB at ss_hot | `conv --corner tt,ss_hot --at frf=3.5e9 --at plo=0,2,4,6,8` |
| Input match S11 | 100 ohm differential, 2.3 to 5.8 GHz | -17.91 dB or less | -13.66 dB at ff_cold, 5.8 GHz | `ports --corner tt --at frf=2.3e9,2.8e9,3.3e9,3.5e9,3.8e9,4.3e9,4.8e9,5.3e9,5.8e9`, `ports --corner ss_hot,ss_cold,ff_cold,ff_hot --at frf=2.3e9,3.5e9,5.8e9` |
| Input impedance | differential, 3.5 GHz | 92.73 - j15.29 ohm |  | `ports --corner tt --at frf=2.3e9,2.8e9,3.3e9,3.5e9,3.8e9,4.3e9,4.8e9,5.3e9,5.8e9` |
| RF-to-IF isolation | IF power into 100 ohm, 2.3 to 5.8 GHz, nominal (upper bound) | 26.68 dB or more | 26.45 dB at ss_hot, 2.3 GHz | `ports --corner tt --at frf=2.3e9,2.8e9,3.3e9,3.5e9,3.8e9,4.3e9,4.8e9,5.3e9,5.8e9`, `ports --corner ss_hot,ss_cold,ff_cold,ff_hot --at frf=2.3e9,3.5e9,5.8e9` |
| RF-to-IF isolation | worst of 8 mismatch samples, tt, at 2.3, 3.5 and 5.8 GHz (upper bound) |  | 26.16 dB at 2.3 GHz | `ports --corner tt --at frf=2.3e9,3.5e9,5.8e9 --samples 8` |
| LO-to-IF isolation | IF power into 100 ohm, 2.3 to 5.8 GHz, nominal (upper bound) | 82.28 dB or more | 81.77 dB at ss_hot, 5.8 GHz | `ports --corner tt --at frf=2.3e9,2.8e9,3.3e9,3.5e9,3.8e9,4.3e9,4.8e9,5.3e9,5.8e9`, `ports --corner ss_hot,ss_cold,ff_cold,ff_hot --at frf=2.3e9,3.5e9,5.8e9` |
| LO-to-IF isolation | worst of 8 mismatch samples, tt, at 2.3, 3.5 and 5.8 GHz (upper bound) |  | 69.44 dB at 2.3 GHz | `ports --corner tt --at frf=2.3e9,3.5e9,5.8e9 --samples 8` |
| 2xLO-to-IF isolation | IF power into 100 ohm, 2.3 to 5.8 GHz, nominal (upper bound) | 101.8 dB or more | 100.1 dB at ss_hot, 5.8 GHz | `ports --corner tt --at frf=2.3e9,2.8e9,3.3e9,3.5e9,3.8e9,4.3e9,4.8e9,5.3e9,5.8e9`, `ports --corner ss_hot,ss_cold,ff_cold,ff_hot --at frf=2.3e9,3.5e9,5.8e9` |
| 2xLO-to-IF isolation | worst of 8 mismatch samples, tt, at 2.3, 3.5 and 5.8 GHz (upper bound) |  | 58.74 dB at 2.3 GHz | `ports --corner tt --at frf=2.3e9,3.5e9,5.8e9 --samples 8` |
| IF bandwidth, -3 dB | LO 1.74 GHz, IF 10 to 200 MHz into 20 kOhm // 2 pF, gain against its 10 MHz value | 39 MHz |  | `ifbw --corner tt --at flo=1.74e9 --at frf=3.49e9,3.5e9,3.51e9,3.52e9,3.53e9,3.55e9,3.58e9,3.63e9,3.68e9` |
| Supply current | VDD pin and IREF, LO running | 3.24 mA | 3.48 mA at ff_cold | `current --corner tt,ss_hot,ss_cold,ff_cold,ff_hot` |
<!-- end generated characterisation -->

## Curves

Every curve is drawn by `make plots` from the tables in `doc/datasheet/`, whose first lines
name the command that made them.

![conversion gain against RF frequency](datasheet/cg_frf.png)

Conversion gain against RF frequency at every corner, -30 dBm RF and +4 dBm LO, extracted
core (`doc/datasheet/cg_frf.csv`). The bars are the limits of the locked rows cg_2g3, cg_3g5
and cg_5g8 at their own frequencies. ss_hot is lowest across the band, as the corner that
pairs the slow transistors with the lowest load resistance.

![conversion gain against LO power](datasheet/cg_plo.png)

Conversion gain at 3.5 GHz against the LO's available power at tt and ss_hot, extracted core
(`doc/datasheet/cg_plo.csv`). The gain is highest at the +4 dBm at which the locked rows hold
the LO and falls on both sides of it. At 0 and +8 dBm it falls below cg_3g5's 3 dB at ss_hot,
while +2 to +6 dBm keeps it above at both corners.

![isolation and supply rejection at each corner](datasheet/isolation.png)

The locked isolation and supply-rejection rows at each corner, each the worst of its
mismatch samples, against their limits (`doc/datasheet/locked_rows.csv`). Isolation is an
upper bound, since the extraction holds capacitance only.

![input match](datasheet/s11.png)

S11 of the RF port on 100 ohm differential in the running mixer, at tt across the band and at
the other corners at 2.3, 3.5 and 5.8 GHz (`doc/datasheet/ports.csv`,
`doc/datasheet/ports_corners.csv`).

![IF bandwidth](datasheet/ifbw.png)

Conversion gain against IF frequency with the LO held at 1.74 GHz, tt, into the next stage
(`doc/datasheet/ifbw.csv`). The IF pole is set by the load's rppd and the IF capacitance,
the next stage's 2 pF among it, and the 20 MHz IF already lies part of the way down its slope.

![two tones](datasheet/two_tone.png)

Two tones at 3.500 and 3.502 GHz at tt: the IF fundamental (one tone) and the larger IM3
product against the available power of each tone, as power into 100 ohm
(`doc/datasheet/two_tone.csv`, written by `make two_tone`). The points are the whole mixer in
transistors on the extracted core; the lines are the model's slope-1 and slope-3 lines from
its own two-tone runs at the same corner, whose IIP3 the dotted line marks. The IM3 at
-40 dBm reads the method's floor, and from -20 dBm the fundamental compresses;
`doc/two-tone.md` gives every point, both corners and the fit.

## The model

`model/pepdbl_mixer.va` (Verilog-A, compiled by OpenVAF; continuous time only) has the IP's
pins and reads like its equations:

    x(t)    = V(RFP) - V(RFN)                 the differential RF at the pins
    u(t)    = (V(LO) - vlo0) / alo            the LO at its pin, normalised
    s(t)    = 2 u(t)^2 - 1                    = cos(2 w_LO t): the quad's switching at 2xLO
    i_if(t) = g1 (x - a3 x^3) s(t)            through R_L // C_L of each IF side (rl, cl)
    i_rf(t) = g2lo s(t) + glo u(t)            leakage out of RFP and into RFN
    v_if   += ksup (V(VDD) - vdd0)            supply coupling, open circuit

with the RF pins at rrf // crf a side to their DC level vrf0, the LO pin at rlo // clo, the IF
common mode following VDD, the supply current idd and IREF's DC resistance rref; VBAL is not
used. Every parameter is an instance parameter. The model bench (`pepdbl/model.py`, bench
`model` of `signoff/pepdbl.toml`) sets them at each corner from block runs on the extracted
core: the whole mixer with its RF sources idle gives the quad-gate waveforms, the LO pin and
the leakage; the core driven by those waveforms with two tones at 3.50 and 3.51 GHz, at -30
and -25 dBm, gives g1, a3 and the RF pins; the same with a 30 MHz tone on VDD gives ksup;
if_load alone gives rl and cl. The supply coupling is therefore the core's own at nominal
devices (-79 dB at tt), not the psrr_if row's worst mismatch sample of the whole mixer. The
bench then runs the model (conversion gain at 3.5 GHz, and the two-tone test at 3.500 and
3.502 GHz at -35, -30 and -25 dBm) and the whole mixer once in transistors, and prints the
model's IIP3, the difference in gain and every parameter. `doc/two-tone.md` lists them at
every corner. The model's IIP3 and gain are those of the locked rows iip3 and
model_cg_agree in the results above.

## Definitions

Every figure comes from a transient in which all tones lie on a 10 MHz grid. The circuit
settles for 100 ns, then two 100 ns windows are recorded at a 10 ps step and read by single
DFT bins. A leak is the larger of its bin in the second window and that bin's change between
the windows, so no figure claims to resolve more than the method can.

| Figure | Definition |
|---|---|
| Conversion gain | differential IF voltage at 20 MHz over differential RF voltage at the pins (voltage gain) |
| LO-to-RF, 2xLO-to-RF isolation | LO input power, 1/2 Re(V I*) at the LO pin, over the power that the differential RF leak at f_LO or 2 f_LO delivers into 100 ohm |
| LO-to-IF, 2xLO-to-IF isolation | the same LO input power over the differential IF leak at f_LO or 2 f_LO, referred to 100 ohm |
| RF-to-IF isolation | RF available power over the differential IF at the RF frequency, referred to 100 ohm |
| Supply rejection | a 10 mV, 30 MHz tone at the VDD pin over its product at the differential IF, at 3.5 GHz RF (LO 1.74 GHz); lower toward 5.8 GHz RF, still above 30 dB |
| S11 | (Z - 100)/(Z + 100), where Z is the differential voltage over the differential current, (I_RFP - I_RFN)/2, at the RF pins at the RF frequency |
| IF bandwidth | the IF at which the gain, with the LO held, falls 3 dB below its value at 10 MHz |
| Supply current | mean current at the VDD pin plus IREF over both windows, LO running |

The IF pins drive the 20 kOhm // 2 pF of the next stage, not 100 ohm, so the IF leaks are
referred to 100 ohm by convention, as the specification refers the RF port's leaks. No
locked row holds the isolation to the IF. The quad multiplies the RF current by (2f - 1),
where f is the push-push pair's share of each 2xLO period, so any share other than one half
passes part of the RF current to the IF uncommutated at the RF frequency.

## Comparison

The reference is "A Broadband Low Power High Isolation Double-Balanced Subharmonic Mixer for
4G Applications" (H.-C. Wei, C.-L. Hsiao, R.-M. Weng), Section 3, Table 1, column "This work",
a mixer of the same topology measured on wafer in a 0.18 um CMOS process. Its figures are
ranges over the band, measured through baluns and IF source followers into 50 ohm; pepdbl's
are simulated on the extracted core with the extraction's capacitance only.

<!-- begin generated comparison: make datasheet (python3 -m pepdbl.sheet) writes this table; do not edit -->
| Figure | Reference, measured | pepdbl, simulated | Source |
|---|---|---|---|
| Process | a 0.18 um CMOS process | IHP SG13G2, sg13_lv MOS only |  |
| Supply | 1.8 V | 1.2 V (1.14 to 1.26 V) |  |
| RF band | 2.3 to 5.8 GHz | 2.3 to 5.8 GHz |  |
| Conversion gain | 4.3 to 7.1 dB (power gain, through source followers into 50 ohm) | 4.55 to 8.79 dB at tt, 2.18 dB at ss_hot, 5.8 GHz (voltage gain into 20 kOhm // 2 pF) | `make datasheet-runs` (conv) |
| IIP2 | 19.6 to 33.5 dBm | not characterised |  |
| IIP3 | -6.9 to -10.5 dBm | -4.50 dBm at ss_cold (model) | row `iip3` |
| RF-to-IF isolation | 47.2 to 62.3 dB | 26.16 dB or more (upper bound) | `make datasheet-runs` (ports, nominal at every corner and 8 mismatch samples at tt) |
| LO-to-IF isolation | 58.7 to 66.5 dB | 69.44 dB or more (upper bound) | `make datasheet-runs` (ports, nominal at every corner and 8 mismatch samples at tt) |
| LO-to-RF isolation | 66.4 to 82.8 dB | 76.16 dB at ss_hot, sample 4 (5.8 GHz, upper bound) | row `iso_lo_rf` |
| 2xLO-to-IF isolation | 56.9 to 81.7 dB | 58.74 dB or more (upper bound) | `make datasheet-runs` (ports, nominal at every corner and 8 mismatch samples at tt) |
| 2xLO-to-RF isolation | 60.5 to 73.2 dB | 72.41 dB at ss_cold, sample 8 (5.8 GHz, upper bound) | row `iso_2lo_rf` |
| SSB noise figure | 19.6 to 22.9 dB | 21.70 dB at tt (3.5 GHz, estimate from .noise) | row `nf_ssb` |
| Power | 2.95 mW, with the IF buffers | 3.89 mW at tt, no IF buffer | `make datasheet-runs` (current) |
| Area | 1.33 x 1.24 mm2, with pads | 117.0 x 102.9 um, the drawn core alone (no splitter, bias or pads) | doc/layout.md |
<!-- end generated comparison -->

Conversion gain is not defined alike. The reference gives power gain through its output
buffers, while pepdbl's is the voltage gain of the specification into the next stage's
20 kOhm // 2 pF. The reference's power includes its IF buffers, which pepdbl does not have.
pepdbl's IIP3, from the model at its worst corner, lies 2.4 dB above the reference's best;
the recorded transistor run gives -3.30 dBm at tt and -4.84 dBm at ss_cold
(`doc/two-tone.md`). pepdbl's RF-to-IF isolation falls well short of the reference's, likely
for the reason given under Definitions (design review R35, not shown). Its other isolation figures lie within or above the reference's ranges, as upper
bounds from a capacitance-only extraction.

## Regenerating

    make datasheet-runs   # the locked rows from the last full signoff run, then every sweep (JOBS='-j 3' shares the machine)
    make plots            # the pictures, from the tables alone
    make datasheet        # the generated tables of this page

`make datasheet-values` copies the locked rows alone. It reads `build/signoff/pepdbl/`, which
`signoff run signoff/pepdbl.toml` leaves, and stops with an error when that run is absent or
was not a full run; `RUN=folder` names another run folder.
