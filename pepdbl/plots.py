import argparse
import sys
from pathlib import Path

from pepdbl.measure import MeasureError
from pepdbl.sheet import corner_frequency
from pepdbl.tables import condition, read_sheet, worst

CORNER_STYLE = {"tt": ("black", "o"), "ss_hot": ("tab:red", "v"), "ss_cold": ("tab:blue", "^"),
                "ff_cold": ("tab:cyan", "s"), "ff_hot": ("tab:orange", "D")}
TWO_TONE_COLUMNS = ["source", "corner", "pin_dbm", "fund_dbm", "im3_dbm"]
ISOLATION_ROWS = [("iso_2lo_rf", "2xLO to RF"), ("iso_lo_rf", "LO to RF"), ("psrr_if", "supply to IF")]


# what each picture shows, read from the tables

def by_corner(rows, x, y):
    series = {}
    for row in rows:
        series.setdefault(row["corner"], []).append((row[x], row[y]))
    return {corner: sorted(points) for corner, points in series.items()}


def locked_of(sheet, name):
    comments, rows = read_sheet(sheet / "locked_rows.csv")
    mine = [row for row in rows if row["row"] == name]
    if not mine:
        raise MeasureError(f"{sheet / 'locked_rows.csv'} holds no row {name}")
    return mine


def gain_limits(sheet):
    # the locked conversion-gain rows, each at its own rf frequency
    limits = []
    for name in ("cg_2g3", "cg_3g5", "cg_5g8"):
        row = locked_of(sheet, name)[0]
        limits.append((condition(row["where"], "frf"), row["min"]))
    return sorted(limits)


def worst_per_corner(rows, corners):
    found = []
    for corner in corners:
        here = [row for row in rows if row["corner"] == corner]
        if not here:
            raise MeasureError(f"row {rows[0]['row']} has no value at {corner}")
        found.append(worst(here))
    return found


def two_tone(sheet):
    path = sheet / "two_tone.csv"
    if not path.exists():
        raise MeasureError(f"{path} is missing: `make two_tone` writes it, with columns {', '.join(TWO_TONE_COLUMNS)}")
    comments, rows = read_sheet(path)
    if missing := [name for name in TWO_TONE_COLUMNS if name not in rows[0]]:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    series = {}
    for row in rows:
        if row["corner"] == "tt":
            series.setdefault(row["source"], []).append((row["pin_dbm"], row["fund_dbm"], row["im3_dbm"]))
    if set(series) != {"model", "transistors"}:
        raise MeasureError(f"{path} needs tt rows from both the model and the transistors, found {sorted(series)}")
    return {source: sorted(points) for source, points in series.items()}


# pictures

def figure(title, xlabel, ylabel):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    import matplotlib.pyplot as plt
    plt.close(fig)


def plot_corners(axes, series, unit):
    for corner, points in series.items():
        color, marker = CORNER_STYLE.get(corner, ("gray", "."))
        axes.plot([x / unit for x, _ in points], [y for _, y in points], color=color, marker=marker,
                  markersize=4, linewidth=1, label=corner)


def draw_gain_frequency(sheet):
    comments, rows = read_sheet(sheet / "cg_frf.csv")
    fig, axes = figure("Conversion gain, -30 dBm RF, +4 dBm LO (extracted core)", "RF frequency (GHz)",
                       "conversion gain (dB)")
    plot_corners(axes, by_corner(rows, "frf", "cg_db"), 1e9)
    limits = gain_limits(sheet)
    axes.plot([f / 1e9 for f, _ in limits], [g for _, g in limits], linestyle="none", marker="_",
              markersize=22, markeredgewidth=2.5, color="crimson", label="locked limit")
    axes.legend(fontsize=7, ncol=3)
    save(fig, sheet / "cg_frf.png")


def draw_gain_lo_power(sheet):
    comments, rows = read_sheet(sheet / "cg_plo.csv")
    fig, axes = figure("Conversion gain against LO power, 3.5 GHz RF", "LO available power (dBm)",
                       "conversion gain (dB)")
    plot_corners(axes, by_corner(rows, "plo", "cg_db"), 1)
    limit = locked_of(sheet, "cg_3g5")[0]["min"]
    axes.axhline(limit, color="crimson", linestyle="--", linewidth=1, label="cg_3g5 limit (at +4 dBm)")
    axes.legend(fontsize=8)
    save(fig, sheet / "cg_plo.png")


def draw_two_tone(sheet):
    series = two_tone(sheet)
    fig, axes = figure("Two tones at 3.5 GHz, 2 MHz apart, tt", "input power per tone (dBm)",
                       "IF output per tone (dBm, 100 ohm)")
    model = series["model"]
    axes.plot([p for p, _, _ in model], [f for _, f, _ in model], color="black", label="fundamental, model")
    axes.plot([p for p, _, _ in model], [i for _, _, i in model], color="tab:red", label="IM3, model")
    points = series["transistors"]
    axes.plot([p for p, _, _ in points], [f for _, f, _ in points], "o", color="black", markersize=4,
              label="fundamental, transistors")
    axes.plot([p for p, _, _ in points], [i for _, _, i in points], "s", color="tab:red", markersize=4,
              label="IM3, transistors")
    comments, locked = read_sheet(sheet / "locked_rows.csv")
    iip3 = [row for row in locked if row["row"] == "iip3" and row["corner"] == "tt"]
    if iip3:
        axes.axvline(iip3[0]["value"], color="gray", linestyle=":", label="IIP3, model (locked row)")
    axes.legend(fontsize=7)
    save(fig, sheet / "two_tone.png")


def draw_isolation(sheet):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    corners = list(CORNER_STYLE)
    fig, panels = plt.subplots(1, len(ISOLATION_ROWS), figsize=(7.2, 3.2), dpi=100, sharey=True)
    for axes, (name, label) in zip(panels, ISOLATION_ROWS):
        values = worst_per_corner(locked_of(sheet, name), corners)
        bars = axes.bar(range(len(corners)), [row["value"] for row in values],
                        color=[CORNER_STYLE[corner][0] for corner in corners])
        axes.bar_label(bars, fmt="%.1f", fontsize=6)
        limit = values[0]["min"]
        axes.axhline(limit, color="crimson", linestyle="--", linewidth=1.2)
        axes.annotate(f"limit {limit:g} dB", (len(corners) - 0.6, limit), textcoords="offset points",
                      xytext=(0, 3), ha="right", fontsize=7, color="crimson")
        axes.set_xticks(range(len(corners)), corners, rotation=45, fontsize=7)
        axes.set_title(label, fontsize=9)
        axes.set_ylim(0, 100)
        axes.grid(True, axis="y", linewidth=0.4, alpha=0.6)
    panels[0].set_ylabel("worst mismatch sample (dB)")
    fig.suptitle("Worst of the mismatch samples at each corner, extracted core (capacitance only)", fontsize=9)
    save(fig, sheet / "isolation.png")


def draw_match(sheet):
    comments, rows = read_sheet(sheet / "ports.csv")
    comments, corners = read_sheet(sheet / "ports_corners.csv")
    fig, axes = figure("Input match, 100 ohm differential, running mixer", "RF frequency (GHz)", "S11 (dB)")
    plot_corners(axes, by_corner(rows + corners, "frf", "s11_db"), 1e9)
    axes.axhline(-10, color="gray", linestyle=":", linewidth=1, label="-10 dB")
    axes.legend(fontsize=7, ncol=3)
    save(fig, sheet / "s11.png")


def draw_if_bandwidth(sheet):
    comments, rows = read_sheet(sheet / "ifbw.csv")
    points = sorted((row["f_if_mhz"], row["cg_db"]) for row in rows)
    corner = corner_frequency([f * 1e6 for f, _ in points], [g for _, g in points])
    fig, axes = figure("Conversion gain against IF, LO at 1.74 GHz, tt", "IF frequency (MHz)",
                       "conversion gain (dB)")
    axes.semilogx([f for f, _ in points], [g for _, g in points], "o-", color="black", markersize=4)
    ticks = [10, 20, 50, 100, 200]
    axes.set_xticks(ticks, [str(tick) for tick in ticks])
    axes.axhline(points[0][1] - 3, color="gray", linestyle=":", linewidth=1)
    axes.axvline(corner / 1e6, color="gray", linestyle=":", linewidth=1)
    axes.annotate(f"-3 dB at {corner / 1e6:.0f} MHz", (corner / 1e6, points[0][1] - 3),
                  textcoords="offset points", xytext=(6, 6), fontsize=8)
    save(fig, sheet / "ifbw.png")


PICTURES = {"cg_frf": draw_gain_frequency, "cg_plo": draw_gain_lo_power, "two_tone": draw_two_tone,
            "isolation": draw_isolation, "s11": draw_match, "ifbw": draw_if_bandwidth}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pepdbl.plots",
                                     description="Draw the datasheet's pictures from its tables.")
    parser.add_argument("sheet", help="the folder of the tables, doc/datasheet")
    parser.add_argument("--only", choices=PICTURES, action="append", help="draw these pictures alone")
    args = parser.parse_args(argv)
    failed = []
    for name in args.only or PICTURES:
        try:
            PICTURES[name](Path(args.sheet))
        except (MeasureError, OSError, KeyError) as error:
            failed.append(name)
            print(f"plots {name}: {error}", file=sys.stderr)
    if failed:
        print(f"plots: not drawn: {', '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
