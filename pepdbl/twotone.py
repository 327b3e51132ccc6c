"""Two-tone linearity: the IM3 products of two IF tones, and the intercept of their lines."""
import argparse
import datetime
import hashlib
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from pepdbl.measure import MeasureError, check_grid, floored_bin, load_wave, report, run_folder, tone_bins
from pepdbl.tables import split_group

# two tones 2 MHz apart at 3.5 GHz come down at 20 and 22 MHz; their im3 products at 18
# and 24 MHz sit on the same 2 MHz grid, so each window is 500 ns
WINDOW = 500e-9
F1 = 20e6
F2 = 22e6


def db20(volts):
    return 20 * np.log10(volts)


# one input power

def im3_frequencies(f1, f2):
    return 2 * f1 - f2, 2 * f2 - f1


def check_tones(window, f1, f2):
    if not f1 < f2:
        raise MeasureError(f"the tones must be in order, f1 < f2: {f1:.9g} and {f2:.9g} Hz")
    low, high = im3_frequencies(f1, f2)
    if not low > 0:
        raise MeasureError(f"the lower IM3 product 2 f1 - f2 = {low:.9g} Hz is not above 0 Hz")
    tones = [f1, f2, low, high]
    for f in tones:
        check_grid(f, window)
    if len({round(f * window) for f in tones}) < len(tones):
        raise MeasureError(f"the tones at {f1:.9g} and {f2:.9g} Hz share a bin with their IM3 products")


def point(x, window, f1, f2):
    """Smaller fundamental and larger IM3 product, volts peak, each floored by its drift."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 2 or x.shape[0] != 2 or x.shape[1] < 2:
        raise MeasureError(f"expected two windows of samples, shape (2, count); got {x.shape}")
    if not np.all(np.isfinite(x)):
        raise MeasureError("the windows hold NaN or infinite values")
    check_tones(window, f1, f2)
    fund = min(floored_bin(x, f, "fundamental", window) for f in (f1, f2))
    im3 = max(floored_bin(x, f, "IM3", window) for f in im3_frequencies(f1, f2))
    return fund, im3


def drift(x, window, frequencies):
    """The largest change between the windows over these bins: the method's floor there."""
    return max(abs(second - first) for first, second in (tone_bins(x, f, window) for f in frequencies))


# the lines through many input powers

def intercept(p_in_dbm, fund_db, im3_db):
    """Slope-1 and slope-3 lines fitted by least squares with their slopes fixed, and where they meet."""
    try:
        p, fund, im3 = (np.asarray(values, dtype=float) for values in (p_in_dbm, fund_db, im3_db))
    except (TypeError, ValueError) as error:
        raise MeasureError(f"the points are not numbers: {error}")
    if p.ndim != 1 or fund.ndim != 1 or im3.ndim != 1:
        raise MeasureError("input power, fundamental and IM3 must each be a sequence of numbers")
    if not len(p) == len(fund) == len(im3):
        raise MeasureError(
            f"{len(p)} input powers, {len(fund)} fundamentals and {len(im3)} IM3 products: lengths differ")
    if len(p) == 0:
        raise MeasureError("no points to fit")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(fund)) and np.all(np.isfinite(im3))):
        raise MeasureError("a point holds NaN or an infinite value")

    # with the slope fixed, the least-squares offset is the mean of the residue
    fund_offset = np.mean(fund - p)
    im3_offset = np.mean(im3 - 3 * p)
    iip3 = (fund_offset - im3_offset) / 2
    fund_slope = im3_slope = math.nan
    if len(np.unique(p)) >= 2:
        fund_slope = np.polyfit(p, fund, 1)[0]
        im3_slope = np.polyfit(p, im3, 1)[0]
    return {"iip3_dbm": float(iip3), "oip3_db": float(iip3 + fund_offset),
            "fund_slope": float(fund_slope), "im3_slope": float(im3_slope)}


# the bench's post script

def bench_point(args):
    wave = load_wave(run_folder(args), ["ifp", "ifn"], window=WINDOW)
    x = wave["ifp"] - wave["ifn"]
    fund, im3 = point(x, WINDOW, F1, F2)
    floor = drift(x, WINDOW, im3_frequencies(F1, F2))
    return [("fund_dbv", db20(fund)), ("im3_dbv", db20(im3)), ("im3_floor_dbv", db20(floor))], []



# the recorded run (make two_tone): the bench over an input sweep at each corner, the
# lines fitted per corner, and the model's iip3 beside them

# a point joins the fit where its im3 stands this far over its floor, and its fundamental
# has compressed no more than this from the gain at the lowest input power of the sweep
FLOOR_MARGIN_DB = 15
COMPRESSION_DB = 0.25
LIMITS = Path("signoff/pepdbl.limits.toml")
EXTRACTED = Path("build/extracted/pepdbl_core.merged.spice")

FIGURE = re.compile(r"^(\w+)=(\S+)$")


def read_run(path):
    """A logged signoff sim run: its command (first line), output, and exit status (last line)."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        return "(no log)", None, [], f"cannot read {path}: {error}"
    if len(lines) < 2 or not re.fullmatch(r"exit \d+", lines[-1]):
        return (lines or ["(empty log)"])[0], None, lines[1:], f"{path} ends without the run's exit status"
    status = int(lines[-1].split()[1])
    output = lines[1:-1]
    problem = None
    if status != 0:
        said = [line for line in output if line.strip()]
        problem = f"exit {status}" + (f": {said[-1]}" if said else ", no output")
    return lines[0].strip(), status, output, problem


def results(output, bench):
    """Each result line of the bench: (corner, settings, figures); figures is the message where it failed."""
    found = []
    for group in filter(None, map(split_group, output)):
        name, corner, settings, mismatch, text = group
        if name != bench or mismatch:
            continue
        items = [FIGURE.match(item) for item in text.split(", ")]
        if all(items):
            try:
                found.append((corner, settings, {item[1]: float(item[2]) for item in items}))
                continue
            except ValueError:
                pass
        found.append((corner, settings, text))
    return found


def run_seconds(folder):
    # from the run folder's files: the deck's command line is written first, the post's log last
    try:
        return (folder / "post.log").stat().st_mtime - (folder / "run.log.cmd").stat().st_mtime
    except OSError:
        return None


def sweep(output, command, corners, powers, failures):
    """The points of each corner: prf, fund_dbv, im3_dbv, im3_floor_dbv, run seconds."""
    found = results(output, "two_tone")
    out = re.search(r"--out (\S+)", command)
    points = {}
    for corner in corners:
        points[corner] = []
        for prf in powers:
            hits = [(settings, figures) for name, settings, figures in found
                    if name == corner and number(settings.get("prf")) == prf]
            if not hits:
                failures.append(f"two_tone {corner} prf={prf:g}: no result in the run's output")
                continue
            settings, figures = hits[-1]
            names = ("fund_dbv", "im3_dbv", "im3_floor_dbv")
            if isinstance(figures, str) or not all(math.isfinite(figures.get(name, math.nan)) for name in names):
                failures.append(f"two_tone {corner} prf={prf:g}: {figures}")
                continue
            folder = Path(out[1]) / "spec" / "two_tone" / f"{corner}_prf_{settings['prf']}" if out else None
            seconds = run_seconds(folder) if folder else None
            if seconds is None:
                failures.append(f"two_tone {corner} prf={prf:g}: no run folder {folder} to time the run")
            points[corner].append((prf, *(figures[name] for name in names), seconds))
    return points


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def fit(points):
    """The points that join the fit, and the fit; a message in place of the fit where it can't be made."""
    if not points:
        return [], "no points"
    reference = points[0][1] - points[0][0]
    chosen = [p for p in points
              if p[2] - p[3] >= FLOOR_MARGIN_DB and reference - (p[1] - p[0]) <= COMPRESSION_DB]
    if len(chosen) < 2:
        return chosen, f"{len(chosen)} point(s) meet the fit's rule; the slopes need two"
    return chosen, intercept(*zip(*[(p[0], p[1], p[2]) for p in chosen]))


def model_iip3(output, status, corner):
    """The model bench's (iip3_dbm, oip3_dbv) at the corner, or the message where it has none."""
    for name, settings, figures in results(output, "model"):
        if name == corner and not settings:
            if isinstance(figures, str):
                return figures
            if all(math.isfinite(figures.get(key, math.nan)) for key in ("iip3_dbm", "oip3_dbv")):
                return figures["iip3_dbm"], figures["oip3_dbv"]
            return f"no finite iip3_dbm and oip3_dbv among {', '.join(figures)}"
    return f"no model result at {corner} (the run exited with {status})"


# the datasheet's two-tone table: one IF tone and one IM3 product as power into 100 ohm
# differential, |V|^2 / 200, in dBm
DBV_TO_DBM = 30 + 10 * math.log10(1 / 200)


def table(path, corners, points, models):
    lines = ["# generated by make two_tone (python3 -m pepdbl.twotone record); do not edit",
             "# transistors: the two_tone bench's points (doc/two-tone.md); model: the lines of the model "
             "bench's own fit at the same corner (iip3_dbm, oip3_dbv), from the lowest input power of the "
             "sweep to 3 dB beyond the intercept",
             "source,corner,pin_dbm,fund_dbm,im3_dbm"]
    for corner in corners:
        for prf, fund, im3, _, _ in points[corner]:
            lines.append(f"transistors,{corner},{prf:g},{fund + DBV_TO_DBM:.3f},{im3 + DBV_TO_DBM:.3f}")
        if corner in models and points[corner]:
            iip3, oip3 = models[corner]
            start = points[corner][0][0]
            for prf in np.arange(start, iip3 + 3, 1.0):
                fund = prf + oip3 - iip3
                lines.append(f"model,{corner},{prf:g},{fund + DBV_TO_DBM:.3f},"
                             f"{3 * prf - 2 * iip3 + oip3 - iip3 + DBV_TO_DBM:.3f}")
    path.write_text("\n".join(lines) + "\n")


def corner_table(corners, failures):
    try:
        limits = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        failures.append(f"cannot read the corners in {LIMITS}: {error}")
        return [], None
    rows = ["| Corner | Process | VDD (V) | Temperature (C) | rppd | cmim | hbt |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        found = [c for c in limits.get("corner", []) if c.get("name") == corner]
        if not found:
            failures.append(f"corner {corner} is not in {LIMITS}")
            continue
        c = found[0]
        rows.append(f"| {corner} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'typical')} "
                    f"| {c.get('cap', 'typical')} | {c.get('hbt', 'typical')} |")
    rows_limit = [s.get("min") for s in limits.get("spec", []) if s.get("name") == "iip3"]
    return rows, (rows_limit or [None])[0]


def source_state():
    def git(*words):
        done = subprocess.run(["git", *words], capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else None
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--untracked-files=no")
    if changed is None:
        return f"commit {commit} (git status could not be read)"
    return f"commit {commit}" + (", with uncommitted changes to tracked files" if changed else "")


def extracted_core(failures):
    try:
        digest = hashlib.sha256(EXTRACTED.read_bytes()).hexdigest()[:16]
    except OSError as error:
        failures.append(f"cannot read the extracted core {EXTRACTED}: {error}")
        return f"`{EXTRACTED}` (missing)"
    return f"`{EXTRACTED}` (sha256 {digest}...)"


def cell(value, digits=2):
    return "" if value is None else f"{value:.{digits}f}"


def record(runs, corners, powers, document, sheet=None):
    failures = []
    sweep_command, sweep_status, sweep_output, problem = read_run(runs / "two_tone.log")
    if problem:
        failures.append(f"two_tone: {problem}")
    model_command, model_status, model_output, problem = read_run(runs / "model.log")
    if problem:
        failures.append(f"model: {problem}")

    points = sweep(sweep_output, sweep_command, corners, powers, failures)
    corner_rows, limit = corner_table(corners, failures)
    core = extracted_core(failures)
    notes = [line for line in sweep_output if line.startswith("Not a sign-off")]

    point_rows = ["| Corner | prf (dBm) | fund_dbv | im3_dbv | im3_floor_dbv | IM3 over floor (dB) "
                  "| Compression (dB) | IIP3 from this point (dBm) | In the fit | Run time (s) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
    fit_rows = ["| Corner | Points fitted, prf (dBm) | IIP3 (dBm) | OIP3 (dBV) | Fundamental slope | IM3 slope "
                f"| Over the row's {limit} dBm (dB) | Model IIP3 (dBm), same corner |",
                "|---|---|---|---|---|---|---|---|"]
    models = {}
    for corner in corners:
        chosen, line = fit(points[corner])
        reference = points[corner][0][1] - points[corner][0][0] if points[corner] else None
        for p in points[corner]:
            prf, fund, im3, floor, seconds = p
            point_rows.append(
                f"| {corner} | {prf:g} | {fund:.2f} | {im3:.2f} | {floor:.2f} | {im3 - floor:.1f} "
                f"| {reference - (fund - prf):.2f} | {prf + (fund - im3) / 2:.2f} | {'yes' if p in chosen else 'no'} "
                f"| {cell(seconds, 0)} |")
        model = model_iip3(model_output, model_status, corner)
        if isinstance(model, str):
            if model_status == 0:
                failures.append(f"model {corner}: {model}")
            model = f"failed: {model}"
        else:
            models[corner] = model
            model = f"{model[0]:.2f}"
        fitted = ", ".join(f"{p[0]:g}" for p in chosen) or "none"
        if isinstance(line, str):
            failures.append(f"fit {corner}: {line}")
            fit_rows.append(f"| {corner} | {fitted} | failed: {line} | | | | | {model} |")
            continue
        margin = cell(line["iip3_dbm"] - limit) if limit is not None else "no limit read"
        fit_rows.append(f"| {corner} | {fitted} | {line['iip3_dbm']:.2f} | {line['oip3_db']:.2f} "
                        f"| {line['fund_slope']:.3f} | {line['im3_slope']:.3f} | {margin} | {model} |")

    # every figure that the model bench printed, one column a corner
    printed = {name: figures for name, settings, figures in results(model_output, "model")
               if not settings and not isinstance(figures, str)}
    model_corners = [corner for corner in printed]
    parameter_rows = []
    if model_corners:
        names = list(dict.fromkeys(name for figures in printed.values() for name in figures))
        parameter_rows = ["| Figure | " + " | ".join(model_corners) + " |", "|---|" + "---|" * len(model_corners)]
        for name in names:
            parameter_rows.append(f"| {name} | " + " | ".join(
                f"{printed[corner][name]:.5g}" if name in printed[corner] else "" for corner in model_corners) + " |")

    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = [
        "# Two-tone runs (generated by `make two_tone`, `python3 -m pepdbl.twotone record`; do not edit)",
        "",
        f"Written on {when} from {source_state()}. IIP3 at 3.5 GHz on transistors: the whole mixer "
        "(`benches/two_tone.sp` in `benches/surroundings.spice`) with the drawn and extracted core "
        f"({core}, `make extract`, capacitance only; each run folder's cells.spice holds it) and "
        "lo_split and bias from their schematics. No row of the specification reads these runs: "
        "the iip3 row reads the model, whose figure stands beside them.",
        "",
        "Two RF tones of prf each (available power, from the bench's antiphase 50 ohm sources) at "
        "3.500 and 3.502 GHz; LO at 1.74 GHz, +4 dBm available from 50 ohm; the next stage on IF. "
        "The IF tones fall at 20 and 22 MHz and the IM3 products at 18 and 24 MHz, all on the 2 MHz "
        "grid of a 500 ns window; each run settles for 100 ns and records two 500 ns windows at a "
        "10 ps step. fund_dbv is the smaller IF fundamental and im3_dbv the larger IM3 product, both "
        "differential in dB of 1 V peak, each the larger of its bin in the second window and the bin's "
        "change between the windows; im3_floor_dbv is the larger change over the two IM3 bins, the "
        "method's floor there.",
        "",
        f"A point joins the fit where its IM3 stands at least {FLOOR_MARGIN_DB} dB over its floor and "
        f"its fundamental has compressed at most {COMPRESSION_DB} dB from the gain at the lowest input "
        "power of the sweep: below that range the IM3 reads its floor, above it both lines bend away "
        "from slopes 1 and 3. The lines are fitted with their slopes fixed at 1 and 3 (least squares); "
        "the free slopes are the plain least-squares slopes over the same points. The run time of each "
        "point is read from its run folder (deck started to post script done).",
        "",
        "## Runs",
        "",
        f"- two_tone: `{sweep_command}`, exit status {sweep_status}",
        f"- model: `{model_command}`, exit status {model_status}",
        *[f"- signoff's note on the two_tone run: {note}" for note in notes],
        "",
        "## Corners",
        "",
        *corner_rows,
        "",
        "## Points (extracted core)",
        "",
        *point_rows,
        "",
        "## Intercept (extracted core) and the model",
        "",
        *fit_rows,
        "",
        "## The model bench at each corner",
        "",
        "Every figure that the model run printed: iip3_dbm and oip3_dbv from the model's two-tone runs at "
        "3.500 and 3.502 GHz, cg_model_db and cg_transistor_db (the whole mixer on the extracted core) "
        "and their difference cg_error_db, the core's IM3 slope between its two parameter runs, and the "
        "parameters that the block runs gave the model (model/pepdbl_mixer.va; units in the names).",
        "",
        *(parameter_rows or ["No corner of the model run printed its figures."]),
        "",
        "## Failed runs",
        "",
        *([f"- {failure}" for failure in failures] or ["None."]),
    ]
    document.write_text("\n".join(text) + "\n")
    if sheet:
        table(sheet, corners, points, models)
    for failure in failures:
        print(f"twotone record: {failure}", file=sys.stderr)
    return 1 if failures else 0


def number_list(text):
    values = [number(word) for word in text.split(",")]
    if not values or any(value is None or not math.isfinite(value) for value in values):
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pepdbl.twotone",
                                     description="Two-tone linearity of pepdbl.")
    commands = parser.add_subparsers(dest="command", required=True)
    post = commands.add_parser("point", help="the two_tone bench's post script: read one run folder")
    post.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    write = commands.add_parser("record", help="fit the logged runs of make two_tone and write the document")
    write.add_argument("--corners", required=True, help="corners, with commas between them")
    write.add_argument("--prf", required=True, type=number_list, help="input powers per tone, dBm, with commas")
    write.add_argument("runs", type=Path, help="folder of two_tone.log and model.log")
    write.add_argument("document", type=Path)
    write.add_argument("--table", type=Path, help="also write the datasheet's two-tone table here")
    args = parser.parse_args(argv)
    if args.command == "record":
        return record(args.runs, args.corners.split(","), sorted(args.prf), args.document, args.table)
    return report("twotone point", lambda: bench_point(args))


if __name__ == "__main__":
    sys.exit(main())
