import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pepdbl.measure import floored, main

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

FRF = 5.02e9
F_LO = 2.5e9
F_IF = 20e6
F_SUPPLY = 30e6
STEP = 10e-12
SAMPLES = 30000
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# synthetic waveforms

class Sampling:
    def __init__(self, step=STEP, samples=SAMPLES, window=100e-9):
        self.step = step
        self.time = np.arange(samples) * step
        count = round(window / step)
        index = np.arange(samples)
        self.window = np.where(index >= samples - count, 2, np.where(index >= samples - 2 * count, 1, 0))

    def tone(self, f, amplitude, phase=0.0):
        # amplitude and phase take one value or three: before the windows, window 1, window 2
        amplitude = np.broadcast_to(amplitude, 3)[self.window]
        phase = np.broadcast_to(phase, 3)[self.window]
        return amplitude * np.cos(2 * np.pi * f * self.time + phase)

    def constant(self, value):
        return np.broadcast_to(value, 3)[self.window].astype(float)


def write_wave(folder, columns, time):
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    header = " " + "  ".join(f"{name:<22}" for name in names)
    row = "  ".join(["% .15e"] * len(names))
    rows = "\n".join(row % tuple(values) for values in data.tolist())
    path = folder / "wave.txt"
    path.write_text(f"{header}\n{rows}\n\n")
    return path


def mixer_columns(grid, rf=14e-3, if_amplitude=30e-3):
    return {
        "rfp": 0.8 + grid.tone(FRF, rf / 2) + grid.tone(F_LO, 40e-3) + grid.tone(2 * F_LO, 5e-3),
        "rfn": 0.8 - grid.tone(FRF, rf / 2) + grid.tone(F_LO, 40e-3) + grid.tone(2 * F_LO, 5e-3),
        "ifp": 0.6 + grid.tone(F_IF, if_amplitude / 2, 0.7) + grid.tone(2 * F_LO, 2e-3),
        "ifn": 0.6 - grid.tone(F_IF, if_amplitude / 2, 0.7) + grid.tone(2 * F_LO, 2e-3),
        "other": grid.tone(F_IF, 1.0),
    }


def measure(capsys, bench, folder, *options):
    code = main([bench, "--dir", str(folder), *options])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return code, figures, out, err


def db20(ratio):
    return 20 * math.log10(ratio)


def db10(ratio):
    return 10 * math.log10(ratio)


# conversion gain

def test_conv_reads_gain_and_settling(tmp_path, capsys):
    grid = Sampling()
    columns = mixer_columns(grid)
    if_tone = grid.tone(F_IF, (10e-3, 29e-3, 30e-3), 0.7)
    columns["ifp"] = 0.6 + if_tone / 2 + grid.tone(F_SUPPLY, 4e-3)
    columns["ifn"] = 0.6 - if_tone / 2
    write_wave(tmp_path, columns, grid.time)

    code, figures, out, err = measure(capsys, "conv", tmp_path, "--frf", str(FRF))

    assert code == 0, err
    assert set(figures) == {"cg_db", "cg_settle_db", "if_cm_2lo_mv"}
    assert all(FIGURE.match(line) for line in out.splitlines())
    assert figures["cg_db"] == pytest.approx(db20(30e-3 / 14e-3), abs=1e-3)
    assert figures["cg_settle_db"] == pytest.approx(db20(30 / 29), abs=1e-3)
    assert figures["if_cm_2lo_mv"] == pytest.approx(0, abs=1e-3)


def test_conv_reads_the_2lo_common_mode_at_the_if_pins(tmp_path, capsys):
    grid = Sampling()
    columns = mixer_columns(grid)
    # 3 mV and 1 mV of 2xlo on the two pins: 2 mV of common mode, 1 mV differential
    columns["ifp"] = columns["ifp"] + grid.tone(2 * F_LO, 1e-3)
    columns["ifn"] = columns["ifn"] - grid.tone(2 * F_LO, 1e-3)
    write_wave(tmp_path, columns, grid.time)

    code, figures, out, err = measure(capsys, "conv", tmp_path, "--frf", str(FRF))

    assert code == 0, err
    assert figures["if_cm_2lo_mv"] == pytest.approx(2.0, abs=1e-3)


def test_conv_takes_frf_from_the_environment(tmp_path, capsys, monkeypatch):
    grid = Sampling()
    write_wave(tmp_path, mixer_columns(grid, rf=7e-3), grid.time)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FRF", str(FRF))

    assert main(["conv"]) == 0
    out = capsys.readouterr().out
    assert f"cg_db = {db20(30 / 7):.4f}" in out.splitlines()


# leak

def leak_columns(grid, lo_current=3e-3):
    columns = mixer_columns(grid)
    columns["lo"] = 0.5 + grid.tone(F_LO, 0.3, 1.0) + grid.tone(2 * F_LO, 0.05)
    columns["lo_i"] = grid.tone(F_LO, lo_current, 1.0 - math.pi / 6) + grid.tone(3 * F_LO, 1e-4)
    return columns


P_LO = 0.5 * 0.3 * 3e-3 * math.cos(math.pi / 6)


def test_leak_reads_each_tone_at_its_own_bin(tmp_path, capsys):
    grid = Sampling()
    columns = leak_columns(grid)
    columns["rfp"] = columns["rfp"] + grid.tone(F_LO, 3e-6, 0.2) + grid.tone(2 * F_LO, 1e-6, 1.1)
    columns["rfn"] = columns["rfn"] - grid.tone(F_LO, 2e-6, 0.2)
    write_wave(tmp_path, columns, grid.time)

    code, figures, out, err = measure(capsys, "leak", tmp_path, "--frf", str(FRF))

    assert code == 0, err
    assert set(figures) == {"p_lo_dbm", "iso_lo_rf_db", "iso_2lo_rf_db"}
    assert figures["p_lo_dbm"] == pytest.approx(db10(P_LO / 1e-3), abs=1e-3)
    assert figures["iso_lo_rf_db"] == pytest.approx(db10(P_LO / ((5e-6) ** 2 / 200)), abs=1e-3)
    assert figures["iso_2lo_rf_db"] == pytest.approx(db10(P_LO / ((1e-6) ** 2 / 200)), abs=1e-3)


def test_leak_fails_when_lo_power_is_not_positive(tmp_path, capsys):
    grid = Sampling()
    columns = leak_columns(grid, lo_current=-3e-3)
    columns["rfp"] = columns["rfp"] + grid.tone(F_LO, 3e-6) + grid.tone(2 * F_LO, 1e-6)
    write_wave(tmp_path, columns, grid.time)

    code, figures, out, err = measure(capsys, "leak", tmp_path, "--frf", str(FRF))

    assert code != 0
    assert figures == {}
    assert "not positive" in err


# numerical floor

def test_floored_takes_the_larger_of_bin_and_drift():
    assert floored(3e-6, 1e-6) == pytest.approx(2e-6)
    assert floored(1e-6, 3e-6) == pytest.approx(3e-6)
    assert floored(2e-6, 2e-6j) == pytest.approx(2e-6 * math.sqrt(2))
    assert floored(0j, 0j) == 0


@pytest.mark.parametrize(
    "lo_amplitude, lo_phase, lo_floor, twice_amplitude, twice_floor",
    [
        ((9e-6, 3e-6, 1e-6), 0.0, 2e-6, (0.0, 1e-6, 4e-6), 4e-6),
        ((0.0, 1e-6, 3e-6), 0.0, 3e-6, (7e-6, 5e-6, 1e-6), 4e-6),
        ((0.0, 2e-6, 2e-6), (0.0, 0.0, math.pi / 2), 2e-6 * math.sqrt(2), (0.0, 3e-6, 3e-6), 3e-6),
    ],
    ids=["drift-larger-at-lo", "bin-larger-at-lo", "phase-drift-at-lo"],
)
def test_leak_floor_on_identical_pins(
        tmp_path, capsys, lo_amplitude, lo_phase, lo_floor, twice_amplitude, twice_floor):
    grid = Sampling()
    columns = leak_columns(grid)
    common = 0.8 + grid.tone(FRF, 7e-3) + grid.tone(F_LO, 40e-3)
    columns["rfn"] = common
    columns["rfp"] = common + grid.tone(F_LO, lo_amplitude, lo_phase) + grid.tone(2 * F_LO, twice_amplitude)
    write_wave(tmp_path, columns, grid.time)

    code, figures, out, err = measure(capsys, "leak", tmp_path, "--frf", str(FRF))

    assert code == 0, err
    assert figures["iso_lo_rf_db"] == pytest.approx(db10(P_LO / (lo_floor ** 2 / 200)), abs=1e-3)
    assert figures["iso_2lo_rf_db"] == pytest.approx(db10(P_LO / (twice_floor ** 2 / 200)), abs=1e-3)


def test_leak_fails_when_the_floor_is_zero(tmp_path, capsys):
    grid = Sampling()
    columns = leak_columns(grid)
    columns["rfn"] = columns["rfp"]
    write_wave(tmp_path, columns, grid.time)

    code, figures, out, err = measure(capsys, "leak", tmp_path, "--frf", str(FRF))

    assert code != 0
    assert figures == {}
    assert "zero" in err


# supply

def supply_columns(grid, vdd_tone=10e-3):
    columns = mixer_columns(grid)
    columns["vdd"] = 1.2 + grid.tone(F_SUPPLY, vdd_tone) + grid.tone(F_IF, 1e-3)
    columns["ifp"] = columns["ifp"] + grid.tone(F_SUPPLY, 30e-6, 0.3)
    columns["ifn"] = columns["ifn"] - grid.tone(F_SUPPLY, 20e-6, 0.3)
    return columns


def test_supply_reads_its_tone_at_pin_and_if(tmp_path, capsys):
    grid = Sampling()
    write_wave(tmp_path, supply_columns(grid), grid.time)

    code, figures, out, err = measure(capsys, "supply", tmp_path, "--frf", str(FRF))

    assert code == 0, err
    assert set(figures) == {"psrr_if_db"}
    assert figures["psrr_if_db"] == pytest.approx(db20(10e-3 / 50e-6), abs=1e-3)


def test_supply_fails_without_a_tone_at_the_pin(tmp_path, capsys):
    grid = Sampling()
    write_wave(tmp_path, supply_columns(grid, vdd_tone=0.0), grid.time)

    code, figures, out, err = measure(capsys, "supply", tmp_path, "--frf", str(FRF))

    assert code != 0
    assert figures == {}
    assert "VDD" in err


def test_supply_fails_when_an_lo_tone_sits_on_its_bin(tmp_path, capsys):
    grid = Sampling()
    write_wave(tmp_path, supply_columns(grid), grid.time)

    code, figures, out, err = measure(capsys, "supply", tmp_path, "--frf", "80e6")

    assert code != 0
    assert figures == {}
    assert "LO" in err


# current

def test_current_sums_idd_and_iref_over_both_windows(tmp_path, capsys):
    grid = Sampling()
    columns = {
        "idd": grid.constant((12e-3, 4.2e-3, 4.2e-3)) + grid.tone(F_IF, 0.3e-3),
        "iref": grid.constant((0.0, 50e-6, 50e-6)),
    }
    write_wave(tmp_path, columns, grid.time)

    code, figures, out, err = measure(capsys, "current", tmp_path)

    assert code == 0, err
    assert figures == {"idd_ma": pytest.approx(4.25, abs=1e-4)}


def test_current_averages_the_two_windows(tmp_path, capsys):
    grid = Sampling()
    columns = {"idd": grid.constant((0.0, 4e-3, 5e-3)), "iref": grid.constant(0.1e-3)}
    write_wave(tmp_path, columns, grid.time)

    code, figures, out, err = measure(capsys, "current", tmp_path)

    assert code == 0, err
    assert figures == {"idd_ma": pytest.approx(4.6, abs=1e-4)}


# noise

def expected_nf_db(gain, temperature):
    onoise = np.array([2.10e-08, 2.45e-08, 2.90e-08, 2.30e-08])
    s_out = np.mean(onoise ** 2)
    return db10(s_out / (gain ** 2 * 1.380649e-23 * temperature * 100))


@pytest.mark.parametrize(
    "environment, options, temperature",
    [({}, [], 300.15), ({"SIGNOFF_TEMP": "125"}, [], 398.15), ({"SIGNOFF_TEMP": "125"}, ["--temp", "-40"], 233.15)],
    ids=["default", "environment", "option"],
)
def test_noise_estimate_from_phases(tmp_path, capsys, monkeypatch, environment, options, temperature):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    grid = Sampling()
    write_wave(tmp_path, mixer_columns(grid, rf=14e-3, if_amplitude=30e-3), grid.time)
    shutil.copy(CASES / "noise.txt", tmp_path / "noise.txt")
    source_only_contributions(tmp_path)

    code, figures, out, err = measure(capsys, "noise", tmp_path, "--frf", str(FRF), *options)

    assert code == 0, err
    assert {"cg_db", "nf_ssb_db", "nf_part_source_pct"} <= set(figures)
    assert figures["nf_part_source_pct"] == pytest.approx(100)
    assert figures["cg_db"] == pytest.approx(db20(30 / 14), abs=1e-3)
    assert figures["nf_ssb_db"] == pytest.approx(expected_nf_db(30 / 14, temperature), abs=0.01)
    notes = [line for line in out.splitlines() if not FIGURE.match(line)]
    assert len(notes) == 2
    assert "4 frozen LO phases" in notes[0]
    assert "=" not in notes[0]


def source_only_contributions(folder):
    # every phase's noise from the rf source resistor alone
    rows = read_table_rows(folder / "noise.txt")
    lines = []
    for phase, onoise in rows:
        lines += [f"phase {phase}", f"onoise_spectrum = {onoise}", f"onoise_rrfp = {onoise}"]
    (folder / "contributions.txt").write_text("\n".join(lines) + "\n")


def read_table_rows(path):
    return [tuple(float(field) for field in line.split()) for line in path.read_text().splitlines()[1:] if line.strip()]


def test_noise_without_contributions_fails(tmp_path, capsys):
    grid = Sampling()
    write_wave(tmp_path, mixer_columns(grid, rf=14e-3, if_amplitude=30e-3), grid.time)
    shutil.copy(CASES / "noise.txt", tmp_path / "noise.txt")

    code, figures, out, err = measure(capsys, "noise", tmp_path, "--frf", str(FRF))

    assert code != 0
    assert "contributions.txt" in err
    assert figures == {}


def test_noise_needs_two_phases(tmp_path, capsys):
    grid = Sampling()
    write_wave(tmp_path, mixer_columns(grid), grid.time)
    (tmp_path / "noise.txt").write_text("phase onoise\n0 2.1e-08\n")

    code, figures, out, err = measure(capsys, "noise", tmp_path, "--frf", str(FRF))

    assert code != 0
    assert figures == {}


# faults

def fault_folder(folder, fault):
    grid = Sampling(step=50e-12, samples=6000)
    columns = mixer_columns(grid)
    time = grid.time
    if fault == "missing column":
        del columns["ifn"]
    if fault == "non-uniform time":
        time = time.copy()
        time[4500] += 0.01 * grid.step
    if fault == "step does not divide the window":
        time = np.arange(7000) * 30e-12
        columns = {name: np.resize(values, 7000) for name, values in columns.items()}
    if fault == "too few samples":
        time, columns = time[:3000], {name: values[:3000] for name, values in columns.items()}
    path = write_wave(folder, columns, time)

    lines = path.read_text().splitlines()
    if fault == "missing file":
        path.unlink()
    if fault == "empty file":
        path.write_text("")
    if fault == "header only":
        path.write_text(lines[0] + "\n")
    if fault == "garbled row":
        lines[2000] = " ".join(lines[2000].split()[:-1])
        path.write_text("\n".join(lines))
    if fault == "non-numeric field":
        lines[5000] = lines[5000].replace("e-", "x-", 1)
        path.write_text("\n".join(lines))
    if fault == "nan in the data":
        fields = lines[5500].split()
        fields[1] = "nan"
        lines[5500] = "  ".join(fields)
        path.write_text("\n".join(lines))


FAULTS = {
    "missing file": "missing",
    "empty file": "empty",
    "header only": "no data rows",
    "garbled row": "line 2001: 5 fields",
    "missing column": "no column 'ifn'",
    "non-numeric field": "line 5001: could not convert",
    "non-uniform time": "not uniform",
    "step does not divide the window": "does not divide",
    "too few samples": "3000 samples",
    "nan in the data": "NaN",
}


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_prints_no_figure(tmp_path, capsys, fault):
    fault_folder(tmp_path, fault)

    code, figures, out, err = measure(capsys, "conv", tmp_path, "--frf", str(FRF))

    assert code != 0
    assert out == ""
    assert len(err.strip().splitlines()) == 1
    assert FAULTS[fault] in err


@pytest.mark.parametrize("bench, frf", [("conv", "5.025e9"), ("leak", "5.03e9")], ids=["rf", "lo"])
def test_tone_off_the_grid_fails(tmp_path, capsys, bench, frf):
    grid = Sampling()
    columns = leak_columns(grid)
    columns["rfp"] = columns["rfp"] + grid.tone(F_LO, 3e-6)
    write_wave(tmp_path, columns, grid.time)

    code, figures, out, err = measure(capsys, bench, tmp_path, "--frf", frf)

    assert code != 0
    assert out == ""
    assert "grid" in err


def test_settings_must_be_given(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_FRF", raising=False)

    assert main(["current"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert main(["conv", "--dir", "."]) != 0
    assert "SIGNOFF_FRF" in capsys.readouterr().err


# command line

def run_module(bench, folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_FRF": str(FRF)}
    return subprocess.run(
        [sys.executable, "-m", "pepdbl.measure", bench],
        cwd=ROOT, env=environment, capture_output=True, text=True)


def test_module_runs_as_post_script(tmp_path):
    grid = Sampling(step=50e-12, samples=6000)
    write_wave(tmp_path, {"idd": grid.constant(3e-3), "iref": grid.constant(20e-6)}, grid.time)

    good = run_module("current", tmp_path)
    bad = run_module("leak", tmp_path)

    assert good.returncode == 0, good.stderr
    assert good.stdout == "idd_ma = 3.0200\n"
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "no column" in bad.stderr
