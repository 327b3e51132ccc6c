import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pepdbl import twotone
from pepdbl.measure import MeasureError
from pepdbl.twotone import intercept, main, point
from test_measure import Sampling, write_wave

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
WINDOW = 500e-9
F1, F2 = 20e6, 22e6
LOW, HIGH = 18e6, 24e6
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def grid():
    # 50 ps steps: 10000 samples a window, two windows after 4000 samples of lead-in
    return Sampling(step=50e-12, samples=24000, window=WINDOW)


def windows(signal):
    return signal[-20000:].reshape(2, 10000)


def tones(g, fund=(0.1, 0.1), im3=(1e-4, 1e-4)):
    # each amplitude takes one value or three: before the windows, window 1, window 2
    return (g.tone(F1, fund[0], 0.4) + g.tone(F2, fund[1], 1.1)
            + g.tone(LOW, im3[0], 2.0) + g.tone(HIGH, im3[1], -0.6))


def db(volts):
    return 20 * math.log10(volts)


# one input power

def test_point_reads_a_cubic_nonlinearity():
    # y = a1 x + a3 x^3 of two tones of amplitude a: each fundamental a1 a + 9/4 a3 a^3,
    # each im3 product 3/4 a3 a^3
    g = grid()
    a1, a3, a = 2.0, -0.5, 0.1
    x = g.tone(F1, a, 0.3) + g.tone(F2, a, -1.2)
    fund, im3 = point(windows(0.6 + a1 * x + a3 * x ** 3), WINDOW, F1, F2)
    assert fund == pytest.approx(a1 * a + 9 / 4 * a3 * a ** 3, rel=1e-9)
    assert im3 == pytest.approx(3 / 4 * abs(a3) * a ** 3, rel=1e-9)


def test_intercept_of_a_cubic_nonlinearity():
    # small tones, where compression is under 1e-4 dB: the lines meet where the input
    # amplitude is sqrt(4/3 a1/|a3|)
    g = grid()
    a1, a3 = 2.0, -0.5
    levels = []
    for a in (1e-3, 2e-3, 4e-3):
        x = g.tone(F1, a) + g.tone(F2, a, 0.5)
        fund, im3 = point(windows(a1 * x + a3 * x ** 3), WINDOW, F1, F2)
        levels.append((db(a), db(fund), db(im3)))
    line = intercept(*zip(*levels))
    assert line["iip3_dbm"] == pytest.approx(db(math.sqrt(4 / 3 * a1 / abs(a3))), abs=1e-3)
    assert line["oip3_db"] == pytest.approx(line["iip3_dbm"] + db(a1), abs=1e-3)
    assert line["fund_slope"] == pytest.approx(1, abs=1e-4)
    assert line["im3_slope"] == pytest.approx(3, abs=1e-4)


@pytest.mark.parametrize("im3, worse", [((3e-4, 1e-4), 3e-4), ((1e-4, 3e-4), 3e-4)], ids=["low", "high"])
def test_point_takes_the_larger_im3_product(im3, worse):
    fund, found = point(windows(tones(grid(), im3=im3)), WINDOW, F1, F2)
    assert found == pytest.approx(worse, rel=1e-9)
    assert fund == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("fund, smaller", [((0.1, 0.05), 0.05), ((0.05, 0.1), 0.05)], ids=["f2", "f1"])
def test_point_takes_the_smaller_fundamental(fund, smaller):
    found, im3 = point(windows(tones(grid(), fund=fund)), WINDOW, F1, F2)
    assert found == pytest.approx(smaller, rel=1e-9)
    assert im3 == pytest.approx(1e-4, rel=1e-9)


@pytest.mark.parametrize(
    "im3, floor",
    [(((0, 3e-6, 1e-6), 0.0), 2e-6), ((0.0, (0, 1e-6, 0.0)), 1e-6), (((0, 1e-6, 3e-6), 0.0), 3e-6)],
    ids=["drift-larger", "gone-in-window-2", "bin-larger"])
def test_point_floors_the_im3_by_its_change_between_windows(im3, floor):
    fund, found = point(windows(tones(grid(), im3=im3)), WINDOW, F1, F2)
    assert found == pytest.approx(floor, rel=1e-6)


@pytest.mark.parametrize(
    "window, f1, f2, message",
    [(WINDOW, 21e6, 23e6, "grid"), (WINDOW, 20e6, 23e6, "grid"), (100e-9, F1, F2, "grid"),
     (WINDOW, F2, F1, "f1 < f2"), (WINDOW, 2e6, 4e6, "above 0 Hz"), (WINDOW, 8e9, 9.5e9, "Nyquist"),
     (WINDOW, 20e6, 20e6 + 1e-3, "share a bin")],
    ids=["both-off-grid", "f2-off-grid", "window-of-100-ns", "swapped", "im3-at-0-hz", "im3-over-nyquist",
         "same-bin"])
def test_point_refuses_tones_it_cannot_read(window, f1, f2, message):
    with pytest.raises(MeasureError, match=message):
        point(windows(tones(grid())), window, f1, f2)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_point_refuses_non_finite_samples(bad):
    x = windows(tones(grid()))
    x[1, 77] = bad
    with pytest.raises(MeasureError, match="NaN or infinite"):
        point(x, WINDOW, F1, F2)


def test_point_refuses_other_shapes():
    x = tones(grid())
    with pytest.raises(MeasureError, match="shape"):
        point(x, WINDOW, F1, F2)
    with pytest.raises(MeasureError, match="shape"):
        point(x.reshape(3, 8000), WINDOW, F1, F2)


# the lines

def test_intercept_of_known_lines():
    # fundamental 7 dB over the input, im3 at 3 p + 25: the lines meet at (7 - 25) / 2 = -9
    p = [-40, -35, -30]
    line = intercept(p, [x + 7 for x in p], [3 * x + 25 for x in p])
    assert line == pytest.approx({"iip3_dbm": -9.0, "oip3_db": -2.0, "fund_slope": 1.0, "im3_slope": 3.0})


def test_intercept_fixes_the_slopes_and_reports_the_free_ones():
    # fundamentals at slope 1.1: the slope-1 line goes through their mean offset, 10 dB
    line = intercept([-30, -20], [-20.5, -9.5], [-84, -54])
    assert line["iip3_dbm"] == pytest.approx((10 - 6) / 2)
    assert line["oip3_db"] == pytest.approx(2 + 10)
    assert line["fund_slope"] == pytest.approx(1.1)
    assert line["im3_slope"] == pytest.approx(3.0)


def test_intercept_of_one_point_has_no_slopes():
    line = intercept([-30], [-22], [-80])
    assert line["iip3_dbm"] == pytest.approx(-30 + 58 / 2)
    assert math.isnan(line["fund_slope"]) and math.isnan(line["im3_slope"])
    line = intercept([-30, -30], [-22, -22], [-80, -80])
    assert math.isnan(line["fund_slope"])


@pytest.mark.parametrize(
    "points, message",
    [(([-30, -25], [-22, -17], [-80]), "lengths differ"),
     (([-30], [-22, -17], [-80, -65]), "lengths differ"),
     (([], [], []), "no points"),
     (([-30, math.nan], [-22, -17], [-80, -65]), "NaN"),
     (([-30, -25], [-22, math.inf], [-80, -65]), "NaN"),
     (([-30, -25], [-22, -17], [-80, -math.inf]), "NaN"),
     (([-30, "x"], [-22, -17], [-80, -65]), "not numbers")],
    ids=["short-im3", "short-power", "empty", "nan-power", "inf-fundamental", "inf-im3", "text"])
def test_intercept_refuses_bad_points(points, message):
    with pytest.raises(MeasureError, match=message):
        intercept(*points)


# the bench's post script

def bench_folder(folder, fund=0.1, im3=1e-4, drop=None):
    g = grid()
    signal = tones(g, fund=(fund, fund), im3=(im3, im3))
    columns = {"rfp": g.constant(0.5), "rfn": g.constant(0.5), "ifp": 0.7 + signal / 2, "ifn": 0.7 - signal / 2}
    columns.pop(drop, None)
    return write_wave(folder, columns, g.time)


def post(capsys, folder):
    code = main(["point", "--dir", str(folder)])
    out, err = capsys.readouterr()
    return code, {m[1]: float(m[2]) for m in map(FIGURE.match, out.splitlines()) if m}, out, err


def test_post_prints_the_levels_in_dbv(tmp_path, capsys):
    bench_folder(tmp_path, fund=0.2, im3=3e-4)
    code, figures, out, err = post(capsys, tmp_path)
    assert code == 0, err
    assert set(figures) == {"fund_dbv", "im3_dbv", "im3_floor_dbv"}
    assert figures["fund_dbv"] == pytest.approx(db(0.2), abs=1e-4)
    assert figures["im3_dbv"] == pytest.approx(db(3e-4), abs=1e-4)
    assert figures["im3_floor_dbv"] < db(3e-4) - 100


def test_post_levels_give_a_known_intercept(tmp_path, capsys):
    # fundamental 3 a and im3 50 a^3 for an input a: the lines meet at 20 log10(3 / 50) / 2
    levels = []
    for p in (-40, -35, -30, -25):
        a = 10 ** (p / 20)
        bench_folder(tmp_path, fund=3 * a, im3=50 * a ** 3)
        code, figures, out, err = post(capsys, tmp_path)
        assert code == 0, err
        levels.append((p, figures["fund_dbv"], figures["im3_dbv"]))
    line = intercept(*zip(*levels))
    assert line["iip3_dbm"] == pytest.approx(db(3 / 50) / 2, abs=1e-3)
    assert line["oip3_db"] == pytest.approx(db(3 / 50) / 2 + db(3), abs=1e-3)


def spoil(path, fault):
    lines = path.read_text().splitlines()
    if fault == "garbled row":
        lines[9000] = " ".join(lines[9000].split()[:-1])
    if fault == "non-numeric field":
        lines[15000] = lines[15000].replace("e-", "x-", 1)
    if fault == "nan in the data":
        fields = lines[16000].split()
        fields[3] = "nan"
        lines[16000] = "  ".join(fields)
    if fault == "empty file":
        lines = []
    if fault == "missing file":
        path.unlink()
        return
    path.write_text("\n".join(lines))


@pytest.mark.parametrize(
    "fault, drop, message",
    [("missing column", "ifn", "no column 'ifn'"), ("garbled row", None, "line 9001: 4 fields"),
     ("non-numeric field", None, "could not convert"), ("nan in the data", None, "NaN"),
     ("empty file", None, "empty"), ("missing file", None, "missing")])
def test_post_fails_on_a_bad_wave(tmp_path, capsys, fault, drop, message):
    spoil(bench_folder(tmp_path, drop=drop), fault)
    code, figures, out, err = post(capsys, tmp_path)
    assert code != 0
    assert out == ""
    assert message in err


def test_module_runs_as_post_script(tmp_path):
    bench_folder(tmp_path, fund=0.1, im3=1e-5)
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "pepdbl.twotone", "point"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[:2] == ["fund_dbv = -20.0000", "im3_dbv = -100.0000"]


# the recorded run

MODEL_OK = ("signoff sim signoff/pepdbl.toml model --corner tt,ss_cold --out build/two-tone/model\n"
            "model tt: iip3_dbm=-7.25, oip3_dbv=0.75, cg_error_db=0.3\n"
            "model ss_cold: iip3_dbm=-9.5, oip3_dbv=-1.5, cg_error_db=0.4\nexit 0\n")
MODEL_MISSING = ("signoff sim signoff/pepdbl.toml model --corner tt,ss_cold --out build/two-tone/model\n"
                 "SIGNOFF ERROR: there is no bench model; there are: conv, two_tone\nexit 2\n")


def recorded(tmp_path, monkeypatch, model, sweep=None):
    # the logs of a run, with a run folder for each point of the sweep, 80 s apart
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(twotone, "LIMITS", ROOT / "signoff" / "pepdbl.limits.toml")
    monkeypatch.setattr(twotone, "EXTRACTED", CASES / "two_tone.log")
    runs = tmp_path / "build" / "two-tone"
    runs.mkdir(parents=True)
    (runs / "two_tone.log").write_text(sweep or (CASES / "two_tone.log").read_text())
    (runs / "model.log").write_text(model)
    for corner in ("tt", "ss_cold"):
        for prf in ("-40.0", "-30.0", "-25.0", "-20.0"):
            folder = runs / "two_tone" / "spec" / "two_tone" / f"{corner}_prf_{prf}"
            folder.mkdir(parents=True)
            (folder / "run.log.cmd").write_text("")
            (folder / "post.log").write_text("")
            os.utime(folder / "run.log.cmd", (1e9, 1e9))
            os.utime(folder / "post.log", (1e9 + 80, 1e9 + 80))
    code = main(["record", "--corners", "tt,ss_cold", "--prf=-40,-30,-25,-20", str(runs), "doc.md",
                 "--table", "two_tone.csv"])
    return code, (tmp_path / "doc.md").read_text()


def fit_row(document, corner):
    return next(line for line in document.splitlines() if line.startswith(f"| {corner} | -30, -25 |"))


def test_record_fits_each_corner_and_sets_the_model_beside_it(tmp_path, monkeypatch):
    # tests/cases/two_tone.log: fundamentals at p + 0.2 (tt) and p + 1.5 (ss_cold), im3 at
    # 3 p + 6.6 and 3 p + 11.5; -40 dBm reads the floor, -20 dBm compresses 0.5 dB
    code, document = recorded(tmp_path, monkeypatch, MODEL_OK)
    assert code == 0
    assert document.splitlines()[0].startswith("# Two-tone runs (generated by `make two_tone`")
    assert fit_row(document, "tt") == "| tt | -30, -25 | -3.20 | -3.00 | 1.000 | 3.000 | 8.80 | -7.25 |"
    assert fit_row(document, "ss_cold") == "| ss_cold | -30, -25 | -5.00 | -3.50 | 1.000 | 3.000 | 7.00 | -9.50 |"
    assert "| tt | -40 | -39.80 | -109.80 | -109.80 | 0.0 | 0.00 | -5.00 | no | 80 |" in document
    assert "| tt | -20 | -20.30 | -53.40 | -90.30 | 36.9 | 0.50 | -3.45 | no | 80 |" in document
    assert document.endswith("## Failed runs\n\nNone.\n")


def test_record_fails_without_the_model(tmp_path, monkeypatch, capsys):
    code, document = recorded(tmp_path, monkeypatch, MODEL_MISSING)
    assert code != 0
    assert fit_row(document, "tt").endswith("| 8.80 | failed: no model result at tt (the run exited with 2) |")
    assert "- model: exit 2: SIGNOFF ERROR: there is no bench model" in document
    assert "no bench model" in capsys.readouterr().err


def test_record_lists_a_failed_point(tmp_path, monkeypatch):
    sweep = (CASES / "two_tone.log").read_text().replace(
        "two_tone ss_cold prf=-25.0: fund_dbv=-23.5, im3_dbv=-63.5, im3_floor_dbv=-93.5",
        "two_tone ss_cold prf=-25.0: the post of bench two_tone exited with 1: no column 'ifn'")
    code, document = recorded(tmp_path, monkeypatch, MODEL_OK, sweep)
    assert code != 0
    assert "- two_tone ss_cold prf=-25: the post of bench two_tone exited with 1: no column 'ifn'" in document
    assert "| ss_cold | -30 | failed: 1 point(s) meet the fit's rule; the slopes need two |" in document


def test_record_fails_on_a_log_without_its_exit_status(tmp_path, monkeypatch):
    sweep = (CASES / "two_tone.log").read_text().replace("exit 0\n", "")
    code, document = recorded(tmp_path, monkeypatch, MODEL_OK, sweep)
    assert code != 0
    assert "ends without the run's exit status" in document


def test_record_writes_the_datasheet_table(tmp_path, monkeypatch):
    code, _ = recorded(tmp_path, monkeypatch, MODEL_OK)
    lines = (tmp_path / "two_tone.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by make two_tone")
    rows = [line.split(",") for line in lines if not line.startswith("#")]
    assert rows[0] == ["source", "corner", "pin_dbm", "fund_dbm", "im3_dbm"]
    # a transistor point: dBV of a peak voltage as power into 100 ohm, V^2 / 200 (+6.99 dB)
    assert ["transistors", "tt", "-30", "-22.810", "-76.410"] in rows[1:]
    # the model's lines: 8 dB of gain at tt, and they meet at its iip3 of -7.25 dBm
    model = {float(row[2]): (float(row[3]), float(row[4])) for row in rows[1:] if row[:2] == ["model", "tt"]}
    assert model[-40.0][0] == pytest.approx(-40 + 8 + 6.9897, abs=1e-3)
    assert model[-40.0][1] - model[-30.0][1] == pytest.approx(-30, abs=1e-6)
    fund_line = model[-8.0][0] + 0.75
    im3_line = model[-8.0][1] + 3 * 0.75
    assert fund_line == pytest.approx(im3_line, abs=1e-6)


def test_record_refuses_a_model_without_its_oip3(tmp_path, monkeypatch):
    code, document = recorded(tmp_path, monkeypatch, MODEL_OK.replace("oip3_dbv=0.75, ", ""))
    assert code != 0
    assert "no finite iip3_dbm and oip3_dbv" in document
