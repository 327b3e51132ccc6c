import re

import numpy as np
import pytest

from pepdbl.review import main
from test_measure import Sampling, write_wave

FRF = 5.8e9
F_LO = 2.89e9
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(capsys, argv):
    assert main(argv) == 0
    return {match[1]: float(match[2]) for match in map(FIGURE.match, capsys.readouterr().out.splitlines()) if match}


def fails(capsys, argv):
    assert main(argv) != 0
    captured = capsys.readouterr()
    assert not FIGURE.search(captured.out)
    return captured.err


def gates(tmp_path, peak_p=0.45, peak_n=0.40, lag_deg=0.0, offset=0.27, hd3=0.0):
    grid = Sampling()
    gate_p = 0.58 + grid.tone(F_LO, peak_p) + grid.tone(3 * F_LO, hd3 * peak_p)
    gate_n = 0.58 + grid.tone(F_LO, peak_n, np.pi + np.radians(lag_deg))
    write_wave(tmp_path, {"gp": gate_p, "gn": gate_n, "vref": grid.constant(0.85),
                          "vgq": grid.constant(0.85 - offset)}, grid.time)
    return ["lo", "--dir", str(tmp_path), "--frf", str(FRF)]


# lo drive at the quad gates

def test_lo_drive_known_answer(tmp_path, capsys):
    found = figures(capsys, gates(tmp_path, lag_deg=7.0))
    assert found["lo_peak_p_v"] == pytest.approx(0.45, abs=1e-3)
    assert found["lo_peak_n_v"] == pytest.approx(0.40, abs=1e-3)
    assert found["vref_vgq_v"] == pytest.approx(0.27, abs=1e-4)
    assert found["lo_peak_margin_v"] == pytest.approx(0.40 - 0.37, abs=1e-3)
    assert found["lo_balance_db"] == pytest.approx(20 * np.log10(0.45 / 0.40), abs=1e-3)
    assert found["lo_phase_error_deg"] == pytest.approx(7.0, abs=1e-2)
    assert found["duty_ratio"] == pytest.approx(0.27 / 0.40, abs=1e-3)


def test_lo_drive_worst_phase_in_both_orders(tmp_path, capsys):
    low_n = figures(capsys, gates(tmp_path, peak_p=0.50, peak_n=0.30))
    low_p = figures(capsys, gates(tmp_path, peak_p=0.30, peak_n=0.50))
    assert low_n["lo_peak_margin_v"] == pytest.approx(0.30 - 0.37, abs=1e-3)
    assert low_p["lo_peak_margin_v"] == pytest.approx(0.30 - 0.37, abs=1e-3)
    assert low_n["lo_balance_db"] == pytest.approx(-low_p["lo_balance_db"], abs=1e-6)
    assert low_n["lo_balance_db"] > 0


def test_lo_drive_reads_a_flat_top(tmp_path, capsys):
    found = figures(capsys, gates(tmp_path, hd3=0.2))
    assert found["lo_harmonic_pct"] == pytest.approx(20.0, abs=0.1)


def test_lo_drive_in_phase_gates_read_as_180_degrees_off(tmp_path, capsys):
    found = figures(capsys, gates(tmp_path, lag_deg=180.0))
    assert found["lo_phase_error_deg"] == pytest.approx(180.0, abs=1e-2)


def test_lo_drive_missing_column(tmp_path, capsys):
    grid = Sampling()
    write_wave(tmp_path, {"gp": grid.tone(F_LO, 0.4), "gn": grid.tone(F_LO, 0.4), "vref": grid.constant(0.8)}, grid.time)
    assert "vgq" in fails(capsys, ["lo", "--dir", str(tmp_path), "--frf", str(FRF)])


def test_lo_drive_without_lo(tmp_path, capsys):
    grid = Sampling()
    write_wave(tmp_path, {"gp": grid.constant(0.58), "gn": grid.constant(0.58), "vref": grid.constant(0.85),
                          "vgq": grid.constant(0.58)}, grid.time)
    fails(capsys, ["lo", "--dir", str(tmp_path), "--frf", str(FRF)])


# saturation margins

def devices(tmp_path, margin_a, margin_b):
    grid = Sampling()
    dip = grid.tone(F_LO, 0.05) - 0.05
    write_wave(tmp_path, {
        "vds_mp": 0.40 + dip, "vdss_mp": grid.constant(0.40 - margin_a),
        "vds_mlp": -(0.50 + dip), "vdss_mlp": grid.constant(0.50 - margin_b),
    }, grid.time)
    return ["headroom", "--dir", str(tmp_path)]


def test_headroom_known_answer(tmp_path, capsys):
    found = figures(capsys, devices(tmp_path, 0.15, 0.12))
    assert found["sat_margin_mp_v"] == pytest.approx(0.15 - 0.10, abs=1e-4)
    assert found["sat_margin_mlp_v"] == pytest.approx(0.12 - 0.10, abs=1e-4)
    assert found["sat_margin_worst_v"] == pytest.approx(0.02, abs=1e-4)


def test_headroom_worst_in_both_orders(tmp_path, capsys):
    assert figures(capsys, devices(tmp_path, 0.05, 0.30))["sat_margin_worst_v"] == pytest.approx(-0.05, abs=1e-4)
    assert figures(capsys, devices(tmp_path, 0.30, 0.05))["sat_margin_worst_v"] == pytest.approx(-0.05, abs=1e-4)


def test_headroom_needs_its_pairs(tmp_path, capsys):
    grid = Sampling()
    write_wave(tmp_path, {"vds_mp": grid.constant(0.3)}, grid.time)
    assert "vdss_mp" in fails(capsys, ["headroom", "--dir", str(tmp_path)])
    write_wave(tmp_path, {"ifp": grid.constant(0.3)}, grid.time)
    assert "vds_" in fails(capsys, ["headroom", "--dir", str(tmp_path)])


def test_headroom_missing_file(tmp_path, capsys):
    assert "missing" in fails(capsys, ["headroom", "--dir", str(tmp_path)])


# the pair's lo drive

def pair_lo(tmp_path, q_lag_deg=45.0, q_amplitude=0.35, i_common=0.0, poly_ratio=1.0, delay_ps=90.0):
    grid = Sampling()
    w = 2 * np.pi * F_LO
    ring_phase = 0.3
    gate_phase = ring_phase - w * delay_ps * 1e-12
    columns = {
        "lop": 0.5 + grid.tone(F_LO, 0.3), "lon": 0.5 + grid.tone(F_LO, 0.3, np.pi),
        "p0": 0.9 + grid.tone(F_LO, 0.05 * poly_ratio), "p1": 0.9 + grid.tone(F_LO, 0.05, -np.pi / 2),
        "p2": 0.9 + grid.tone(F_LO, 0.05 * poly_ratio, np.pi), "p3": 0.9 + grid.tone(F_LO, 0.05, np.pi / 2),
        "ringi": 0.9 + grid.tone(F_LO, 0.05, ring_phase), "ringib": 0.9 + grid.tone(F_LO, 0.05, ring_phase + np.pi),
        "gip": 0.58 + grid.tone(F_LO, 0.35, gate_phase) + grid.tone(F_LO, i_common, gate_phase),
        "gin": 0.58 + grid.tone(F_LO, 0.35, gate_phase + np.pi) + grid.tone(F_LO, i_common, gate_phase),
        "gqp": 0.58 + grid.tone(F_LO, q_amplitude, gate_phase - np.radians(q_lag_deg)),
        "gqn": 0.58 + grid.tone(F_LO, q_amplitude, gate_phase - np.radians(q_lag_deg) + np.pi),
        "vrefi": 0.85 + grid.tone(2 * F_LO, 0.004), "vgqi": grid.constant(0.66),
        "vrefq": 0.85 + grid.tone(2 * F_LO, 0.006), "vgqq": grid.constant(0.68),
    }
    write_wave(tmp_path, columns, grid.time)
    return ["iqlo", "--dir", str(tmp_path), "--frf", str(FRF)]


def test_pair_lo_known_answer(tmp_path, capsys):
    found = figures(capsys, pair_lo(tmp_path, q_lag_deg=46.0, q_amplitude=0.30, i_common=0.035, poly_ratio=1.05))
    # the q gates are the smaller, but gin loses the common mode against the i core's
    # larger vref - vgq: 0.315 - 0.19 - 0.1 against 0.30 - 0.17 - 0.1
    assert found["gate_peak_v"] == pytest.approx(0.30, abs=1e-3)
    assert found["gate_margin_v"] == pytest.approx(0.315 - 0.19 - 0.1, abs=1e-3)
    assert found["gate_iq_2lo_deg"] == pytest.approx(2.0, abs=1e-2)
    assert found["gate_iq_gain_db"] == pytest.approx(20 * np.log10(0.30 / 0.35), abs=1e-3)
    assert found["gate_cm_pct"] == pytest.approx(100 * 0.035 / 0.35, abs=1e-2)
    assert found["poly_ratio_db"] == pytest.approx(20 * np.log10(1.05), abs=1e-3)
    assert found["poly_angle_deg"] == pytest.approx(90.0, abs=1e-2)
    assert found["vref_2lo_mv"] == pytest.approx(6.0, abs=1e-3)
    assert found["buffer_delay_ps"] == pytest.approx(90.0, abs=0.01)


def test_pair_lo_sign_of_the_phase_error(tmp_path, capsys):
    late = figures(capsys, pair_lo(tmp_path, q_lag_deg=46.0))
    early = figures(capsys, pair_lo(tmp_path, q_lag_deg=44.0))
    assert late["gate_iq_2lo_deg"] == pytest.approx(2.0, abs=1e-2)
    assert early["gate_iq_2lo_deg"] == pytest.approx(-2.0, abs=1e-2)


def test_pair_lo_missing_column_fails(tmp_path, capsys):
    argv = pair_lo(tmp_path)
    text = (tmp_path / "wave.txt").read_text().replace("gqn", "gqx", 1)
    (tmp_path / "wave.txt").write_text(text)
    assert "gqn" in fails(capsys, argv)


def test_pair_lo_without_gate_drive_fails(tmp_path, capsys):
    argv = pair_lo(tmp_path, q_amplitude=0.0)
    assert "gates" in fails(capsys, argv)
