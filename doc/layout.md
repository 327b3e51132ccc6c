# Layout of pepdbl_core

pepdbl_core (rf_gm, quad and if_load) is drawn in Magic by one Tcl script,
`layout/pepdbl_core.tcl`, from the kit's device generators (sg13_lv_nmos, sg13_lv_pmos, rppd,
rsil, cap_cmim) and plain paint, box and label commands for the wiring. Every device size is a
variable at the top of the script, with the schematic's values.

    make layout        # build/layout/pepdbl_core.gds (Magic, then layout/extblock.py)
    make lvs-netlist   # build/lvs/pepdbl_core.spice: the core and its three cells, for lvs
    make layout-png    # doc/layout.png
    signoff run signoff/core.toml -j 2

Magic writes rppd without EXTBlock (111/0), so `layout/extblock.py` adds it 0.18 um round each
rppd's poly, as the kit's own cell has it. `signoff/core.toml` (kind analog) judges the drawn
core: KLayout DRC, LVS (Magic and netgen), extraction, and the row core_cg_3g5 in the conv
bench (`benches/core_conv.sp`, which is `benches/conv.sp` with lo_split and bias from their
own netlists).

![layout](layout.png)

The figure is the drawn layout, build/layout/pepdbl_core.gds from `make layout`, rendered by
`make layout-png` (wells, active, poly, resistor bodies, metals and MIM; no cuts or labels).

## Floorplan

The cell is 117.0 x 102.9 um (12043 um2, the bounding box of build/layout/pepdbl_core.gds),
mirror-symmetric about its vertical centre line, with the P half on the left and the N half
on the right. From the bottom:

- Decoupling caps in a row: CDQ (VGQ to VSS, 12 um) on the row's bottom edge over the
  substrate ties, CB (VBRF) on the centre line, CDR (VREF to VGQ, 30 um). CB's and CDQ's
  bottom plates are VSS, tied on four metals to the substrate ring beneath them; CDR's bottom
  plate is VGQ, reached by a metal5 strap from the VGQ band.
- A metal5 band with VGQ (RBP and RBN to CDQ and CDR) and VREF (the centre line to CDR's top
  plate); VBRF runs on topmetal1 from CB's top plate to RTP and RTN.
- The NMOS block in one substrate ring: the RF gate channel, the gm row, a tie, quad row 2,
  the gate channel (GP, VREF, GN), quad row 1. RBP, RTP and CCP lie to its left, their
  mirror images to its right.
- The PMOS block in one n-well with a 1 um well-tie ring: the bleed row (MBLEEDP and
  MBLEEDN, 8 fingers of 3/0.5 um each, gates on a VBLD channel), a tie, load row 2, the CT channel,
  load row 1, with RP and RN beside it, and the IF caps CIFP and CIFN (24 um, top plate on the
  IF track, bottom plate on the well tie at VDD) beside the load.

Units are the generators' devices with 2 fingers (gm, quad, bleed) or 4 (load), in rows with a
dummy at each end, tied off and shorted. The gm row interdigitates MP and MN as ABBA blocks
whose right half is the left half mirrored with P and N exchanged, so the two devices share a
centroid on the centre line; the bleed row is drawn the same way. Each quad row holds two
units of every switch, and row 2 is row 1 with P and N exchanged; so the three devices of each
branch, and both branches, share the array's centre, and each half of the array is the
other's mirror image. The load rows alternate MLP and MLN, the second row starting with MLN.

Each row's nets run on metal3 tracks across it and drop to their columns through stacked vias;
gates reach their channel's track on a metal2 stub. Metal4 links join the rows in mirrored
pairs (DP and DN from the gm row through the quad rows to the bleed row, IFP and IFN from the
quad to the load, VREF on the centre line). GP and GN, and RFP and RFN, leave their channels
halfway between their two tracks by equal jogs. The coupling caps CCP and CCN have their bottom
plates on LOP and LON and their top plates on GP and GN, reached on topmetal1.

In the gm and quad rows the contacts are staggered: the drains' (and VSS's) on the half of
the finger away from the gates, DP's and DN's on the gates' half. This keeps DP and DN off
their neighbours' metal1, which with full-height contacts gave them 43.6 fF each
(`doc/failures.md`).

Every port (VDD VSS RFP RFN IFP IFN LOP LON VBRF VGQ VREF VBLD) is labelled on metal in the
top cell; the inner nets GP, GN, DP, DN and CT carry labels too, so that the extraction names
them as the schematic does.

## Extraction for the benches

`make extract` runs `layout/extract.tcl` (Magic: flat, capacitance only, parallel fingers
merged into one device with M) and `layout/subckt.py`, which writes
build/extracted/pepdbl_core.merged.spice: the ports in the order of spice/pepdbl_core.spice,
the inner nets under their schematic paths (xquad.gp, xquad.gn, xload.ct), and each resistor
body that only capacitors reach joined to the signal net it couples to most. The signoff
configurations name it as the core's extracted netlist, and `signoff run` checks it in pex
against the schematic. It holds 27 devices and 120 capacitors, and a conv run on it takes
about 18 s on one thread, against about 105 s for signoff's own extraction with one device a
finger (`doc/failures.md`).

## Results

Extracted capacitance of each net, the sum of every capacitor on it in
build/extracted/pepdbl_core.merged.spice from `make extract` (capacitance only). The quad gate
nets include up to 2.7 fF of the bias rppd bodies joined to them; `signoff extract
signoff/core.toml pepdbl_core`, which keeps those bodies apart, gives GP 20.0 and GN 20.1 fF.

| Net | Total | to VSS | Largest others | Wiring estimate before drawing |
|---|---|---|---|---|
| GP | 22.8 fF | 11.5 fF | GN 2.8, LOP 2.5, DP 2.2 fF | 25 fF |
| GN | 22.9 fF | 10.8 fF | GP 2.8, VREF 2.6, LON 2.5 fF | 25 fF |
| DP | 26.4 fF | 6.2 fF | DN 5.7, IFP 4.0, IFN 2.2 fF | 20 fF |
| DN | 26.3 fF | 6.3 fF | DP 5.7, IFN 4.2, IFP 2.1 fF | 20 fF |
| IFP | 45.6 fF | 8.7 fF | VDD 15.5, CT 7.5, IFN 6.1 fF | |
| IFN | 45.6 fF | 7.9 fF | VDD 15.6, CT 7.6, IFP 6.1 fF | |
| LOP | 14.3 fF | 10.9 fF | GP 2.5, VGQ 0.5 fF | |
| LON | 14.2 fF | 10.6 fF | GN 2.5, VGQ 0.7 fF | |

DP and DN exceed the 20 fF estimate by 6.4 fF. Their metal4 links now run on past the load
to the bleed row; against the drawn core before the bleed (20.3 fF, `signoff extract` on that
layout), DP carries 6.1 fF more, 1.6 fF of it to DN and 1.1 fF to VSS. The
extracted conversion gain still holds the margin that the estimate was for (README, results),
so the excess is listed in signoff/pending rather than mended.

`signoff run signoff/core.toml -j 8` (about 30 s on 8 cores, after `make all`):

| Check | Result |
|---|---|
| drc | pass, no violation of the kit's KLayout deck |
| lvs | pass: Magic's extraction and the schematic (build/lvs/pepdbl_core.spice) match in netgen |
| pex | pass: the merged extraction matches the schematic |
| core_cg_3g5, extracted core inside the whole mixer | tt 7.62, ss_hot 5.39, ss_cold 8.86, ff_cold 7.81, ff_hot 5.85 dB (at least 3) |
| faults | layout_steering_drain caught by lvs |

signoff reports the cell's area as 12043 um2 and its wiring as 303.0 fF.
