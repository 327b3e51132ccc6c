# Design failures

Each entry is a design attempt that failed, its cause and its fix. Figures are from the
schematic at tt unless a corner is named. The first three core entries come from hand runs of
a prototype bench with ideal LO sources on the quad gates; the other core entries from
`signoff sim` with all five cells; the bias and splitter entries from each cell's own block
runs, with first-cut core netlists as the load, made while it was designed.

## Core (rf_gm, quad, if_load)

- **gm devices 40 um, VREF 0.69 V.** Conversion gain 0.6 dB at 3.5 GHz with an ideal LO of
  0.4 V at the gates. DP sat at 0.17 V, so the gm devices were in triode. Fix: VREF and VGQ
  raised so DP idles near 0.25 V.
- **Switches 20 um with 0.4 V of LO.** 1.5 dB. At 0.65 mA the switches run about 0.15 V of
  overdrive, and a square-law pair needs about 1.4 times that between its gates to hand the
  current over, so commutation stayed soft. Fix: 40 um switches, and LO of at least 0.4 V.
- **gm devices 40 um at 0.7 mA.** 4.5 to 5.8 dB with an ideal 0.6 V LO. While the steering
  device conducts, DP is about 0.18 V lower than while the pair does, and a 40 um device near
  triode there loses much of its gm for half of each 2xLO period. Fix: 80 um devices, whose
  Vdsat is about 0.1 V.
- **Load of 1 kOhm a side.** cg_3g5 2.84 dB at ss_hot with the real splitter and bias, below
  3 dB. The splitter's 0.38 to 0.43 V at the gates is less than the plan's 0.45 V. Fix:
  1.3 kOhm a side (IF pole near 35 MHz); 3.83 dB at ss_hot.
- **Quad coupling caps of 1 pF.** The LO peak at the gates missed VREF - VGQ + 0.1 V by 7 mV
  at ff_cold, 2.89 GHz. Fix: 1.5 pF, which raises the gates' share of the LO; +2 mV there, and
  0.2 dB more gain.
- **Bleed sources of 16 fingers of 1.5 um.** The drawn core shorted DP to DN
  (`signoff extract signoff/core.toml pepdbl_core`): the layout spreads a bleed unit's two
  staggered tracks over the finger, and on 1.5 um they overlapped. Fix: 8 fingers of 3 um, and a
  bias diode of one 3 um finger.
- **IF caps of 0.49 pF.** 16.6 mV of 2xLO common mode at the IF pins at tt, 3.5 GHz, against the
  15 mV aimed at (conv at tt). Fix: 0.76 pF, 12.5 mV, for 0.1 dB of gain.
- **IF caps of 0.76 pF (22.5 um).** 15.5 mV of 2xLO common mode at tt, 2.3 GHz, and 16.3 mV at
  ss_hot (conv in `signoff run signoff/pepdbl.toml`, extracted core): at the bottom of the band
  the 2xLO is lowest and the caps short it least. Fix: 0.86 pF (24 um), 14.0 mV at tt and
  14.7 mV at ss_hot, 2.3 GHz, for 0.04 dB of gain at 3.5 GHz (`signoff sim signoff/pepdbl.toml
  conv --corner tt,ss_hot --at frf=2.3e9,3.5e9`).
- **VREF - VGQ of 0.20 V with the bleed.** CG at 3.5 GHz fell 1.54 dB from +4 to +2 dBm of LO at
  tt, against 1.5 dB (7.95 and 6.41 dB, `signoff sim signoff/pepdbl.toml conv --corner tt,ss_hot
  --at frf=3.5e9 --at plo=4,2`). CG at +4 dBm hardly depends on the offset, while the loss at
  +2 dBm grows with it (hand runs with the gm devices at 0.72 mA: 1.15, 1.47, 1.61 and 1.87 dB at
  0.18, 0.20, 0.215 and 0.23 V). Less switch current (gm devices at 0.70 mA) gave 1.32 dB but
  2.01 dB of CG at 5.8 GHz, ss_hot. Fix: 0.19 V (19 kOhm), 1.38 dB. The offset is then 0.44 to
  0.55 of the gate peak (review_lo at 2.3 and 5.8 GHz, every corner).
- **VREF and VGQ each decoupled to VSS by 1.35 pF, with the bleed.** psrr_if 28.95 dB on the worst
  of 16 samples at ss_cold (sample 7, `signoff sim signoff/pepdbl.toml supply --corner ss_cold
  --samples 16 -j 3`) and 33.2 to 34.9 dB at the other corners. LOP and LON carry 1.1 and 1.6 mV
  of the 10 mV supply tone, the coupling caps pass it to the gates while VREF stays put, and the
  duty moves at 30 MHz. The gm devices' current mismatch (58 uA in sample 7, about 28 uA rms over
  the 16 samples) turns that into differential IF current. Hand runs on sample 7: a clean
  splitter supply gave 46.2 dB and a clean core supply 28.9 dB; gate bias rppd of 3 kOhm gave
  30.4 dB, CDR from VREF to VGQ 32.8 dB, and both 37.6 dB at 0.2 dB less gain and 1.62 dB lost at
  +2 dBm. Fix: CDR from VREF to VGQ and CDQ cut to 0.22 pF, so that VGQ and VREF follow the gates'
  common mode. Worst of 16 samples 41.2 dB at ss_cold and 43.2 to 53.1 dB elsewhere.

## Bias

- **Plain diode replica for VBRF.** The gm devices carried 0.546 mA instead of 0.72 mA: the
  replica sat at Vds 0.51 V and the gm devices at about 0.24 V, and at L = 0.13 um that
  difference moves the current a lot. Fix: a steering-device replica stacked on the gm
  replica, so the replica sees the gm device's Vds.
- **Cascoded replica at 45 uA.** 0.761 mA a side, above the 0.75 mA aimed at. Fix: 42.5 uA,
  giving 0.72 mA.
- **DP lift resistor of 20.5 um.** DP 0.228 V at tt and only 25 mV above Vdsat at ss_hot.
  Fix: 22 um (5.7 kOhm).
- **VREF - VGQ of 0.27 V.** Against the 0.37 to 0.43 V that the splitter delivers, the ratio
  rose to 0.72 to 0.80 (design review R6 asks 0.5 to 0.7) and the LO peak missed
  VREF - VGQ + 0.1 V at ss_cold and ff_cold, 2.89 GHz. Fix: 0.23 V at tt (22.8 kOhm at 10 uA).
- **Replica current of 12.5 uA in M1, beside the replica bleed.** The gm devices carried
  0.685 mA rather than 0.72 mA (operating point at tt): with the 28.7 uA of MBLEEDR, M4 took
  41.2 uA, short of the 42.5 uA that gave 0.72 mA before. Fix: 15 uA (M1 12 um); 0.74 mA once
  the bleed sources have 3 um fingers beside MBLEEDR's 1.5 um.

## LO splitter

- **Inverter under a PMOS current source.** At ss_cold the stacked devices took 43 uA at
  1.0 V and the source left saturation. Fix: a mirrored pull-up whose gate is AC-coupled from
  the summing node, and a pull-down self-biased through the feedback resistor.
- **Resistive feedback alone (500 and 550 ohm).** LON gain 0.57, lagging 50 deg at 2.89 GHz,
  from a pole at the summing node set by the devices' Miller load. Fix: a cmim across the
  input leg.
- **IBS node left undecoupled.** The supply tone reached the gates only 11 dB down, because
  the coupling cap's current moved the 4.5 kOhm IBS node. Fix: a PMOS decoupling cap from IBS
  to VDD, 19 dB down.
- **MIM feedback cap (73 to 216 fF) to make the gain a capacitor ratio.** Half the corner
  spread, but LON lagged 15 to 26 deg and the larger input cap cut the pin swing. Dropped.
- **Series resistor on that feedback cap for phase lead.** The response turned non-monotonic
  above 150 ohm. Dropped.
- **LOP series resistor of 60 to 100 ohm, to keep more swing on LOP.** LON lagged 13 to 20 deg
  at 2.89 GHz. Fix: back to 220 ohm; below 70 ohm a 1 um wide rppd also came out with a
  negative length, so it is 4 um wide.
- **Input and feedback legs of 1.5 and 2 kOhm, to load the pin less.** A slower loop, LON 25%
  low at 2.89 GHz. Fix: 1 and 1.6 kOhm.
- **LO termination of 56 ohm.** At ff_cold, where rsil is 13% low, the gates still reached
  only 0.32 V at 2.89 GHz. Not adopted; the termination stays 50 ohm.
- **Balance device 4 um wide.** Partly on at ff_cold with VBAL at 0.9 V, pulling the LON/LOP
  ratio to 0.886 and adding second harmonic. Fix: 2 um.
- **Input cap of 9.4 um.** Once a small placeholder capacitor was dropped from the schematic,
  the ss_cold ratio at 2.89 GHz rose to 1.099. Fix: 9.2 um.

The entries below come from hand runs of the review_lo deck (whole mixer in
`benches/surroundings.spice`, schematic) with the splitter netlist changed, from small-signal
.ac runs of the same deck, and from hand runs of the conv and supply decks. Balance is LOP over
LON at the quad gates, lag is LON's phase behind LOP's opposite.

- **Balance device of 2 um at L = 0.13 um (design review R19).** At ff_hot it carried 9% of
  R4's conductance at the operating point and 27% at the LO (fundamental current over
  fundamental voltage across it, with 0.45 V of LO across it), and the balance was 1.45 dB at
  2.89 GHz. Held off, it showed that the first cut leaned on that conduction at the hot
  corners: LON then lagged 14.5 deg and stood 1.1 dB low at ss_hot, 2.89 GHz. Fix: a
  0.7/1 um device and the faster stage below.
- **Balance device of 1/1 um, 1/0.5 um or 2/2 um.** 5 to 6% of R4 at the operating point,
  but 11%, 11% and 22% at the LO at ff_hot, 2.89 GHz, partly through the gate capacitance
  into VBAL's 1 kOhm. Fix: 0.7/1 um, at most 4% at the operating point and 7% at the LO.
- **LOP series rppd of 220 ohm, balance device off.** LON lagged LOP at every corner and both
  band edges, 2.7 to 14.5 deg. Fix: a faster stage with R2 set to match its delay.
- **LON gain from C2 over R4 alone (R2 4.5 um).** Balance from -1.21 dB (ss_cold, 2.89 GHz)
  to +0.76 dB (ff_hot, 2.89 GHz). At the LO the gain follows 2 pi f C2 R4, and the locked corners
  move rppd and cmim together: cmim alone at bcs and wcs moved the balance by +0.69 and
  -0.64 dB at tt, 2.89 GHz (.ac). Fix: a 30 fF cmim across R4, so part of the gain is a cmim
  ratio, with narrower M2 and M3 to lighten the summing node.
- **That cmim (37 fF) with the first cut's devices.** Balance -1.18 to +0.72 dB, no narrower.
  Fix: M2 48 um and M3 fingers of 0.91 um as well.
- **Feedback compensated to a cmim ratio of one (R3 C2 = R4 Cf), half-width devices.** LON
  4.1 to 5.4 dB below LOP and lagging 6 to 13 deg (.ac): the loop gain at 2.89 GHz is below
  one, so the ratio does not set the gain. Dropped.
- **More input drive through R3 (0.36 to 0.6 kOhm, smaller C2).** LON lagged 14 to 48 deg and
  the balance spread 3.3 to 4.7 dB across corners and band (.ac). Dropped.
- **Stage tuned for balance and phase alone (R2 4.7 um, 300 ohm).** Balance within 0.74 dB
  and phase error at most 7.6 deg, but the larger RC on LOP left gate peaks of 0.315 to
  0.375 V at 2.89 GHz, and cg_db at ss_hot, 3.5 GHz fell to 3.21 dB (3.39 dB on the first
  cut). Fix: R2 of 190 ohm against a faster stage (R3 1.35 kOhm, R4 1.9 kOhm, C3 2 pF):
  gate peaks 0.347 to 0.416 V at 2.89 GHz, and cg_db 3.43 dB at ss_hot, 3.5 GHz.
- **Pull-up coupling cap of 1 pF in that stage.** LON lagged 9.1 deg at ss_hot, 2.89 GHz.
  Fix: 2 pF.
- **R5 of 500 ohm with the 2 pF C3.** The 30 MHz supply tone at the LON gate was only 15.0 dB
  below the pin at ss_cold: the tone reaches LON through M3's gate and, inverted, through C3
  and M2, and R5 sets the share of each. 250 ohm gave 11.3 dB and 1 kOhm 14.6 dB. Fix:
  690 ohm, 16.5 dB.

The entries below come from `signoff sim signoff/pepdbl.toml supply --corner ss_cold --samples
16 -j 4` and `signoff sim signoff/pepdbl.toml review_lo --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
--at frf=2.3e9,5.8e9` (extracted core, splitter and bias schematic), from hand runs of the
review_lo deck with the splitter netlist changed, and from hand runs of the supply deck at
ss_cold, sample 2, with only the splitter's VDD pin on the rippled supply. LON's envelope is the
30 MHz component of its LO amplitude for the 10 mV tone.

- **LON centred on M2's Vgs (first cut).** psrr_if 30.07 dB at ss_cold and 33.4 dB at ss_hot
  (worst of 16, the same supply run at all five corners). LON sat at 0.67 V with 0.46 V of LO
  at 1.74 GHz, so its upward peak came within 61 mV of the 1.14 V supply: M3 left saturation
  there and the peak followed VDD, an envelope of 3.9 mV on LON against 0.08 mV on LOP. Fix: a
  PMOS from VDD into the summing node (M6), whose current through R4 sets LON below it.
- **Level shift of 50 to 80 uA (M6 10/0.5 um, 4 fingers).** Envelope 1.7 mV and psrr_if 47.6 dB
  at ss_cold, but balance -1.29 dB at ss_cold, 2.89 GHz and +1.02 dB at ff_hot, 1.14 GHz: LON
  grew where it had been compressed, and at ff_hot it sat at 0.47 V, so its downward peak
  reached 0.10 V and M2 left saturation. C2 of 8.5 um moved the balance to -0.54 to +1.41 dB.
  Fix: 23 to 38 uA (5/0.5 um, 2 fingers) with R3 of 4.7 um and C2 of 8.8 um.
- **Smaller C2 with a longer R4 (C2 7.5 to 8.5 um, R4 7.8 to 8.5 um, 10/0.5 um shift).** The
  longer R4 also deepened the shift: balance 1.23 to 2.50 dB at ff_hot, and phase error 12.2
  and 15.5 deg at ss_hot, 2.89 GHz, for the two longest. Dropped.
- **Shorter R3 against smaller C2 with the 10/0.5 um shift (R3 4.2 and 4.5 um).** Phase
  error 10.6 and 14.3 deg at ss_hot, 2.89 GHz. Dropped.
- **Wider pull-up (M3 144 fingers, M1 2 fingers), no shift.** Envelope 2.8 mV, but with twice
  the device capacitance on LON and the pull-up gate, LON stood 1.35 dB below LOP at ss_hot and
  ff_hot, 1.14 GHz. Dropped.
- **Wider M2 (96 and 144 um), no shift.** LON moved down only 40 and 65 mV, with LOP, and its
  amplitude fell 7% and 16% at ss_cold (envelope 2.8 and 1.9 mV). Not pursued.

## Layout (pepdbl_core)

Figures are from `signoff extract` on the drawn core (capacitance only), read from
build/extracted/pepdbl_core.spice as the sum of every capacitor on the net.

- **Full-height source and drain contacts in the quad and gm rows.** DP and DN carried
  43.6 fF each, 14.9 fF of it to IFP and 13.4 fF to VSS: each source column's metal1 runs
  beside its two neighbours' over the whole 5 um finger. Half-height contacts gave 32.5 fF.
  Fix: staggered contacts, the drains' (and VSS's) on the half away from the gates and DP's
  and DN's on the gates' half, then the gm tracks exchanged between the halves of the row so
  that DP and DN see the gates alike; 20.3 and 20.4 fF.
- **GN's exit drawn at GP's height.** LVS found GN's gates apart from RBN and CCN: the gate
  tracks lie 2.3 um apart and both exits used GP's. Fix: both leave halfway between the two
  tracks, by equal metal3 jogs, and the RF tracks the same way.
- **Track heights off the 5 nm grid.** A via box rounded to 0.195 um held no cut (Magic's
  feedback), which left every gm DN column open. Fix: via centres and tracks snapped to the
  grid first; make layout now fails on any such feedback.
- **The generators' own vias.** With via1 on the gate and the columns, the MOS generator put
  the gate's metal2 0.105 um from the columns' (M2.b, 0.21); the resistor generators' vias
  left metal2 under minimum area (M2.d); the rsil guard ring sat 0.2 um from EXTBlock
  (EXTB.c, 0.31). Fix: devices drawn without vias or guard rings, with the script's own vias
  and the substrate ring round the cell.
- **One device a finger in the simulated netlist.** Signoff's own extraction gives 188 MOS
  instances, one a finger and dummy, and a conv run took 105 s on one thread against 16 s for
  the schematic, which put the whole sign-off run near 45 minutes on 8 cores. Fix: the
  project's own flat extraction by Magic with parallel fingers merged (`layout/extract.tcl`,
  23 devices), which signoff's pex check matches against the schematic. Per net, its junction
  areas, gate widths and capacitances equal those of signoff's extraction, and conv at tt,
  3.5 GHz gave 5.7928 dB on both (first drawn core, hand run); a run takes 18 s.
- **Resistor bodies as nets of their own.** Magic extracts each rppd and rsil body as a net that
  only capacitors reach, so the operating point was singular (a_5844_9862#, the IF load
  resistor's body) and every bench fell back to ngspice's transient operating point. Fix: the
  extraction wrapper (`layout/subckt.py`) joins each such net to the signal net it couples to
  most, which puts at most 2.7 fF of body capacitance on a quad gate that really sits between
  the gate and VGQ.
- **Decoupling drawn before the quad changed.** Once VREF was decoupled to VGQ and CDQ shrank
  to 12 um, LVS found CDR's bottom plate on the substrate and CDQ's floating (its plate did not
  reach the ties under the 30 um caps). Fix: CDR's bottom plate joins the VGQ band by a metal5
  strap, mirrored with the band's left end, and CDQ sits on the row's bottom edge.

## Model and two-tone runs

Figures from `signoff sim signoff/pepdbl.toml model` and `two_tone` on the extracted core,
lo_split and bias from their schematics, and from hand runs of their decks where named.

- **Model runs at the project's tolerances (reltol 1e-4).** The model's IIP3 read -5.73 dBm at
  tt with an IM3 slope of 1.62 over -35 to -25 dBm: its IM3 at -35 dBm (about -100 dBV) lay
  under the transient's floor of about -80 dBV, and its conversion gain read 0.27 dB under the
  same deck at reltol 1e-6. Fix: the model's own runs take reltol 1e-7 (hand runs: the empty
  bins beside the IM3 read -102 to -118 dBV); they take seconds. The transistor runs keep the
  project's options: conv at tt reads 7.62 dB at reltol 1e-4 and 7.70 dB at 1e-5 (hand run),
  so about 0.1 dB of cg_error_db is the transistor run's own numerical error.
- **abstol 1e-15, then 1e-13, in the model's runs.** Each stopped a model two-tone run at
  ss_cold with a time step too small (the first on the design, the second on a copy with a bias
  slip). Fix: abstol 1e-12, with the same floor (hand runs of the failed decks).
- **IM3 at its floor at the bottom of the two-tone sweep.** At -40 dBm a tone the transistor
  run's IM3 read exactly its floor at tt (-109.98 dBV) and only 11.3 dB over it at ss_cold. The
  floor (the bins' change between the two 500 ns windows) sits about 70 dB under the
  fundamental and follows it at slope 1, likely the IF still settling after 100 ns. Fix: the
  bench prints im3_floor_dbv, and the fit keeps only points at least 15 dB over their floor.
- **The two IF fundamentals differ.** The 22 MHz tone reads 0.2 dB under the 20 MHz tone at tt,
  -30 dBm, from the IF pole. Fix: fund_dbv takes the smaller, so the transistor IIP3 is
  referred to the weaker tone.
- **Model parameter runs at -25 and -19 dBm.** The core's IM3 rose at slope 2.74 to 2.79 between
  them, and the model's IIP3 read -2.79 dBm at tt and -4.05 dBm at ss_cold, 0.5 and 0.8 dB over
  the transistor run's -3.30 and -4.84 dBm: at -19 dBm the fundamental has compressed 0.4 dB
  and the IM3's slope bends. Fix: -30 and -25 dBm, inside the range where the transistor run's
  points join its fit.
- **Planted-fault candidates that the iip3 row did not catch.** On copies of the project, one
  slip each in bias or lo_split, the model bench's IIP3 at ss_cold read: R0 3.08 um +0.5 dBm;
  R0 46.2 and 61.6 um -5.7 and -7.2; R1 3.65 um -4.6 (gain -0.8 dB); M1 4 um -5.0; M1 120 um
  +2.0 (gain -17 dB at ss_hot); M10 18, 21, 36 and 120 um -5.2, -5.5, -6.0 and -6.4; lo_split's
  C1 5.8 um -2.6 (gain -10 dB); R2 26.6 um -4.0; M5 0.25 um -4.8 at tt, where its ss_cold model
  run stopped on a time step too small (which set the model's abstol); M0 160 um, M4 50 um and
  M7 0.4 um left no mixer (gain -40 to -140 dB). Those ran with the parameter runs at -25 and
  -19 dBm; with -30 and -25 dBm: R0 92.4 um -9.0; R0 drawn as rhigh -9.8; M1 1.2 um and
  12/12 um -12.3, too near the limit to stand as a fault; R1 as rhigh no mixer. Two load slips in
  `layout/pepdbl_core.tcl` (load PMOS 20 um wide, or 5 um long) did not build: the first left
  no IFN net in the extraction, the second drew vias that Magic reported too small. Cause: IIP3 is
  set by the gm devices (R31), which these slips barely reach. Fix: the planted fault starves
  the quad through the replica's bleed device (MBLEEDR 0.15 um): -18.3 dBm at ss_cold.

## I/Q pair (lo_quad, pepdbl_iq)

The lo_quad entries come from hand runs of the pair with the LO running and the RF off (gate
amplitudes at the LO fundamental, a side), small-signal runs of lo_quad with its quad loads,
and `signoff sim signoff/iq.toml iq` over the five corners and three band points; the core
entries from hand runs of the pair's cores with ideal 45 deg drives on their gates.

- **Input pair, two current-mode stages a path.** A differential input stage (1.6 to 2.4 mA)
  ahead of the polyphase, and a pre-amplifier and a driver a path: 0.06 to 0.11 V at the
  gates at tt against about 0.35 V, at 13 to 14 mA for lo_quad. The network and interpolator
  lose 15 to 18 dB, the limited input pair gives only 0.13 to 0.26 V a side into the network,
  and each stage's gain was 1.5 to 2.4 into the next stage's input capacitance. Fix: no input
  stage, three stages and followers a path.
- **Interpolator on the pre-amplifier outputs.** With two pre-amplifiers on the polyphase
  outputs (P0 - P2 and P1 - P3) and the 29:12 interpolator after them, the two pre-amplifier
  outputs came out 79.5 deg apart and 1.7 dB unequal: an interpolator between two quadrature
  signals loads them with conjugate admittances. Fix: the interpolator is a ring of eight
  nodes on the polyphase outputs, four of them loaded by dummies.
- **Input pair behind a capacitive divider.** Dividing LOP and LON by three kept the input
  pair nearer linear, but its output fell to 0.03 to 0.06 V a side and the third harmonic at
  the network input still read 1.0 to 3.6 %. Fix: the network is driven by lo_split through
  1 pF; its own third harmonic is 0.4 to 0.9 %.
- **Limiting drive.** A square drive through 30 to 60 ps edges at 0.45 V cost 9 to 12 dB of
  conversion gain against a sine of the same amplitude, and a tanh-compressed sine with 12 %
  third harmonic 1.2 dB (cores with ideal drives). The steering device conducts only near the
  crossings. Fix: linear stages; the last one reaches its swing limit only at tt and cold.
- **Core coupling at 0.45 V gates.** With exact bench phases the cores' IF phases were 88.2
  deg apart at tt, 3.5 GHz (IRR about 36 dB). Each core's 2xLO ripple at DP and DN reaches the
  shared RF gates as common mode, the other core's gm pair mixes it with the RF into a
  baseband current, and the switching function's DC term passes that to its IF. Stiff RF
  sources remove it (0.06 deg); a 10 kOhm per-core VGQ feed, larger VGQ decoupling, split
  VBLD feeds and 50 ohm series resistors at each core's gates did not (1.36 to 1.77 deg). A
  smaller gate amplitude or a larger VREF - VGQ lowers it with the duty's DC term (0.66 deg at
  0.35 V). Not fixed in the cores; the nominal phase rows of signoff/iq.toml carry it with
  lo_quad's own error.
- **Gate dummies against a real first stage.** With MOS-gate dummies on the four unused ring
  nodes, the I/Q angle moved 0.5 deg at the LO for each 4 um of dummy width, and no width
  matched at every band point: the real input has a Miller term and a conductance that a gate
  does not. Dummies of 16 um leave -0.9 to +1.2 deg at the IF over the corners. A copy of the
  first stage on those nodes (3.6 mA more) leaves 0.1 deg in a small-signal run; it was not
  taken, for current.
- **Ring units 2 um wide.** Q came out 0.3 to 0.4 dB above I at every corner (iq_gain 0.20 to
  0.27 dB at 5.8 GHz, IRR 36 to 37 dB there). The far branch's eight units carry body
  capacitance that the single near unit does not, so the far weight lags. Fix: units 1 um wide
  and a near branch of four units ((u + u) // (u + u)); Q over I within 0.1 dB.
- **Stage C of 1.2 kOhm.** The optimiser's small-signal gain put stage C at 0.2 V output
  common mode with its pair in triode. Fix: 630 ohm at 2.05 mA; its swing then sets the gate
  amplitude at tt (0.35 V, 12 % third harmonic at 1.14 GHz).
- **Followers at 1.6 mA (first of three attempts at the hot corners' gain).** No change at the
  gates (0.26 to 0.18 V at ss_hot): stage C, not the followers, limits.
- **Stage C of 300 ohm at 2.4 mA (second attempt).** Gates fell to 0.18 to 0.13 V at ss_hot and
  0.27 to 0.21 V at tt: more swing room, less gain.
- **Constant-gm tails (third attempt).** Tails from a beta multiplier with a 2 kOhm rppd raised
  the gates at ss_hot by 0.5 dB only; the stages' gain at 85 C still fell 5 dB against tt.
  Not kept. At 85 C the pair's CG at 3.5 GHz stays 0.05 to 0.7 dB (cg_i_3g5, cg_q_3g5) and
  below 0 dB at 5.8 GHz; listed in signoff/pending.
- **Supply current.** 17.0 mA at tt (pair transient) against 15 mA: the three stages and
  followers take 13.6 mA of lo_quad's 14 mA. The three attempts above trade current for the
  hot corners' gain; none lowers it. Listed in signoff/pending.
- **Load resistors 1 um wide (mismatch).** The worst of 16 samples at 5.8 GHz read 26.7 dB
  (tt) and 26.7 dB (ss_cold) against 30 dB, with phase errors to 4.4 deg and gain to 0.65 dB.
  Loads of 4 um (second attempt) read 26.3 dB at ss_cold. With the followers' filtered bias
  (third version, not aimed at mismatch) make iq_trim's sweep reads 26.4 dB at ss_cold and
  27.0 to 28.3 dB at the other corners, sample 12 the worst everywhere, with the gain imbalance
  at -0.71 dB (ss_cold): that gain alone holds the image rejection under 28 dB, and the VIQ
  trim corrects phase only (`doc/iq-trim.md`).
- **Where the mismatch comes from.** `make iq_mismatch` (`doc/iq-mismatch.md`; tt, 5.8 GHz,
  16 samples a run) holds the kit's mismatch at zero cell by cell. With only lo_split and
  lo_quad varying the worst sample reads 33.1 dB, the gain spreading 0.06 dB sigma; with only
  the cores (iq_gm, quads, loads) 25.9 dB and 0.20 dB sigma; with only iq_gm 28.9 dB and
  0.19 dB sigma, and the phase 1.85 deg sigma against 1.91 deg with all of the cores. The gain
  imbalance comes from iq_gm's transconductors, most likely through the current offset that
  each 80u/0.13u pair passes to its quad (1.2 mV sigma of threshold at 9 mS, and 2 nm of
  length on 0.13 um), but the device split inside iq_gm was not run.
- **Larger gm devices (fourth attempt at the mismatch rows, aimed at iq_gm).** 120u/0.2u for
  80u/0.13u (about the same W/L, 2.3 times the area): the worst of 16 samples at tt, 5.8 GHz
  read 30.2 dB and the gain 0.53 dB, but CG at 5.8 GHz fell from 1.20 to -1.65 dB and the
  nominal image rejection from 47.0 to 38.6 dB, with 0.21 dB of nominal gain imbalance (a hand
  run of `signoff sim signoff/iq.toml iq --corner tt --at frf=5.8e9 --samples 16` on a copy with
  the change; S11 and the other corners not run). Not kept: it trades the nominal rows and the
  CG rows for a row that it still misses. Listed in signoff/pending.
- **gm pairs of longer channel (fifth attempt, after the split of make iq_mismatch).** With
  iq_gm split further (doc/iq-mismatch.md) the gm pairs carry 0.201 dB and 2.10 deg sigma at
  tt, 5.8 GHz, the bleeds 0.002 dB and the termination 0.001 dB; in the kit's mismatch model
  most of the pairs' spread is the per-device length offset, which a longer channel dilutes.
  Two trials, hand runs of the iq bench at tt, 5.8 GHz on 16 samples with the first cut of
  lo_quad: 52.5u/0.16u at the same current gave a worst sample of 30.2 dB and -0.225 dB of gain,
  S11 -12.46 dB, but CG at 5.8 GHz -0.83 dB (tt 3.5 GHz was 4.51 dB against 4.5 dB, so the CG
  rows met today would go); 57.5u/0.18u with the bleeds at 34.5u gave 31.0 dB, CG 1.37 dB and
  S11 -11.56 dB at tt for 0.8 mA more (idd already over, and S11 at ff_cold, -11.2 dB today,
  would likely cross -10 dB; not run). Neither kept, and neither ran at the other corners.
  Listed in signoff/pending.
- **Followers' gates at VDD (supply tone).** psrr_ifi 18.5 dB and psrr_ifq 23.2 dB on the worst
  of 16 samples at ss_hot (signoff run iq). Stage C's loads and the followers' bias resistors
  both carry VDD's ripple to the followers' gates, so the gates' amplitude follows the tone.
  Second attempt: the bias resistors to VSF, VDD filtered by 2 kOhm and 15 pF: 24.1 and 23.5 dB
  at 20 kOhm (kept), 25.2 and 24.4 dB at 2 kOhm, where the bias resistors load stage C through
  the coupling cap and CG at 3.5 GHz, tt fell from 4.51 to 3.09 dB. Third attempt, on the worst
  sample of the 2 kOhm case: the trim's loads on VSF too, or 45 pF on VSF: 25.6 and 25.9 dB.
  Listed in signoff/pending.

## I/Q pair, second cut (lo_quad and duty)

These come from hand runs of the pair's decks as `signoff sim signoff/iq.toml` writes them
(review_iq and iq, schematic), with lo_quad's netlist swapped for each trial; "gates" is the
smallest quad-gate peak at 2.89 GHz, "ss_hot 5.8 GHz CG" each path's CG there, and the
supply current is the pair's at tt. The duty replica was in every run from the fourth on.

- **Self-biased inverters after the ring.** Three inverter stages, each biased at its trip
  point through a feedback resistor, gave 0.02 to 0.06 V at the gates at tt: an inverter at
  its trip point draws 0.26 mA at tt, 0.05 mA at ss_cold and 0.52 mA at ff_cold for the same
  size, so its gm follows the corner (R65). Differential load resistors between P and N
  amplified the common mode more than the difference (the ring carries 10 to 35 % common mode
  from lo_split's imbalance), and weak cross-coupled inverters against it latched.
- **Current-starved inverters.** A PMOS current source above each inverter needs
  Vgs + Vsg + 0.15 V, 1.12 V at tt: the sources sat in triode and the outputs carried no
  gain. Fix: gates split, the NMOS gate AC-coupled and biased from a mirror, the PMOS gate from
  a VDD-referred diode, the outputs' common mode set by a centre-tapped load into an NMOS diode.
- **PMOS-input first stage.** A PMOS pair with loads to VSS rejects the common mode and carries
  no supply tone, but its gain was 0.8 at 2.89 GHz: 0.12 to 0.15 V at the gates at 12 mA.
- **First cut's stages A and B with a class-AB output.** 0.32 V at tt and 0.21 to 0.23 V at
  ss_hot; ss_hot 5.8 GHz CG -0.01 dB against 1.5 dB, ss_hot 3.5 GHz CG 6.6 dB against the first
  cut's 0.06 dB. Fix: a class-AB driver stage between B and the output (0.30 V at ss_hot).
- **Gate dummies on the ring.** With the driver stage the I/Q phase at the IF read 1.66 deg at
  tt and 2.21 deg at ff_cold, 2.3 GHz; 16, 20 and 24 um dummies moved the gates' angle from
  +1.18 to -0.52 deg at 1.14 GHz but from +0.58 to -2.46 deg at 2.89 GHz, so no width fits the
  band (R49). Fix: a copy of stage A on each unused ring node (angle 0.31 and -0.10 deg), stage
  A shrunk to 7 um and 0.75 mA to pay for the copies.
- **Other than stage B.** Stage B as a class-AB pair (0.15 to 0.18 V at ss_hot, 9 % common mode)
  and no stage B at all with two class-AB stages after A (0.26 V at tt) both gave less than B.
- **Flattening the band.** Lower centre-tap loads (1 to 1.5 kOhm against 3 to 4 kOhm) or
  600 MHz-to-1.8 GHz input high-passes cut the drive at 1.74 GHz and brought the phase at tt,
  3.5 GHz from -1.46 to -0.85 or +0.09 deg, but the ss_hot 5.8 GHz CG fell to 0.72 to 1.58 dB.
  Not kept; the kept loads (4 and 3 kOhm) leave the mid band 2 to 3 dB into the ceiling.
- **Phase at tt, 3.5 GHz (-1.46 deg, IRR 37.9 dB).** With stiff RF sources it reads -0.33 deg
  and IRR 50.2 dB; with the LO at 0 dBm, -0.75 deg and CG 8.4 dB against 6.4 dB: the cores'
  coupling through the shared RF port (R58, R61) grows with the drive. Steering share 0.50
  against 0.45 (d = 0.5) moved it only to -1.33 deg, so the coupling does not ride on the
  switching function's DC term alone. Listed in signoff/pending.
- **rsil loads for the gain at 85 C.** rsil's +3100 ppm/K on stages A and B, with B AC-coupled
  so that A's larger drop at 85 C leaves B its bias, gave 14.99 mA at tt and -0.10 dB of
  ss_hot 5.8 GHz CG, the coupling caps and copies' loads costing more than the temperature
  gained. Not kept.
- **Four-stage polyphase.** Poles 0.95, 1.4, 2.2 and 3.3 GHz took the I/Q gain at ss_cold,
  5.8 GHz from -0.36 to -0.13 dB and the IRR from 33.4 to 42.5 dB, but the ring fell from 0.054
  to 0.038 V at ss_hot and the gates from 0.295 to 0.221 V; a larger driver stage and a
  smaller stage B got back to 0.260 V at 14.95 mA, too near the 15 mA row for the mismatch
  and the corners. Not kept; the three-stage network's imbalance at the RC corners holds
  poly_balance and the gain rows there (signoff/pending).
- **The second cut as committed (ae044ea), full `signoff run signoff/iq.toml`.** idd 14.2 mA
  at tt, ss_hot CG 6.5 dB at 3.5 GHz and 1.96 dB at 5.8 GHz, gate_margin met at every corner;
  but nine rows that the first cut meets were missed: iq_phase_2g3 -1.12 deg (ss_cold),
  iq_gain_2g3 0.42 dB and irr_2g3 32.2 dB (ff_cold), iq_phase_3g5 -2.43 deg (ss_cold),
  irr_3g5 33.5 dB, iq_gain_5g8 -0.36 dB (ss_cold), irr_5g8 33.5 dB, floor_irr 59.6 dB; CG at
  ss_cold, 2.3 GHz fell to -1.7 dB. Cause: the drive has no ceiling, 0.6 to 0.7 V at the cold
  corners and mid band, so the cores couple through the RF port's common mode (stiff RF
  sources: ss_cold, 3.5 GHz 0.07 deg and IRR 57.5 dB; the LO at -2 dBm: -0.64 deg) and the
  quads lose CG to overdrive; the three-stage polyphase's imbalance at the RC corners adds to
  the gain rows. Fix not built: a gate amplitude held in about 0.30 to 0.42 V over corners and
  band (a limiting last stage or an amplitude loop). lo_quad went back to its first cut, and
  the duty replica went with the second cut; both stay in git history (ae044ea).
- **An amplitude loop on the second cut (trial netlists, not finished).** A hand-written trial
  of the second cut's lo_quad, run in a review_iq-like transient at one band point a corner
  (quad gate peaks, the gates' I/Q angle at 2xLO, the pair's current; the iq bench was not run):
  four source-follower peak detectors, AC-coupled to the gates and biased at a reference level
  VDL, against a replica detector on VDR = VDL + 20 uA x an rppd, an integrating PMOS OTA, and a
  degenerated PMOS steering pair that sets a variable part of stage B's tails. In its second
  form the gate peaks stayed at 0.34 to 0.37 V at tt (3.5 GHz RF) and at ss_cold, ff_cold and
  ff_hot (2.3 GHz), and 0.265 V at ss_hot, 5.8 GHz (margin +15 mV), at 11.6 to 13.4 mA; but the
  gates' I/Q angle read -1.62 deg at ss_cold, 2.3 GHz. A later form with separate I and Q
  detectors and the loads on the unused stage-A outputs made real pairs with the same variable
  tail held 0.40 to 0.43 V with -0.31 deg at ss_cold and +0.78 deg at ff_cold (2.3 GHz) at 12.1
  to 14.0 mA; at ss_hot, 2.89 GHz LO the loop at full gain left 0.265 to 0.28 V (margin +15 to
  +24 mV, under the 0.30 V the window asks), and ss_hot, ff_hot and the other band points were not
  run on the later form. The trial netlist is not a product netlist (it carries a leftover ideal
  1 ohm on an unused node); the next step is the loop in lo_quad's sheet with a target near
  0.36 V and the iq bench at every corner. On the way: a CML limiting last stage (341 ohm rppd,
  2.2 mA) gave 0.30 to 0.32 V at 1.14 to 1.74 GHz but 0.15 V at ss_hot, 2.89 GHz, since each
  output carries 300 to 450 fF and 0.30 V there needs about 150 ohm, about 10 mA for both paths;
  a loop on stage A's tails ran out of range (0.46 to 0.52 V cold) or, with no floor, moved the
  angle to +1.4 to +1.7 deg at ss_cold; and a net-name clash in the second cut put the ring-bias
  replica (MB6, RB7) on stage B's I tail (TBI), an I-only load that shows once B's current falls.
