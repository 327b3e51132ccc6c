# I/Q pair run timing

What `signoff run signoff/iq.toml` simulates, how long each run takes, where the time goes,
and what was tried to shorten it. Every run here is on the schematic netlists, with lo_quad's
first cut (`cells/lo_quad.sch` as of fb6b515), on the machine's 8 cores shared with other work,
at most three of these runs at once, one ngspice thread each; the same run's seconds vary by
10 to 40 % with that other load, so the Newton iterations are given where times are compared.

## Runs per CI

signoff makes a bench's run at a corner, point and sample once, however many rows read it.

| Bench | Rows that read it | Runs | Seconds a run at tt | Core-seconds at tt |
|---|---|---|---|---|
| iq | cg_i_3g5, cg_q_3g5, cg_i_edges, cg_q_edges, iq_phase, iq_gain and irr at 2.3, 3.5 and 5.8 GHz, each at 5 corners; irr_mismatch and iq_gain_mismatch at 5.8 GHz, tt and ss_hot, 16 samples; now s11 | 15 + 32 = 47 | 44.6 (2.3 GHz), 52.1 (3.5), 64.6 (5.8); 68 to 78 for a 5.8 GHz mismatch sample | 2874 |
| ports | s11 at 5.8 GHz, 5 corners (before) | 5, now 0 | 63.8 | 319, now 0 |
| leak | iso_lo_rf, iso_2lo_rf at 5.8 GHz, ss_hot, 16 samples | 16 | 72.1 | 1154 |
| supply | psrr_ifi, psrr_ifq at 3.5 GHz, ss_hot, 16 samples | 16 | 53.3 | 853 |
| current | idd at tt | 1 | 45.3 | 45 |
| iq_floor | floor_irr at 3.5 GHz, tt | 1 | 13.9 | 14 |
| all | | 86, now 81 | | 5259, now 4940 |

The seconds are wall times of `signoff sim signoff/iq.toml BENCH --corner tt --samples 0 --at
frf=F [--at pair=1] --out build/ci_time/NAME` at the row's frequency, three at a time (the
mismatch sample from `--samples 2 -j 2`); core-seconds take each bench's tt run for every corner
and sample. The planted fault adds iq_phase_3g5's five iq runs, side by side. In CI eight runs
share the machine and each took two to four times as long (the rows 1373 to 1820 s).

## Where a run's time goes

ngspice's `rusage all` after the transient, in a hand run of the iq deck that signoff sim wrote
for tt, 3.5 GHz (43.3 s of analysis):

- operating point 0.15 s; reading and expanding the netlist 0.5 s; linearize and wrdata of the
  eight saved vectors well under 0.5 s;
- transient 43.2 s over 30035 time points, every one at the 10 ps cap and none rejected, 3.45
  Newton iterations a point: device evaluation 35.1 s (81 %), LU factorisation 4.6 s, solves
  1.4 s, truncation error 1.0 s. The 100 ns of settling are a third of the points;
- the circuit: 1240 equations, 240 OSDI instances: 86 PSP MOS and 150 r3_cmc resistors with
  their thermal nodes, 96 of them lo_quad's ring units.

At 5.8 GHz the step leaves its cap around the LO's edges: iq takes 41661 points, 8533 of them
rejected (146992 iterations); leak 40121 and 7179 on a tt sample, 34630 and 2888 on an ss_hot
sample, where its rows run.

## What was tried

Each trial is a hand run of a deck that signoff sim wrote (its run.sp and cells.spice, with
signoff's .spiceinit), one setting changed and `rusage all` added, then the bench's post; tt,
and leak on mismatch sample 1, since the nominal pair is symmetric and its leak bins read the
rounding floor (about 267 dB).

| Trial | Run | Iterations (unchanged) | Figures against the unchanged deck | Kept |
|---|---|---|---|---|
| tmax 20 ps | iq, 3.5 GHz | 133239 (103533): 13324 steps rejected | irr 51.91 to 43.90 dB, phase -0.20 to +0.71 deg, cg_i +0.07 dB | no |
| tmax 15 ps | iq, 3.5 GHz | 115218 | irr 47.19 dB, phase +0.41 deg | no |
| tmax 12.5 ps | iq, 3.5 GHz | 105343 | phase +0.25 deg, cg_q +0.04 dB | no |
| tmax 20 ps | leak, 5.8 GHz | 169544 (145631) | within 0.01 dB | no |
| tmax 8 ps | iq, 5.8 GHz | 132089 (146992) | irr 46.98 to 48.43 dB, phase +0.24 to +0.36 deg, cg_i +0.05 dB | no |
| tmax 8 ps | leak, 5.8 GHz | 135347 (145631) at tt; 128074 (124010) at ss_hot | within 0.05 dB | no |
| tmax 8 ps | ports, 5.8 GHz | 132089 (146992) | s11 -0.04 dB | no |
| KLU for Sparse 1.3 | iq 3.5 GHz; leak nominal, 5.8 GHz | 103533, 44.6 s (43.3 s); 148294 (148337), 62.8 s (62.9 s) | iq the same; leak's rounding floor 267.4 to 269.9 dB | no |
| no linearize | iq, 3.5 GHz | the same, 44.9 s wall (43.8 s) | none: the raw points stray 6 % of a step off the grid, which the measurement refuses | no |
| s11 from one window, 100 to 200 ns | ports, 5.8 GHz | not run: about a third fewer | s11 -0.002 dB, read from window 1 of the same run | no, see the next line |
| s11 from the iq run at the same point | iq and ports, 5.8 GHz | the five ports runs go | none: same circuit and sources, and rfp and the I IF read the same to the last digit | yes |

A coarser cap costs time: the truncation error then rejects steps around the LO's edges, and
the image rejection and phase move by up to 8 dB and 0.9 deg. At 5.8 GHz a finer 8 ps cap
saves 10 % of the iterations of iq and ports at tt but adds 3 % to leak at ss_hot, and it
moves the iq figures: the 10 ps figures there carry the step. A 5 ps run (191515 iterations) reads irr 49.18 dB, phase +0.33
deg, gain imbalance 0.034 dB and cg_i 1.31 dB, against 46.98, +0.24, 0.069 and 1.20 at 10 ps
and 48.43, +0.36, 0.037 and 1.25 at 8 ps. That is a change of the method's step, not of what
a run carries, and it is left out here.

Left as they are:

- settling: 100 ns on every bench that carries the LO into the quads (iq, leak, supply,
  current, ports); the next lo_quad has a per-core bias node that settles with about 17 ns
  after the LO starts. iq_floor has no LO chain, but it is one 14 s run and its floor reads
  61.1 dB against 60 dB;
- two windows: iq (irr), leak and supply floor a figure by its change between them; idd
  averages both, and a window less would save a third of one 45 s run;
- saved nodes: each deck saves what its measurement reads, and writing them costs under 0.5 s.

signoff's own settings: rows already share runs at the same point, and s11 now shares the five
5.8 GHz iq runs. leak and supply cannot share the iq runs: their condition is the LO alone with
the RF port terminated, and with an RF tone RF - IF lands on the 2xLO bin. signoff starts runs
in the rows' order; a list-scheduling estimate with CI's run times puts longest-first within 7 s
of it. `[spice] options` carry the method (gear, reltol), and KLU gave nothing. The fault's five
runs go side by side.

## Estimate

iq.toml's rows make 81 runs in place of 86, 6 % fewer core-seconds at tt. Scaled, the rows'
1373 to 1820 s of the CI runs of 2026-12-24 become about 1290 to 1710 s; a list-scheduling
estimate of eight runs at a time with CI's run times gives 130 s less. The fault's 129 s stays.
This does not bring CI (2924 to 3466 s) under its 30 minutes.

## The check

The s11 change was checked by running the iq deck and the ports deck at tt, 5.8 GHz, pair = 1,
nominal, on the same netlists (lo_quad's first cut), once each, with the iq bench's post
reading the port from the iq run (`python3 -m pepdbl.measure match`): both read s11 -12.938 dB,
Zin 75.278 - j31.646 ohm and -30.085 dBm of RF power, and the iq figures of the changed deck
were those of the unchanged one to the last digit (irr 46.984 dB, phase +0.2414 deg, gain
imbalance 0.0686 dB, cg_i 1.2004 dB). The comparison target that made this record compared the
tree against an earlier commit and was not kept in the project.

