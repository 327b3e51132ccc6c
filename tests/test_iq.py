import math

import numpy as np
import pytest

from test_measure import FIGURE, Sampling, db20, measure, write_wave

FRF = 3.5e9
F_IF = 20e6
LO_BELOW = "1.74e9"
LO_ABOVE = "1.76e9"
F_SUPPLY = 30e6
RF = 14e-3
IF = 40e-3


def image_rejection_db(gain, error_deg):
    c = 2 * gain * math.cos(math.radians(error_deg))
    return 10 * math.log10((1 + c + gain ** 2) / (1 - c + gain ** 2))


# synthetic pair

def pair_columns(grid, gain=1.0, error_deg=0.0, side=1, image=0.0, f_rf=FRF, f_lo=1.74e9):
    # i = cos(wt), q = g cos(wt + side (90 deg + e)): side 1 for rf above 2xlo, -1 below;
    # image adds i = b cos(wt), q = b cos(wt - side 90 deg), which lands in the other bin
    start = 0.4
    shift = side * math.radians(90 + error_deg)
    i = grid.tone(F_IF, IF, start) + grid.tone(F_IF, image, 0.0)
    q = grid.tone(F_IF, gain * IF, start + shift) + grid.tone(F_IF, image, -side * math.pi / 2)
    return {
        "rfp": 0.53 + grid.tone(f_rf, RF / 2) + grid.tone(2 * f_lo, 3e-3),
        "rfn": 0.53 - grid.tone(f_rf, RF / 2) + grid.tone(2 * f_lo, 3e-3),
        "ifip": 0.7 + i / 2 + grid.tone(2 * f_lo, 10e-3),
        "ifin": 0.7 - i / 2 + grid.tone(2 * f_lo, 10e-3),
        "ifqp": 0.7 + q / 2 + grid.tone(2 * f_lo, 10e-3, 1.0),
        "ifqn": 0.7 - q / 2 + grid.tone(2 * f_lo, 10e-3, 1.0),
        "vrefi": 0.77 + grid.tone(2 * f_lo, 11e-3, 0.3),
        "vrefq": 0.77 + grid.tone(2 * f_lo, 9e-3, 1.9),
    }


def small_grid():
    return Sampling(step=50e-12, samples=6000)


@pytest.mark.parametrize("gain, error_deg", [(1.05, 3.0), (0.9, -2.0), (1.0, 0.5)])
@pytest.mark.parametrize("side, frf, flo", [(1, 3.5e9, None), (-1, 3.5e9, LO_ABOVE), (-1, 3.46e9, LO_BELOW)],
                         ids=["rf-above", "rf-below", "image-of-the-lo"])
def test_iq_reads_the_formula(tmp_path, capsys, gain, error_deg, side, frf, flo):
    grid = small_grid()
    f_lo = float(flo) if flo else (frf - F_IF) / 2
    write_wave(tmp_path, pair_columns(grid, gain, error_deg, side, f_rf=frf, f_lo=f_lo), grid.time)
    options = ["--frf", str(frf)] + (["--flo", flo] if flo else [])

    code, figures, out, err = measure(capsys, "iq", tmp_path, *options)

    assert code == 0, err
    assert all(FIGURE.match(line) for line in out.splitlines())
    assert set(figures) == {"irr_db", "iq_phase_deg", "iq_gain_db", "cg_i_db", "cg_q_db",
                            "vref_i_2lo_mv", "vref_q_2lo_mv"}
    assert figures["irr_db"] == pytest.approx(image_rejection_db(gain, error_deg), abs=1e-3)
    assert figures["iq_phase_deg"] == pytest.approx(error_deg, abs=1e-3)
    assert figures["iq_gain_db"] == pytest.approx(db20(gain), abs=1e-4)
    assert figures["cg_i_db"] == pytest.approx(db20(IF / RF), abs=1e-4)
    assert figures["cg_q_db"] == pytest.approx(db20(gain * IF / RF), abs=1e-4)
    assert figures["vref_i_2lo_mv"] == pytest.approx(11.0, abs=1e-3)
    assert figures["vref_q_2lo_mv"] == pytest.approx(9.0, abs=1e-3)


def test_iq_takes_the_side_from_the_lo_not_from_the_larger_bin(tmp_path, capsys):
    # the same waveform, read with the lo on the other side, rejects the wrong bin
    grid = small_grid()
    write_wave(tmp_path, pair_columns(grid, 1.05, 3.0, side=1), grid.time)

    below = measure(capsys, "iq", tmp_path, "--frf", str(FRF))
    above = measure(capsys, "iq", tmp_path, "--frf", str(FRF), "--flo", LO_ABOVE)

    assert below[0] == 0 and above[0] == 0
    assert below[1]["irr_db"] == pytest.approx(image_rejection_db(1.05, 3.0), abs=1e-3)
    assert above[1]["irr_db"] == pytest.approx(-image_rejection_db(1.05, 3.0), abs=1e-3)
    assert above[1]["iq_phase_deg"] == pytest.approx(180 - 3.0, abs=1e-3)


def test_iq_takes_the_lo_from_the_environment(tmp_path, capsys, monkeypatch):
    grid = small_grid()
    write_wave(tmp_path, pair_columns(grid, 1.05, 3.0, side=-1), grid.time)
    monkeypatch.setenv("SIGNOFF_FLO", LO_ABOVE)

    code, figures, out, err = measure(capsys, "iq", tmp_path, "--frf", str(FRF))

    assert code == 0, err
    assert figures["iq_phase_deg"] == pytest.approx(3.0, abs=1e-3)


# numerical floor

@pytest.mark.parametrize(
    "image, floor",
    [((0.0, 3e-4, 1e-4), 2e-4), ((0.0, 1e-4, 3e-4), 3e-4), ((0.0, 2e-4, 2e-4), 2e-4)],
    ids=["drift-larger", "bin-larger", "steady"],
)
@pytest.mark.parametrize("side, flo", [(1, None), (-1, LO_ABOVE)], ids=["rf-above", "rf-below"])
def test_iq_image_is_floored_by_its_drift(tmp_path, capsys, image, floor, side, flo):
    grid = small_grid()
    write_wave(tmp_path, pair_columns(grid, side=side, image=image), grid.time)
    options = ["--frf", str(FRF)] + (["--flo", flo] if flo else [])

    code, figures, out, err = measure(capsys, "iq", tmp_path, *options)

    assert code == 0, err
    assert figures["irr_db"] == pytest.approx(db20(IF / floor), abs=1e-3)


# faults

def fault_folder(folder, fault):
    grid = small_grid()
    columns = pair_columns(grid, 1.05, 3.0)
    if fault == "missing column":
        del columns["vrefq"]
    path = write_wave(folder, columns, grid.time)
    lines = path.read_text().splitlines()
    if fault == "missing file":
        path.unlink()
    if fault == "garbled row":
        lines[3000] = " ".join(lines[3000].split()[:-2])
        path.write_text("\n".join(lines))
    if fault == "nan in the data":
        fields = lines[4500].split()
        fields[5] = "nan"
        lines[4500] = "  ".join(fields)
        path.write_text("\n".join(lines))


FAULTS = {
    "missing file": "missing",
    "missing column": "no column 'vrefq'",
    "garbled row": "line 3001: 7 fields",
    "nan in the data": "NaN",
}


@pytest.mark.parametrize("fault", FAULTS)
def test_iq_fault_prints_no_figure(tmp_path, capsys, fault):
    fault_folder(tmp_path, fault)

    code, figures, out, err = measure(capsys, "iq", tmp_path, "--frf", str(FRF))

    assert code != 0
    assert out == ""
    assert FAULTS[fault] in err


@pytest.mark.parametrize("options, message", [
    (["--frf", str(FRF), "--flo", "1.75e9"], "sits on 2xLO"),
    (["--frf", str(FRF), "--flo", "nan"], "not a finite number"),
    ([], "SIGNOFF_FRF"),
], ids=["no-if", "garbled-lo", "no-rf"])
def test_iq_settings_fail(tmp_path, capsys, monkeypatch, options, message):
    monkeypatch.delenv("SIGNOFF_FRF", raising=False)
    monkeypatch.delenv("SIGNOFF_FLO", raising=False)
    grid = small_grid()
    write_wave(tmp_path, pair_columns(grid, 1.05, 3.0), grid.time)

    code, figures, out, err = measure(capsys, "iq", tmp_path, *options)

    assert code != 0
    assert out == ""
    assert message in err


# supply on the pair

def supply_columns(grid, with_q=True, i_tone=1e-3, q_tone=0.5e-3):
    # the gates' common mode carries 2 mV of the tone; vref follows it but for i_tone (q_tone)
    columns = {
        "vdd": 1.2 + grid.tone(F_SUPPLY, 10e-3),
        "ifp": 0.7 + grid.tone(F_SUPPLY, 30e-6, 0.3),
        "ifn": 0.7 - grid.tone(F_SUPPLY, 20e-6, 0.3),
    }
    if with_q:
        columns["ifqp"] = 0.7 + grid.tone(F_SUPPLY, 15e-6, 1.1)
        columns["ifqn"] = 0.7 - grid.tone(F_SUPPLY, 5e-6, 1.1)
        for core, tone in (("i", i_tone), ("q", q_tone)):
            columns[f"g{core}p"] = 0.58 + grid.tone(F_SUPPLY, 2e-3, 0.4) + grid.tone(2.89e9, 0.4)
            columns[f"g{core}n"] = 0.58 + grid.tone(F_SUPPLY, 2e-3, 0.4) - grid.tone(2.89e9, 0.4)
            columns[f"vref{core}"] = 0.8 + grid.tone(F_SUPPLY, 2e-3 - tone, 0.4)
    return columns


def test_supply_reads_the_q_if_on_the_pair(tmp_path, capsys):
    grid = small_grid()
    write_wave(tmp_path, supply_columns(grid), grid.time)

    code, figures, out, err = measure(capsys, "supply", tmp_path, "--frf", str(FRF), "--pair", "1")

    assert code == 0, err
    assert figures == {"psrr_if_db": pytest.approx(db20(10e-3 / 50e-6), abs=1e-3),
                       "psrr_ifq_db": pytest.approx(db20(10e-3 / 20e-6), abs=1e-3),
                       "gate_tone_db": pytest.approx(db20(10e-3 / 1e-3), abs=1e-3)}


@pytest.mark.parametrize("i_tone, q_tone", [(1e-3, 0.25e-3), (0.25e-3, 1e-3)])
def test_supply_gate_tone_takes_the_worse_core(tmp_path, capsys, i_tone, q_tone):
    grid = small_grid()
    write_wave(tmp_path, supply_columns(grid, i_tone=i_tone, q_tone=q_tone), grid.time)

    code, figures, out, err = measure(capsys, "supply", tmp_path, "--frf", str(FRF), "--pair", "1")

    assert code == 0, err
    assert figures["gate_tone_db"] == pytest.approx(20.0, abs=1e-3)


def test_supply_gate_tone_needs_its_vref(tmp_path, capsys):
    grid = small_grid()
    columns = supply_columns(grid)
    del columns["vrefq"]
    write_wave(tmp_path, columns, grid.time)

    code, figures, out, err = measure(capsys, "supply", tmp_path, "--frf", str(FRF), "--pair", "1")

    assert code != 0
    assert out == ""
    assert "vrefq" in err


def test_supply_on_the_single_mixer_reads_no_q(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_PAIR", raising=False)
    grid = small_grid()
    write_wave(tmp_path, supply_columns(grid, with_q=False), grid.time)

    code, figures, out, err = measure(capsys, "supply", tmp_path, "--frf", str(FRF))

    assert code == 0, err
    assert set(figures) == {"psrr_if_db"}


@pytest.mark.parametrize("pair, message", [("1", "no column 'ifqp'"), ("2", "pair is 0 or 1")])
def test_supply_on_the_pair_fails_without_its_q(tmp_path, capsys, monkeypatch, pair, message):
    monkeypatch.setenv("SIGNOFF_PAIR", pair)
    grid = small_grid()
    write_wave(tmp_path, supply_columns(grid, with_q=False), grid.time)

    code, figures, out, err = measure(capsys, "supply", tmp_path, "--frf", str(FRF))

    assert code != 0
    assert out == ""
    assert message in err
