import argparse
import re
import sys
from pathlib import Path

import numpy as np

from pepdbl.measure import MeasureError
from pepdbl.tables import CONFIG, LOCKED, SHEET, margin, read_sheet, specification, worst

BEGIN = "<!-- begin generated {name}: make datasheet (python3 -m pepdbl.sheet) writes this table; do not edit -->"
END = "<!-- end generated {name} -->"


def number(value, unit=""):
    text = f"{value:.2f}" if abs(value) < 100 else f"{value:.1f}"
    return f"{text} {unit}".strip()


def limit_text(row):
    if "min" in row:
        return f">= {row['min']:g} {row['unit']}"
    return f"<= {row['max']:g} {row['unit']}"


def place(value):
    where = value["corner"]
    return where + (f", sample {value['sample']:g}" if value["sample"] != "" else "")


def netlist(row, values):
    if row["bench"] == "model":
        return "model, parameters from the extracted core"
    if values and all(re.search(r"(^| )sym=1\b", value["where"]) for value in values):
        return "schematic, symmetric copy"
    if row.get("cell"):
        return f"{row['cell']} schematic, extracted core as its load"
    words = "extracted core"
    if row["bench"] == "leak":
        words += ", C only: upper bound"
    if row["bench"] == "noise":
        words += ", estimate from .noise"
    return words


# the locked rows

def results_table(locked_path=LOCKED, config=CONFIG):
    comments, values = read_sheet(locked_path)
    corners, rows, benches = specification(config)
    lines = [
        f"Run: {comments['run']}, copied by `make datasheet-values` into `{locked_path}`. "
        "Each corner's column holds its worst value (its worst mismatch sample where the row draws samples).",
        "",
        "| Row | Figure | Limit | " + " | ".join(corners) + " | Worst | Margin | Netlist |",
        "|---" * (len(corners) + 6) + "|",
    ]
    for row in rows:
        mine = [value for value in values if value["row"] == row["name"]]
        name = f"`{row['name']}`" + " (stretch)" * bool(row.get("stretch"))
        if not mine:
            reason = (f"no value: bench `{row['bench']}` is not built yet" if row["bench"] not in benches
                      else "no value in this run")
            cells = [""] * len(corners) + [reason, "", netlist(row, mine)]
        else:
            per_corner = []
            for corner in corners:
                here = [value for value in mine if value["corner"] == corner]
                per_corner.append(number(worst(here)["value"]) if here else "")
            least = worst(mine)
            room = margin(least)
            # a margin in dBm is a difference of levels, so dB
            unit = "dB" if row["unit"] == "dBm" else row["unit"]
            cells = per_corner + [f"{number(least['value'], row['unit'])} at {place(least)}",
                                  number(room, unit) if room >= 0 else f"missed by {number(-room, unit)}",
                                  netlist(row, mine)]
        lines.append("| " + " | ".join([name, row.get("about", row["name"]), limit_text(row), *cells]) + " |")
    return lines


# the sweeps

def corner_frequency(frequency, gain_db):
    # where the gain first falls 3 dB below its value at the lowest frequency,
    # interpolated in dB against log frequency
    order = np.argsort(frequency)
    frequency, gain_db = np.asarray(frequency, float)[order], np.asarray(gain_db, float)[order]
    level = gain_db[0] - 3
    below = np.nonzero(gain_db < level)[0]
    if len(frequency) < 2 or not len(below):
        raise MeasureError(f"the gain stays within 3 dB of its {frequency[0] / 1e6:g} MHz value "
                           f"up to {frequency[-1] / 1e6:g} MHz")
    k = below[0]
    fraction = (gain_db[k - 1] - level) / (gain_db[k - 1] - gain_db[k])
    return 10 ** (np.log10(frequency[k - 1]) + fraction * np.log10(frequency[k] / frequency[k - 1]))


def at_worst(rows, figure, pick):
    chosen = pick(rows, key=lambda row: row[figure])
    return chosen[figure], chosen


def ghz(row):
    return f"{row['frf'] / 1e9:g} GHz"


def characterisation_table(sheet=SHEET):
    def table(name):
        comments, rows = read_sheet(sheet / f"{name}.csv")
        return rows, f"`{comments['command'].replace('signoff sim signoff/pepdbl.toml ', '')}`"

    lines = [
        f"Each row's run is a `signoff sim signoff/pepdbl.toml` command, given here without its "
        f"first three words and in full in the first lines of its table in `{sheet}/`; the "
        "extracted core with lo_split and bias from their schematics, nominal devices unless "
        "the row says mismatch.",
        "",
        "| Figure | Conditions | Typical (tt) | Worst | Run |",
        "|---|---|---|---|---|",
    ]

    def add(figure, conditions, typical, worst_text, run):
        lines.append(f"| {figure} | {conditions} | {typical} | {worst_text} | {run} |")

    rows, run = table("cg_frf")
    typical = [row for row in rows if row["corner"] == "tt"]
    low, row = at_worst(rows, "cg_db", min)
    add("Conversion gain", "2.3 to 5.8 GHz RF, -30 dBm, +4 dBm LO",
        f"{number(min(r['cg_db'] for r in typical))} to {number(max(r['cg_db'] for r in typical))} dB",
        f"{number(low, 'dB')} at {row['corner']}, {ghz(row)}", run)

    rows, run = table("cg_plo")
    for power in (0, 2, 6, 8):
        drops = []
        for corner in dict.fromkeys(row["corner"] for row in rows):
            here = {row["plo"]: row["cg_db"] for row in rows if row["corner"] == corner}
            drops.append((here[4] - here[power], corner))
        tt = dict((corner, drop) for drop, corner in drops)["tt"]
        drop, corner = max(drops)
        add(f"Gain lost at {power:+d} dBm LO".replace("+0", "0"), "against +4 dBm, 3.5 GHz RF", number(tt, "dB"),
            f"{number(drop, 'dB')} at {corner}", run)

    rows, run = table("ports")
    corners, corners_run = table("ports_corners")
    every = rows + corners
    high, row = at_worst(every, "s11_db", max)
    add("Input match S11", "100 ohm differential, 2.3 to 5.8 GHz",
        f"{number(max(r['s11_db'] for r in rows), 'dB')} or less",
        f"{number(high, 'dB')} at {row['corner']}, {ghz(row)}", f"{run}, {corners_run}")
    middle = next(row for row in rows if row["frf"] == 3.5e9)
    add("Input impedance", "differential, 3.5 GHz",
        f"{number(middle['zin_re_ohm'])} {'+' if middle['zin_im_ohm'] >= 0 else '-'} "
        f"j{number(abs(middle['zin_im_ohm']))} ohm", "", run)

    samples, samples_run = table("ports_mismatch")
    for figure, name in (("iso_rf_if_db", "RF-to-IF isolation"), ("iso_lo_if_db", "LO-to-IF isolation"),
                         ("iso_2lo_if_db", "2xLO-to-IF isolation")):
        low, row = at_worst(every, figure, min)
        add(name, "IF power into 100 ohm, 2.3 to 5.8 GHz, nominal (upper bound)",
            f"{number(min(r[figure] for r in rows), 'dB')} or more",
            f"{number(low, 'dB')} at {row['corner']}, {ghz(row)}", f"{run}, {corners_run}")
        low, row = at_worst(samples, f"{figure}_min", min)
        add(name, "worst of 8 mismatch samples, tt, at 2.3, 3.5 and 5.8 GHz (upper bound)", "",
            f"{number(low, 'dB')} at {ghz(row)}", samples_run)

    rows, run = table("ifbw")
    corner = corner_frequency([row["f_if_mhz"] * 1e6 for row in rows], [row["cg_db"] for row in rows])
    add("IF bandwidth, -3 dB", "LO 1.74 GHz, IF 10 to 200 MHz into 20 kOhm // 2 pF, gain against its 10 MHz value",
        f"{corner / 1e6:.0f} MHz", "", run)

    rows, run = table("current")
    high, row = at_worst(rows, "idd_ma", max)
    add("Supply current", "VDD pin and IREF, LO running",
        number(next(r["idd_ma"] for r in rows if r["corner"] == "tt"), "mA"),
        f"{number(high, 'mA')} at {row['corner']}", run)
    return lines


# against the reference mixer: Table 1, column "This work", of "A Broadband Low Power High
# Isolation Double-Balanced Subharmonic Mixer for 4G Applications", typed in

REFERENCE = [
    ("Process", "a 0.18 um CMOS process"),
    ("Supply", "1.8 V"),
    ("RF band", "2.3 to 5.8 GHz"),
    ("Conversion gain", "4.3 to 7.1 dB (power gain, through source followers into 50 ohm)"),
    ("IIP2", "19.6 to 33.5 dBm"),
    ("IIP3", "-6.9 to -10.5 dBm"),
    ("RF-to-IF isolation", "47.2 to 62.3 dB"),
    ("LO-to-IF isolation", "58.7 to 66.5 dB"),
    ("LO-to-RF isolation", "66.4 to 82.8 dB"),
    ("2xLO-to-IF isolation", "56.9 to 81.7 dB"),
    ("2xLO-to-RF isolation", "60.5 to 73.2 dB"),
    ("SSB noise figure", "19.6 to 22.9 dB"),
    ("Power", "2.95 mW, with the IF buffers"),
    ("Area", "1.33 x 1.24 mm2, with pads"),
]


def comparison_table(sheet=SHEET, locked_path=LOCKED):
    comments, values = read_sheet(locked_path)

    def row_worst(name):
        mine = [value for value in values if value["row"] == name]
        return worst(mine) if mine else None

    def sweep(name):
        return read_sheet(sheet / f"{name}.csv")[1]

    def locked_text(name, unit, words):
        found = row_worst(name)
        if found is None:
            return f"no value yet: row `{name}` is not in the run", f"row `{name}`"
        return f"{number(found['value'], unit)} at {place(found)} ({words})", f"row `{name}`"

    gain = sweep("cg_frf")
    typical = [row["cg_db"] for row in gain if row["corner"] == "tt"]
    low, low_row = at_worst(gain, "cg_db", min)
    ports = sweep("ports") + sweep("ports_corners")
    samples = sweep("ports_mismatch")

    def isolation_to_if(figure):
        nominal = min(row[figure] for row in ports)
        sampled = min(row[f"{figure}_min"] for row in samples)
        return (f"{number(min(nominal, sampled), 'dB')} or more (upper bound)",
                "`make datasheet-runs` (ports, nominal at every corner and 8 mismatch samples at tt)")

    current = next(row["idd_ma"] for row in sweep("current") if row["corner"] == "tt")
    ours = {
        "Process": ("IHP SG13G2, sg13_lv MOS only", ""),
        "Supply": ("1.2 V (1.14 to 1.26 V)", ""),
        "RF band": ("2.3 to 5.8 GHz", ""),
        "Conversion gain": (f"{number(min(typical))} to {number(max(typical))} dB at tt, {number(low, 'dB')} at "
                            f"{low_row['corner']}, {ghz(low_row)} (voltage gain into 20 kOhm // 2 pF)",
                            "`make datasheet-runs` (conv)"),
        "IIP2": ("not characterised", ""),
        "IIP3": locked_text("iip3", "dBm", "model"),
        "RF-to-IF isolation": isolation_to_if("iso_rf_if_db"),
        "LO-to-IF isolation": isolation_to_if("iso_lo_if_db"),
        "LO-to-RF isolation": locked_text("iso_lo_rf", "dB", "5.8 GHz, upper bound"),
        "2xLO-to-IF isolation": isolation_to_if("iso_2lo_if_db"),
        "2xLO-to-RF isolation": locked_text("iso_2lo_rf", "dB", "5.8 GHz, upper bound"),
        "SSB noise figure": locked_text("nf_ssb", "dB", "3.5 GHz, estimate from .noise"),
        "Power": (f"{number(current * 1.2, 'mW')} at tt, no IF buffer", "`make datasheet-runs` (current)"),
        "Area": ("117.0 x 102.9 um, the drawn core alone (no splitter, bias or pads)", "doc/layout.md"),
    }
    lines = ["| Figure | Reference, measured | pepdbl, simulated | Source |", "|---|---|---|---|"]
    for name, theirs in REFERENCE:
        text, source = ours[name]
        lines.append(f"| {name} | {theirs} | {text} | {source} |")
    return lines


# the document

def fill(text, name, lines):
    begin, end = BEGIN.format(name=name), END.format(name=name)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise MeasureError(f"the document needs one '{begin}' and, after it, one '{end}'")
    head, rest = text.split(begin)
    tail = rest.split(end)[1]
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pepdbl.sheet",
                                     description="Write the datasheet's generated tables from doc/datasheet/.")
    parser.add_argument("document")
    args = parser.parse_args(argv)
    path = Path(args.document)
    try:
        text = path.read_text()
        text = fill(text, "results", results_table())
        text = fill(text, "characterisation", characterisation_table())
        text = fill(text, "comparison", comparison_table())
    except (MeasureError, OSError, KeyError, StopIteration) as error:
        print(f"sheet: {error!r}" if not isinstance(error, MeasureError) else f"sheet: {error}", file=sys.stderr)
        return 1
    path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
