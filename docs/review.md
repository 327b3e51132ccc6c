# Design review

The plan was reviewed before design work began. Each finding below is kept with the test or
run that now shows how it is handled, and its status for the first cut of the whole circuit
in transistors. All figures are from the schematic. "signoff run" is
`signoff run signoff/pepdbl.toml`, the run that CI makes; "make review" writes
`docs/review-runs.md`.

| Id | Finding | Fix in the design | Shown by | Status |
|---|---|---|---|---|
| R1 | LON could not rise far enough to switch the quad, and lagged LOP | push-pull inverting stage at gain -1 with resistive feedback; LOP through a series rppd that matches LON's delay | `review_lo` at 1.14 and 2.89 GHz at all four corners (make review): upward peak against VREF - VGQ + 0.1 V, balance, phase error | met at tt, ss_cold and ff_cold (worst margin +2 mV at ff_cold, 2.89 GHz; balance within 0.73 dB; phase error at most 7.6 deg); at ss_hot, 2.89 GHz, the phase error is 10.02 deg, just over 10 |
| R2 | LO power left free while the duty depends on it | LO fixed at +4 dBm available | `benches/surroundings.spice` sets plo = 4 once for every bench | handled |
| R3 | gain budget left out factors | 0.7 mA a side, 80 um gm devices, 1.3 kOhm load | conv rows at all four corners (signoff run); budget beside result in the README | rows met on the schematic, worst 3.83 dB at ss_hot, 3.5 GHz; below the plan's budget of 6 dB there |
| R4 | no headroom at ss_cold | gm devices' DP held at Vdsat plus margin by the bias replica (VREF = DP target + Vgs); PMOS load L = 0.5 um at 0.1 V overdrive | `review_headroom` at ss_cold (make review): least Vds - Vdsat of each core device over the transient | gm devices +88 mV, load +376 mV; the push-push pair dips to -84 mV and the steering devices to -18 mV at full conduction, so the switches are briefly in triode at the LO peaks |
| R5 | supply ripple reaches LON only | splitter pull-up gate held to VDD (its IBS node decoupled to VDD), so LON does not follow the supply | supply bench, 16 samples at tt (psrr_if, signoff run) | psrr_if met, worst 36.7 dB; the 8-sample runs at ss_cold and ff_cold are not written yet (signoff/pending: corner_mismatch) |
| R6 | duty set by VREF - VGQ, tied to nothing | VREF - VGQ = 10 uA through one rppd; both decoupled by cmim in the quad | `review_lo` prints VREF - VGQ and its ratio to the LO peak at every corner (make review) | ratio 0.50 to 0.67 over the four corners and both frequencies, inside 0.5 to 0.7 |
| R7 | model's IIP3 leaves out the switch-headroom nonlinearity | a3 from the core with the LO running, at each corner | model bench | not built (signoff/pending: model, pepdbl:spec:iip3) |
| R8 | floor rows would read layout asymmetry | sym = 1 instantiates pepdbl_sym, written by make from the schematic netlists under their own names | floor rows (signoff run) | met: 273, 269 and 232 dB against 60, 65 and 50 |
| R9 | floor rows divide by an exact zero | two windows; a bin's change between them is its floor; non-zero exit on NaN, infinity or an exact zero | `tests/test_measure.py`: identical P and N plus a known drift return that drift; NaN and missing inputs fail | handled, tests pass |
| R10 | noise estimate below its own floor | estimate referred to the measured conversion gain, labelled | noise bench (signoff run) | 22.3 dB estimate against the stretch 20 dB; printed, gates nothing |
| R11 | corners paired slow MOS only with gain-helping passives | locked corners pair each extreme with its worst passives | conv rows at ss_hot (rppd low, cmim high), signoff run | ss_hot is the worst corner of every conv row, as expected |
