Design review
=============

The plan was reviewed before design work began (R1 to R11, hand estimates from the plan
and the kit's model files), and the first cut in transistors was reviewed again on the
schematic (R12 to R20, simulated). Each finding is kept with its failing case, its
severity, the fix or the reason for none, the test or run that shows it and its status.
"signoff run" is ``signoff run signoff/pepdbl.toml``, the run that CI makes; "make review"
writes ``doc/review-runs.md``. Figures come from the schematic unless marked extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 18 24 6 22 16 14

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - R1
     - LON cannot rise far enough to switch the quad, and lags LOP
     - tt: a resistively loaded class-A stage at gain 1 rises about 0.1 V above its mean,
       below VREF - VGQ of about 0.21 V, so the quad commutates at LO rate; LON lags about
       25 deg at 2.89 GHz
     - high
     - push-pull inverting stage at gain -1 with resistive feedback; LOP through a series
       rppd that matches LON's delay; requirement stated on each phase's upward peak
     - ``review_lo`` at 1.14 and 2.89 GHz, every corner (make review): peak against
       VREF - VGQ + 0.1 V, balance, phase error
     - closed at the locked corners (make review, extracted core): peak margin 75.3 mV or
       more, balance within -0.91 to +0.83 dB, phase error at most 9.40 deg (ss_hot, 2.89 GHz);
       open at two range crossings and on mismatch samples, see R30 and ``doc/range-crossings.md``
   * - R2
     - LO power left free while the duty depends on it
     - at 0 dBm the pin swings 0.32 V, too little for the quad
     - medium
     - LO fixed at +4 dBm available for every bench
     - ``benches/surroundings.spice`` sets plo = 4 once
     - closed
   * - R3
     - gain budget left out factors (PMOS ro, IF pole)
     - 5 mS x 0.9 kOhm x 0.637 x 0.75 gave 6.6 dB before the IF pole; ss_hot about 3.3 dB
     - high
     - 0.7 mA a side, 80 um gm devices, pole and ro carried in the budget
     - conv rows at every corner (signoff run), budget beside result in the README
     - closed on the first cut; margin carried by R12 and R13
   * - R4
     - no headroom at ss_cold
     - PMOS Vsg 0.63 V at 1.14 V, -20 C leaves 0.06 V for switch and gm device
     - high
     - DP held at the gm device's Vdsat plus margin through the bias replica; load
       L = 0.5 um at low overdrive
     - ``review_headroom`` at ss_cold (make review): least Vds - Vdsat of each core device
     - closed: at ss_cold and ss_hot every core device keeps Vds above Vdsat over the whole
       transient, least 6.9 mV (switch MAP, ss_cold; make review, schematic)
   * - R5
     - supply ripple reaches LON only, so symmetry does not protect psrr_if
     - a 4% branch mismatch turns the LON ripple into 28 to 31 dB against the 30 dB limit
     - high
     - splitter pull-up gate held to VDD; tone at the quad gates at least 15 dB below the
       pin
     - psrr_if, 16 samples at every corner (signoff run)
     - closed: psrr_if worst of 16 samples 41.2 dB (ss_hot), 42.9 dB at ss_cold (signoff
       run, extracted core); see R17
   * - R6
     - the duty is set by VREF - VGQ, which nothing checks or ties to the LO amplitude
     - VREF - VGQ from 0.06 to 0.36 V passes the other checks; above 0.3 V nothing converts
     - high
     - VREF - VGQ from one mirrored current through one rppd; both decoupled by cmim;
       target 0.5 to 0.7 of the gate peak
     - ``review_lo`` prints VREF - VGQ and its ratio to the gate peak (make review)
     - open: VREF - VGQ is 0.43 to 0.53 of the smaller gate peak (make review, extracted
       core), lowered to 0.19 V for R12 and R23; listed in signoff/pending
   * - R7
     - the model's IIP3 leaves out the switch-headroom nonlinearity
     - a3 from a DC sweep of rf_gm gives +8 to +13 dBm, far from the real limit
     - high
     - G1 and a3 from the core with the LO running, two tones at two levels, each corner
     - model bench (iip3, model_cg_agree); make two_tone
     - closed: iip3 -4.50 dBm worst (ss_cold), model and transistors within 0.063 dB on
       gain (signoff run); the transistor two-tone run at tt and ss_cold stands beside the
       model in ``doc/two-tone.md``; R31 and R34 follow from it
   * - R8
     - floor rows would read layout asymmetry once the core is drawn
     - an extracted no-mismatch run is not a perfectly symmetric copy
     - medium
     - sym = 1 instantiates pepdbl_sym, the schematic netlists under their own names
     - floor rows (signoff run)
     - closed
   * - R9
     - floor rows divide by an exact zero
     - on the symmetric copy the differential bins cancel to rounding
     - medium
     - two windows; a bin's change between them is its floor; non-finite results fail
     - ``tests/test_measure.py``
     - closed
   * - R10
     - noise estimate below its own floor
     - termination and gm alone give about 16.5 dB; frozen-phase .noise against the static
       gain reads 3.9 dB low
     - low
     - estimate referred to the measured conversion gain, labelled an estimate
     - noise bench (stretch row nf_ssb)
     - stretch row printed, not met
   * - R11
     - the locked corners paired slow MOS only with gain-helping passives
     - ss, 1.14 V, 85 C with rppd bcs: -1.4 dB of load resistance
     - high
     - each extreme paired with its worst passives
     - every-corner rows at ss_hot
     - closed; the capacitance of ss_hot is corrected by R18
   * - R12
     - the mixer is LO-starved at its nominal drive
     - CG at 3.5 GHz against available LO power: tt +1/+4/+7 dBm gives 2.71/5.97/7.33 dB;
       ss_hot at +2 dBm gives 2.18 dB
     - high
     - more LO at the quad gates or switches that need less
     - CG at +4 and +2 dBm, tt and ss_hot (make review); target at most 1.5 dB lost
     - closed: 1.13 dB lost at tt (7.62 to 6.49 dB), 0.99 dB at ss_hot (5.39 to 4.40 dB)
       (make review, extracted core)
   * - R13
     - extraction alone can take CG below 3 dB
     - ff_hot, 3.5 GHz, +40 fF on each quad gate and on DP and DN: 2.86 dB
     - high
     - CG at least 4.5 dB on the schematic before drawing; coupling cmim bottom plates on
       the LOP and LON side; wiring budget 25 fF per gate net, 20 fF per DP/DN net
     - conv on the extracted core at every corner (cg_3g5, core_cg_3g5)
     - closed: cg_3g5 worst 5.39 dB at ss_hot on the extracted core (signoff run), 2.39 dB
       over the limit; core_cg_3g5 the same (``signoff run signoff/core.toml``)
   * - R14
     - 2xLO common mode at the IF pins
     - tt, 3.5 GHz: 55 mV peak common mode, 0.4 uV differential
     - medium
     - common-mode filtering at the IF pins; target at most 15 mV peak
     - IF common mode at 2xLO from the conv run
     - closed: 0.86 pF from each IF pin to VDD; 11.5 mV peak at tt, 3.5 GHz and 14.0 mV at
       tt, 2.3 GHz, where the 2xLO is lowest and the caps short it least; 14.7 mV at ss_hot,
       2.3 GHz, the worst corner (conv in the signoff run, extracted core); at most 14.0 mV
       at the range crossings (make crossings)
   * - R15
     - RF feedthrough to IF from the quad's duty
     - tt: 0.22 mV of RF at the differential IF for 13.9 mV at the RF pins
     - low
     - duty nearer 50% where the LO allows; figure in the datasheet
     - RF-to-IF feedthrough in the datasheet
     - open: the datasheet is not written
   * - R16
     - the splitter's feedback does not set LON's gain at LO frequencies
     - loop gain -2.5 to -4.3 dB at 1 GHz and -12 to -14 dB at 3 GHz, so LON follows MOS gm
       and LOP follows passives
     - medium
     - a faster loop or matched active stages for both phases; stability shown by a row
     - split_pm (bench stab) at every corner; R1 balance at every corner
     - open: loop gain -0.72 to -1.99 dB at 1.14 GHz and -7.3 to -8.1 dB at 2.89 GHz
       (stab, make review); split_pm 116.7 deg worst, and no gain margin to read: the loop
       phase stays above -180 deg up to 100 GHz (-141.7 deg there at ff_cold); the balance is held by the cmim ratio
       across R4 and C2 instead, which misses at two range crossings (R1); listed in
       signoff/pending
   * - R17
     - supply rejection below its limit once mismatch is drawn at every corner
     - psrr_if worst of 16 samples: ss_cold 29.4 dB
     - high
     - find which block's mismatch turns the tone differential and mend that path
     - psrr_if, 16 samples at every corner (signoff run)
     - closed: the splitter's pull-up ran out of headroom on LON's upward peak at ss_cold;
       a level-shift current into the summing node (M6) gives it room; psrr_if worst of 16
       samples 41.2 to 47.0 dB over the five corners (signoff run, extracted core)
   * - R18
     - the worst gain corner lay outside the locked corners
     - ss_hot with cmim bcs: 3.39 dB; ff, 85 C, 1.14 V, passives bcs: 3.65 dB
     - high
     - ss_hot pairs cmim bcs; a fifth corner ff_hot
     - every-corner rows at ss_hot and ff_hot (signoff run)
     - closed in the locked limits
   * - R19
     - the balance device conducts at fast and hot with VBAL at an absolute 0.9 V
     - ff_hot: M5 has 0.42 V of Vgs and shunts the feedback rppd; balance 1.46 dB
     - high
     - M5 conductance at nominal VBAL under 10% of the feedback conductance at every corner
     - R1 balance at ff_hot (make review)
     - closed: M5 0.7/1 um carries at most 4% of R4's conductance at the operating point
       and 7% at the LO (hand runs, ``doc/failures.md``); balance at ff_hot 0.83 dB (make
       review)
   * - R20
     - the duty is set by an absolute rppd against an LO amplitude set by MOS devices
     - ff_cold, rppd wcs, 5.8 GHz: VREF - VGQ 0.250 V against a 0.352 V gate peak
     - medium
     - VREF - VGQ as a resistor ratio or tracking the LO amplitude
     - R1 and R6 check at the range crossings (``doc/range-crossings.md``)
     - not mended, its failing case passes: ff_cold with rppd wcs, 5.8 GHz: ratio 0.54,
       peak margin 77.6 mV (make crossings, extracted core); the offset is still one absolute
       rppd, so ``make crossings`` stays recorded


The second cut adds current bleed to the transconductor and common-mode filtering at the IF
pins (R12 to R14, R17). That change of block topology was reviewed before design work on it
by a reviewer given only the specification and the changed plan, who ran own decks with
ideal 0.4 V LO drives on a core rebuilt from the plan's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 18 24 6 22 16 14

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - R21
     - a long-channel bleed PMOS loads DP and takes back the gain it was for
     - W = 100 um, L = 1 um adds 53 fF on DP; ss_hot, 5.8 GHz: 2.77 dB against 3.60 dB with
       no bleed; ff_hot, 5.8 GHz with 20 fF more on DP: 1.95 dB
     - high
     - L = 0.5 um, W about 25 um at a larger overdrive (15 fF on DP); the noise at a fixed
       current is set by the overdrive, not the length
     - cg_5g8 at every corner (signoff run)
     - closed: bleed 24/0.5 um; cg_5g8 worst 2.18 dB at ss_hot (signoff run, extracted
       core)
   * - R22
     - the bleed bias must follow VDD
     - ss_cold, worst of 16 samples: a cmim from VBLD to VSS drops psrr_if from 43.7 to
       32.5 dB, because the bleed turns the supply tone into common-mode current
     - medium
     - VBLD set by a PMOS diode alone and decoupled to VDD only
     - psrr_if, 16 samples at every corner (signoff run)
     - closed: VBLD from a PMOS diode, decoupled to VDD only; psrr_if met at every corner
       (signoff run)
   * - R23
     - VREF - VGQ at 0.53 of the gate peak leaves the gain LO-sensitive
     - 0.4 to 0.32 V of gate peak (+4 to +2 dBm): -1.72 dB at tt, -1.70 dB at ss_hot
     - low
     - centre VREF - VGQ nearer 0.45 of the +4 dBm peak (-1.17 and -1.21 dB), weighed
       against the duty range of R6
     - CG at +4 and +2 dBm (make review)
     - closed: VREF - VGQ 0.19 V; 1.13 and 0.99 dB lost (make review), at the cost of R6's
       ratio
   * - R24
     - narrower switches cost gain at the same gate swing
     - tt, 3.5 GHz with bleed: 40 um 7.67 dB, 20 um 6.62 dB, 10 um 4.56 dB
     - low
     - keep the switches about 40 um wide
     - conv at every corner (signoff run)
     - closed: switches stay 40 um (cells/quad.sch)
   * - R25
     - 0.3 to 0.5 pF of IF cmim leaves more than 15 mV of 2xLO common mode
     - tt: 20 to 14 mV scaled to the first cut
     - low
     - 0.6 to 0.7 pF a side (12.8 mV, -0.12 dB at 20 MHz)
     - IF common mode at 2xLO from the conv run
     - closed: 0.86 pF a side, 11.5 mV at tt, 3.5 GHz (make review); see R14
   * - R26
     - the balance pin has almost no trim range at ss_cold
     - ss_cold: a 0.15/1 um device reaches 9.3 uS with VBAL at 1.2 V, 1.6% of the feedback
       conductance, under 0.15 dB of trim; any W/L that keeps ff_hot under a tenth gives at
       most about 0.4 dB at ss_cold
     - low
     - refer the pin's nominal voltage to a replica of the inverter's Vgs plus a fixed
       overdrive
     - balance trim range at ss_cold and ff_hot (``review_lo`` with VBAL swept)
     - open: with VBAL from 0.6 to 1.2 V the balance moves 0.31 dB at ss_cold and 0.33 dB
       at ff_hot at 1.14 GHz LO, and 0.10 and 0.09 dB at 2.89 GHz (make review), too little
       to trim the 1.37 dB at the range crossings; listed in signoff/pending


The third cut adds a level-shift current source (M6) at the splitter's summing node, with R3
and C2 retuned (R17). That change of block topology was reviewed by a reviewer given only the
specification and the changed plan, after the change was measured; the reviewer ran own decks
of the splitter alone (ideal IBS current, an estimated quad gate load) at the five corners and
scaled the mixer's figures from the plan's by hand. R30's mismatch figures come from a later
run of the whole mixer.

.. list-table::
   :header-rows: 1
   :widths: 4 18 24 6 22 16 14

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - R27
     - the level shift is too small to remove LON's supply sensitivity
     - ss_cold, 1.74 GHz LO: LON's LO amplitude moves 2.62 mV for the 10 mV tone, against
       3.60 mV before (splitter alone); scaled by hand, psrr_if about 32.9 dB at ss_cold
     - high
     - M6 of about 10/0.5 um for 140 mV of headroom; a block bench for LON's envelope
     - psrr_if, 16 samples at every corner (signoff run)
     - no change: the whole mixer measures 42.9 dB at ss_cold and 41.2 dB worst (ss_hot,
       signoff run, extracted core), so the hand scaling does not hold; why the figure rose
       more than LON's envelope fell is not established (``doc/failures.md``)
   * - R28
     - the isolation rows were not re-run after the change
     - none shown; LON's DC level, harmonics and balance moved
     - low
     - re-run iso_lo_rf and iso_2lo_rf with 16 samples at every corner
     - iso_lo_rf, iso_2lo_rf (signoff run)
     - closed: iso_2lo_rf 72.4 dB (ss_cold), iso_lo_rf 76.2 dB (ss_hot), worst of 16
       samples, extracted core (capacitance only, an upper bound)
   * - R29
     - the shift moves LON's low point toward M2's triode region
     - splitter alone, 1.74 GHz: LON's minimum 127 mV at ss_cold (169 mV before), 107 mV at
       ff_hot; 90 mV with a 10 um M6
     - low
     - keep the low point above M2's Vdsat if M6 grows, or lower M3's overdrive
     - LO harmonics at the quad gates (``review_lo``, make review)
     - closed, no change: M6 stays 5/0.5 um; harmonics at the gates at most 3.3%, and 3.65%
       on the worst of 16 samples (make review, extracted core)
   * - R30
     - balance and phase are judged without mismatch, with little margin
     - ff_hot, 1.14 GHz: -0.87 dB (splitter alone), about -0.97 dB on the worst of 16
       samples by hand; whole mixer, 16 samples: balance -0.996 dB at ss_cold, 2.89 GHz and
       phase error up to 11.27 deg at ss_hot, 2.89 GHz (9.40 deg without mismatch)
     - low
     - judge balance and phase on the worst sample; centre them with margin
     - ``review_lo`` with 16 samples at ss_hot, ss_cold and ff_hot (make review)
     - open: phase error over 10 deg on mismatch samples at ss_hot, 2.89 GHz; listed in
       signoff/pending


The Verilog-A model and its bench, the recorded two-tone run and the datasheet's
characterisation were checked against the plan while they were built; the findings below come
from those runs (``signoff run``, ``make two_tone``, ``make datasheet-runs``, extracted core)
and from hand runs of their decks where named. No block changed topology.

.. list-table::
   :header-rows: 1
   :widths: 4 18 24 6 22 16 14

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - R31
     - IIP3 is not set by the IF swing against the switches' headroom, as R7 planned
     - make two_tone: IM3 at slope 2.94 to 2.96 from -35 to -25 dBm, IIP3 -3.30 dBm at tt and
       -4.84 dBm at ss_cold against the plan's -7 dBm; the headroom shows as compression from
       -20 dBm (0.47 dB at tt, 1.2 to 1.7 dB at -15 dBm). Bias and splitter slips that moved
       VREF, VREF - VGQ or the LO drive moved the gain far more than IIP3; only a starved quad
       or the gm devices in weak inversion took it below -12 dBm (``doc/failures.md``)
     - low
     - none needed: g1 and a3 come from the core with its LO running (R7), whatever sets the
       IM3; the planted model fault starves the quad
     - model bench (iip3); make two_tone (``doc/two-tone.md``)
     - closed
   * - R32
     - the model's parameter runs drive the quad gates from ideal sources
     - no figure moved by it was seen; the ideal drive has no output impedance, so RF kicked
       back onto the gates is lost, and ksup is the core's own coupling at nominal devices,
       without the splitter's supply path that psrr_if's mismatch samples read
     - low
     - the recorded gate voltages are those of the same core loading the splitter; the whole
       mixer runs beside it in transistors and the two are compared on conversion gain
     - model_cg_agree (signoff run): at most 0.063 dB, at ss_hot
     - closed; the model's supply coupling is stated as the core's in the datasheet
   * - R33
     - transient accuracy at the project's reltol of 1e-4
     - the model's own two-tone runs read an IM3 floor near -80 dBV and a conversion gain
       0.27 dB off; conv at tt on transistors reads 7.62 dB at 1e-4 and 7.70 dB at 1e-5 (hand run)
     - low
     - the model's runs take reltol 1e-7 (floor -102 to -118 dBV, seconds a run); the
       transistor benches keep the project's options
     - model bench; the least gain margin (cg_5g8, 2.18 dB) is twenty times the 0.08 dB
     - closed
   * - R34
     - parameter runs at -25 and -19 dBm put a3 outside the IM3's slope-3 range
     - the core's IM3 slope between them 2.74 to 2.79; the model's IIP3 read -2.79 dBm at tt and
       -4.05 dBm at ss_cold against the transistor run's -3.30 and -4.84 dBm
     - low
     - parameter runs at -30 and -25 dBm, where the transistor run's points join its fit
     - model bench against make two_tone (``doc/two-tone.md``)
     - closed: the model's IIP3 -3.18 dBm at tt and -4.50 dBm at ss_cold against the
       transistors' -3.30 and -4.84 dBm (``doc/two-tone.md``)
   * - R35
     - RF-to-IF feedthrough is far below the reference mixer's
     - ports bench (make datasheet-runs): 26.2 dB on the worst of 8 samples at tt, 2.3 GHz, and
       26.5 dB without mismatch at ss_hot, against 47.2 to 62.3 dB in the reference's Table 1;
       no row of the specification locks it. A switching function with a DC term passes the RF
       current itself to the IF; the unmet duty target (R6) is a likely cause, not shown
     - low: the RF lands 2.3 GHz or more above the IF, where the next stage's filter sits
     - none yet: a run of the ports bench against VREF - VGQ would test the cause
     - ports bench (``doc/datasheet/ports.csv``)
     - open; listed in signoff/pending


I/Q pair
--------

The plan's I/Q section was reviewed before design work (its findings keep the plan's own
identifiers R21 to R27, which are not the R21 to R35 of the mixer's tables above). lo_quad
then took a different structure from the plan's (differential current-mode buffers, a ring
interpolator with dummies); a reviewer given only the specification and that changed plan
found R36 to R46 before sizing. After exploratory runs the structure changed again (no input
stage, three stages and followers a path), and a second reviewer, given the same two kinds of
document, found R47 to R57. R58 came from the pair's own runs. "signoff run iq" is
``signoff run signoff/iq.toml``, the run that CI makes; every figure is from the schematic.

.. list-table:: Review of the I/Q plan
   :header-rows: 1
   :widths: 4 18 24 6 22 16 14

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - R21
     - an interpolator placed about P0 turns the polyphase's amplitude error into I/Q phase
       error at first order
     - two stages, rho -0.62 dB: 5.7 deg at the IF at tt, 13 to 14 deg at the RC corners
     - high
     - I and Q about the bisector (22.5, 67.5 deg), a third polyphase stage, poles 1.0, 1.8 and
       3.15 GHz
     - ``review_iq`` (make review_iq): the polyphase's ratio and angle, the I/Q angle at the gates
     - closed: built as planned; the first stage is fed [OA, CM, OB, CM] so that its outputs
       are 90 deg apart exactly, and review_iq reads poly_ratio_db -0.12 to +0.19 dB at tt
   * - R22
     - the quad gates starve behind the network
     - 0.21 to 0.28 V at LOP/LON into a 300 ohm network, under 0.1 V at the gates
     - high
     - gain after the network; the amplitude chain stated in the cell
     - ``review_iq`` gate_peak_v and gate_margin_v at every corner and band point
     - open: the gate fundamental is 0.35, 0.33 and 0.26 V at tt and 0.26, 0.24 and 0.18 V at
       ss_hot at 1.14, 1.74 and 2.89 GHz (make review_iq); the peak clears VREF - VGQ + 0.1 V by
       30 and 15 mV at tt at the two lower points and misses it by 38 mV at tt, 2.89 GHz and by
       28 to 95 mV at 85 C; see R36 and R48. gate_margin (a row of signoff run iq since the
       second-cut plan, R63) reads -38 mV at tt and -27 to -95 mV at the other corners, 2.89 GHz
       (signoff sim review_iq, first cut); the second cut met it at every corner and was not
       kept (R59 to R63 below)
   * - R23
     - buffer delay mismatch about 1.1 ps sigma
     - four copies of the splitter's stage: 2.2 to 2.5 deg sigma at the IF
     - high
     - buffers whose delay is set by rppd and capacitance; VIQ trims Q against I
     - ``review_iq`` buffer_delay_ps on 16 samples at ss_hot and ff_hot (make review_iq);
       irr_mismatch and iq_gain_mismatch (signoff run iq); make iq_trim; make iq_mismatch
     - open: the buffers' delay spread is 0.26 to 0.35 ps sigma (make review_iq), but the
       worst of 16 samples reads 26.4 dB at ss_cold and 27.0 to 28.3 dB at the other corners
       untrimmed at 5.8 GHz against 30 dB (make iq_trim; tt and ss_hot in signoff run iq), and
       iq_trim's own samples 29.5 dB at ss_cold trimmed (five corners, ``doc/iq-trim.md``), held
       there by a gain imbalance to -0.71 dB that the trim does not correct; make iq_mismatch
       traces the gain spread to iq_gm's transconductors, not the buffers
       (``doc/iq-mismatch.md``, ``doc/failures.md``); split one level further, the gm pairs
       carry 0.201 dB and 2.10 deg sigma at tt, 5.8 GHz, the bleeds and termination 0.002 dB
       each (``doc/iq-mismatch.md``); two larger gm pairs inside S11's budget were run and not
       kept (``doc/failures.md``)
   * - R24
     - the splitter's imbalance moves I against Q at second order
     - ss_hot, 2.89 GHz: 9 % common mode; single-ended stages carry 14 to 21 % to the gates
     - medium
     - differential stages that reject common mode
     - ``review_iq`` gate_cm_pct; ``review_iq`` against ``review_iq_exact`` (exact antiphase
       splitter outputs) on the same 16 samples (make review_iq)
     - closed: gate common mode at most 1.9 % of the differential over the corners, band
       points and samples (make review_iq); on 16 samples at ss_hot and ff_hot, 2.89 GHz, the gates' I/Q
       error spreads 0.52 and 0.66 deg sigma (at 2xLO) with the splitter and 0.69 and 0.77 deg
       with exact antiphase bench sources in its place (``doc/review-iq-runs.md``)
   * - R25
     - a symmetric copy cannot read the IRR method's floor
     - the copy keeps the network's systematic error
     - medium
     - floor on symmetric cores driven by exact 45 deg bench phases; a pytest case of known
       IRR; one case at reltol 1e-5
     - floor_irr (signoff run iq); ``tests/test_iq.py``; make iq_checks
     - closed: 61.1 dB with stiff RF sources; at 50 ohm the same deck reads 34.3 dB, which is
       the cores' coupling of R58, not the method. make iq_checks (tt, 3.5 GHz): the image tone
       reads 52.4 dB against the one-run 51.9 dB; at reltol 1e-5 the one-run figure is 54.1 dB
       and the phase 0.23 deg from the 1e-4 run's, so solver error sits well under 40 dB
   * - R26
     - shared VREF and VGQ couple the cores' switching instants
     - about 3 deg at the IF at every corner
     - high
     - each core's VREF and VGQ through 10 kOhm of rppd
     - vref_i_2lo_mv and vref_q_2lo_mv of the iq bench
     - closed: each core's VREF carries 2 to 7 mV of 2xLO (iq bench); the cores still couple
       through the RF port (R58)
   * - R27
     - every pair row at every corner and sample breaks CI's time
     - about 430 pair runs
     - medium
     - one pair run timed first; CI holds the nominal rows, 16 samples at the worst band point,
       isolation and supply tone at ss_hot, S11 at 5.8 GHz, the floor; trims and the full sweep
       in make iq_trim
     - the wall time that .ci/run prints (README)
     - closed with one change: one iq run takes 57 to 100 s with eight at a time; the
       mismatch rows run in CI at tt and ss_hot, the other corners in make iq_trim, and CI took
       1873 s on a clean clone; a later run of the same decks took 3466 s, with the single
       mixer's unchanged rows 1.7 times as long as before (README)

.. list-table:: Review of the changed lo_quad plan (input pair, two-stage buffers)
   :header-rows: 1
   :widths: 4 18 24 6 22 16 14

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - R36
     - the amplitude chain does not close at 2.89 GHz; the driver never limits
     - ss_hot, 2.89 GHz: 27 mV a side into the pre-amplifier, 68 mV at the gates
     - high
     - budget the chain in dB; a third gain stage
     - the amplitude chain in ``cells/lo_quad.sch``; ``review_iq``
     - partly closed: three stages and followers give 0.26 V at tt and 0.19 V at ss_hot at
       2.89 GHz, still under target (R48)
   * - R37
     - the input pair's third harmonic moves I against Q
     - 8 % H3 at the polyphase input: -4 to +5 deg at the IF
     - high
     - a linear input, H3 under 0.3 %
     - iq_phase rows; ``doc/failures.md``
     - changed: no input stage; lo_split's own 0.4 to 0.9 % reaches the network (R53)
   * - R38
     - a limiting driver fails the duty at the low band
     - 1.14 GHz: steering share 13 % against 27 % for a sine; CG about -5 dB
     - high
     - keep the drive sinusoidal
     - ``doc/failures.md`` (square drive 9 to 12 dB down in the cores' run)
     - closed: linear stages; stage C compresses at tt (12 % H3 at 1.14 GHz)
   * - R39
     - the driver has no headroom for its swing at 1.14 V
     - ss_cold: tail node 0.15 V with 0.88 to 0.97 V across the load
     - medium
     - I times R at most 0.6 V
     - the stage C attempts in ``doc/failures.md``
     - open: stage C's swing sets the gate amplitude (R47)
   * - R40
     - the MOS-capacitor trim is one-sided, its slope varies 190-fold
     - control referred to VDD/2: 0.3 fF of range above it at ss_cold
     - high
     - drive the I and Q banks oppositely about a level where the capacitors turn on
     - ``iq_trim``; make iq_trim
     - closed: a trim pair moves VCI and VCQ oppositely about VDD - 0.4 V on the followers'
       gates; VIQ 0.3 to 0.9 V moves Q against I by -2.7 to +3.0 deg at 1.14 GHz and -4.7 to
       +4.9 deg at 2.89 GHz (small-signal run)
   * - R41
     - two gm pairs on one port fail S11
     - ff_cold, 5.8 GHz: -10.1 dB estimated
     - high
     - keep the port's capacitance under 366 fF a side
     - s11 (signoff run iq)
     - closed: s11 -11.2 dB at ff_cold, 5.8 GHz, the worst corner (signoff run iq)
   * - R42
     - the I/Q budget does not add up to the IRR rows
     - 1 deg and 0.2 dB give 36.8 dB; 0.3 ps a buffer gives 29.6 dB on the worst sample
     - medium
     - 0.5 deg and 0.1 dB nominal; 0.15 ps a buffer
     - irr rows (signoff run iq)
     - open: the targets stay the plan's; the nominal irr rows meet (40.7 dB worst, ss_hot,
       5.8 GHz), the mismatch row does not (R23)
   * - R43
     - the current budget was over 15 mA before any added gain
     - 3.24 + 1.48 + 10.3 mA
     - medium
     - rebudget from the measured 3.24 mA
     - idd (signoff run iq)
     - open: 17.0 mA at tt (signoff run iq; R55)
   * - R44
     - the CI time does not fit
     - 150 pair runs at 24 to 60 s
     - medium
     - as R27
     - .ci/run's wall time (README)
     - as R27
   * - R45
     - the 29:12 ratio leaves 0.08 deg at 2xLO, not 0.04
     - arithmetic
     - low
     - state 0.08 deg
     - ``cells/lo_quad.sch``
     - closed
   * - R46
     - every tail mirrored from lo_split's 0.91 um diode
     - 6 to 10 % sigma on the tails
     - low
     - lo_quad's own IREF branch through large devices
     - ``cells/lo_quad.sch`` (MB1 to MB4 from the IREF node, 2u/2u units)
     - closed

.. list-table:: Review of the revised lo_quad plan (no input stage, three stages and followers)
   :header-rows: 1
   :widths: 4 18 24 6 22 16 14

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - R47
     - the stages cannot be biased at 1.14 V as first sized
     - ss_cold: stage 3 drops 1.08 V, its pair in triode, tails starved
     - high
     - each stage's DC drop under about 0.25 V, or AC coupling
     - ``doc/failures.md`` (stage C of 1.2 kOhm)
     - partly closed: stage C 630 ohm at 2.05 mA (0.65 V drop); it still meets its swing
       limit at tt
   * - R48
     - the followers cannot put 0.35 to 0.45 V on the gates at 2.89 GHz
     - ss_cold: 0.38 V for 0.53 V at the follower's gate, sink out of saturation
     - high
     - a stage with mid-rail output that swings 0.47 V cleanly
     - ``review_iq`` gate_peak_v; cg rows (signoff run iq)
     - open: 0.26 V at tt and 0.19 V at ss_hot, 2.89 GHz; the hot corners' CG rows miss
   * - R49
     - MOS-gate dummies do not match a real stage input
     - 1.8 to 3.1 deg at the IF against real stages on all eight nodes
     - high
     - real first-stage copies on the unused nodes
     - iq_phase rows (signoff run iq)
     - open: dummy width set for the least error (16 um); the copies (3.6 mA) were not taken
       for current; the nominal phase rows carry what remains
   * - R50
     - the VIQ trim has almost no range
     - 4.68 to 4.52 fF over the control range; 0.05 deg at the IF
     - high
     - place the control where the capacitors turn on
     - ``iq_trim``
     - closed (R40)
   * - R51
     - the component limits do not add up to the IRR limits
     - as R42
     - medium
     - as R42
     - irr rows
     - open (R42)
   * - R52
     - the cores' coupling breaks the floor and the phase row
     - 88.2 deg at 0.45 V; no figure for a VREF tap
     - high
     - cascode each gm pair
     - floor_irr and iq_phase rows
     - open: no cascode (no headroom at ss_cold under the signed-off quad and load); the floor
       reads the method on stiff sources (R25, R58); floor_irr_50 reads 44.5 dB at the first
       cut's 0.35 V against 45 dB (R61)
   * - R53
     - lo_split's third harmonic reaches I and Q differently
     - 0.9 % H3: up to 1.1 deg at the IF
     - medium
     - low-pass ahead of the network or less H3
     - iq_phase rows
     - open: not filtered; part of the nominal phase error
   * - R54
     - the gate amplitude cannot be held in a 2.2 dB window across the band
     - tt: 4.9 dB of tilt from 1.14 to 2.89 GHz in small signal
     - medium
     - an amplitude loop, or a limiter and filter
     - ``review_iq`` gate_fund_i_v
     - open: 0.35 to 0.26 V at tt (2.5 dB, after stage C's compression)
   * - R55
     - the supply current is undercounted
     - 19 to 21 mA with the listed stages
     - medium
     - budget lo_quad before sizing
     - idd (signoff run iq)
     - open: 17.0 mA at tt (signoff run iq)
   * - R56
     - little S11 margin with two gm pairs
     - ff_cold, 5.8 GHz: -10.4 dB; -9.8 dB with 30 fF more routing
     - low
     - RF routing under 15 fF a side
     - s11 (signoff run iq); iq_gm carries 15 fF a side
     - closed: -11.2 dB at ff_cold, 5.8 GHz, with 15 fF of RF route a side (signoff run iq)
   * - R57
     - a VREF tap breaks the overdrive rule and moves the single mixer's bias
     - 40 mV more needs 0.385 to 0.405 V at the gates
     - low
     - its own mirror leg
     - none
     - closed: no tap was built
   * - R58
     - the two cores couple through the shared RF port
     - exact 45 deg drives at 0.45 V, tt, 3.5 GHz: IF phases 88.2 deg apart; stiff RF sources
       0.06 deg; falls with the gate amplitude (0.66 deg at 0.35 V)
     - high
     - a cascode in each gm pair or a lower duty term; neither is taken (R52)
     - floor_irr at 50 ohm against stiff sources (hand run); iq_phase rows
     - open: the nominal phase rows carry it; floor_irr_50 (R61) now reads it as a row,
       44.5 dB at tt with the first cut's drive; the second cut's 0.6 to 0.7 V drive raised it
       until the cold corners' phase rows failed (``doc/failures.md``)

.. list-table:: Review of the pair's second-cut plan (R59 to R63, from the plan's own review)
   :header-rows: 1
   :widths: 4 18 24 6 22 16 14

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - R59
     - a compressing interpolator skews I against Q
     - f(v) = v - c v^3 on the two weighted sums: about 1 deg at the IF for 0.6 % third
       harmonic
     - high
     - linear interpolation, compression only after I and Q are formed
     - iq_angle_plo (signoff run iq): the gates' I/Q angle at 0 and +8 dBm of LO against +4 dBm
     - open: 0.74 deg at tt and 0.66 deg at ff_cold, 1.14 GHz, against 0.5 deg (signoff sim
       iq_angle, first cut); listed in signoff/pending
   * - R60
     - interpolating pairs load the polyphase outputs with conductances of opposite sign
     - about 6 deg and 0.5 dB at the IF at 2.89 GHz (estimate)
     - high
     - cascode or neutralise the interpolating pairs
     - poly_balance and poly_balance_deg (signoff run iq): ac run of the polyphase with its
       real loads
     - open: 0.18 to 0.27 dB and 0.29 to 0.66 deg over the corners on the first cut, against
       0.05 dB and 0.1 deg; -0.21 dB and -0.19 deg worst with the second cut's stage-A copies;
       no cascode or neutralisation built; listed in signoff/pending
   * - R61
     - neither a stiffer VBRF nor a cascode reaches the coupling floor
     - tt, 3.5 GHz, 50 ohm sources: about 2.9 dB against the 11 dB needed
     - high
     - each core's VREF - VGQ at about 0.7 of its gate peak, and a ceiling on the drive
     - floor_irr_50 (signoff run iq)
     - open: the second cut built a replica per core for VREF, but its drive had no ceiling
       and the cold corners' phase rows failed; floor_irr_50 reads 44.5 dB on the first cut's
       0.35 V against 45 dB (signoff sim iq_floor); listed in signoff/pending
   * - R62
     - an AC-coupled output whose common mode follows VDD/2 fails the supply target
     - ss_hot: gates about 6 dB below the pin against 20 dB
     - high
     - a tone-free output common mode; read on gate common mode - VREF
     - gate_tone (signoff run iq); psrr rows
     - closed for gate_tone: 23.8 dB at ss_cold to 30.2 dB at ff_hot on the first cut's
       followers (signoff sim supply at each corner); psrr_ifi and psrr_ifq stay open (R23,
       signoff/pending)
   * - R63
     - the drive budget used the wrong corner and too light a load
     - ss_cold, 2.89 GHz needs 0.30 V; about 160 fF and 1 mA a gate
     - medium
     - budget 160 fF and 1 mA a gate; margin at every corner
     - gate_margin (signoff run iq)
     - open: met at every corner by the second cut, not kept; the first cut misses by 27 to
       95 mV (R22); listed in signoff/pending

A reviewer given only the specification and the second-cut plan as first drawn (trip-biased
inverter stages after the ring, a shared mid-rail bias, a replica of the quad branch per core
for VREF) found R64 to R71 before sizing, from hand estimates. The second cut as built took
differential stages instead of the inverters, and it was not kept.

.. list-table:: Review of the second-cut plan as first drawn (R64 to R71)
   :header-rows: 1
   :widths: 4 18 24 6 22 16 14

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - R64
     - the first inverter stage has too little gain at the top of the band
     - about 1.2 at 2.89 GHz
     - high
     - differential stages with resistive loads before any inverter
     - review_iq gate peaks (hand runs, ``doc/failures.md``)
     - closed in the second cut (the first cut's stages A and B kept ahead of the class-AB
       stages), which left
   * - R65
     - trip-biased inverters' gm follows the corner
     - 16.8 dB of spread; 0.05 to 0.52 mA for one size at ss_cold and ff_cold
     - high
     - bias from mirrors, not from the trip point
     - hand runs (``doc/failures.md``, self-biased inverters)
     - closed: seen in the trials (0.02 to 0.06 V at the gates); split-gate stages biased from
       mirrors took their place
   * - R66
     - a shared mid-rail bias closes a positive common-mode loop
     - a relaxation near 10 MHz
     - high
     - each stage's common mode set locally (centre-tapped load)
     - hand runs
     - closed in the second cut (centre-tapped loads into an NMOS diode), which left
   * - R67
     - the supply tone is amplified into the gate common mode
     - gate common mode - VREF 4 to 8 dB above the pin
     - high
     - common mode referred to VSS or a filtered node, read against VREF
     - gate_tone (signoff run iq)
     - open for the second cut: gate_tone 8.5 dB at ff_hot (full signoff run iq); the first
       cut meets it (R62)
   * - R68
     - the replica's drains at VDD misread the duty
     - ratio 0.72 to 0.76 against 0.7
     - medium
     - replica drains on a node like the IF's common mode
     - review_iq VREF against gate peak
     - closed in the second cut (drains on a PMOS diode), which left
   * - R69
     - the replica's steering current carries the tone from its bias
     - VBLD decoupled to VSS
     - medium
     - derive the steering current locally, decoupled to VDD
     - gate_tone
     - closed in the second cut, which left
   * - R70
     - the VIQ MOS capacitors trade amplitude for delay
     - about +-1.5 dB for +-5 ps
     - medium
     - none taken: the trim range is kept (R40)
     - iq_trim (make iq_trim)
     - open: on make iq_trim's samples the trimmed gain imbalance reaches 0.47 dB at ss_hot and
       0.58 dB at ss_cold against 0.24 and 0.41 dB untrimmed (``doc/iq-trim.md``, five
       corners); not addressed
   * - R71
     - the replica's capacitance scale does not match its current scale
     - 1/4 of the gate load against 1/8 of the current
     - low
     - scale the capacitance with the current
     - ``cells/duty.sch`` in ae044ea
     - closed in the second cut (1/8), which left

.. list-table:: Later findings on the first cut (R72)
   :header-rows: 1
   :widths: 4 18 24 6 22 16 14

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - R72
     - the iq bench's 10 ps step misreads the 5.8 GHz I/Q phase
     - ss_cold, 5.8 GHz: phase and image rejection fail at 5 ps
     - high
     - none yet; listed as missed
     - hand iq runs at a 5 ps step
     - open (``signoff/pending``)
