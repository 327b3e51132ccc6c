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


# the gates' i/q angle against lo power

def angle_waves(tmp_path, lags):
    # lags: q behind i at the lo, in degrees, at 0, 4 and +8 dBm
    grid = Sampling()
    for power, lag in zip((0, 4, 8), lags):
        columns = {
            "gip": 0.58 + grid.tone(F_LO, 0.40), "gin": 0.58 + grid.tone(F_LO, 0.40, np.pi),
            "gqp": 0.58 + grid.tone(F_LO, 0.38, -np.radians(lag)),
            "gqn": 0.58 + grid.tone(F_LO, 0.38, np.pi - np.radians(lag)),
        }
        write_wave(tmp_path, columns, grid.time).rename(tmp_path / f"wave_plo{power}.txt")
    return ["angle", "--dir", str(tmp_path), "--frf", str(FRF)]


def test_angle_known_answer(tmp_path, capsys):
    found = figures(capsys, angle_waves(tmp_path, (45.2, 45.5, 45.6)))
    assert found["gate_iq_2lo_deg"] == pytest.approx(1.0, abs=1e-3)
    assert found["iq_angle_plo_deg"] == pytest.approx(-0.6, abs=1e-3)


@pytest.mark.parametrize("lags, worst", [((45.0, 45.5, 45.6), -1.0), ((45.6, 45.5, 45.0), -1.0),
                                         ((45.7, 45.5, 45.4), 0.4), ((45.4, 45.5, 45.7), 0.4)])
def test_angle_worst_in_both_orders(tmp_path, capsys, lags, worst):
    assert figures(capsys, angle_waves(tmp_path, lags))["iq_angle_plo_deg"] == pytest.approx(worst, abs=1e-3)


def test_angle_missing_power_fails(tmp_path, capsys):
    argv = angle_waves(tmp_path, (45.0, 45.0, 45.0))
    (tmp_path / "wave_plo8.txt").unlink()
    assert "wave_plo8.txt" in fails(capsys, argv)


# the polyphase's outputs

def poly_table(tmp_path, ratio=1.0, angle_deg=90.0, points=(1.14e9, 1.74e9, 2.89e9), at=2.89e9, garble=False):
    # p0 against p90, off by ratio and angle at one frequency only
    rows = []
    for f in np.arange(1.14e9, 2.89e9 + 1, 10e6):
        p90 = 0.03 * np.exp(-1j * f / 1e9)
        off = np.isclose(f, at)
        p0 = p90 * (ratio if off else 1.0) * np.exp(1j * np.radians(angle_deg if off else 90.0))
        if np.isclose(f, POINTS).any() and not any(np.isclose(f, point) for point in points):
            continue
        rows.append((f, p0.real, p0.imag, p90.real, p90.imag))
    text = " frequency p0_re p0_im p90_re p90_im\n" + "\n".join(" ".join(f"{v:.15e}" for v in row) for row in rows)
    if garble:
        text = text.replace("e", "x", 7)
    (tmp_path / "poly.txt").write_text(text + "\n")
    return ["poly", "--dir", str(tmp_path), "--frf", str(FRF)]


POINTS = np.array([1.14e9, 1.74e9, 2.89e9])


@pytest.mark.parametrize("at", [1.14e9, 1.74e9, 2.89e9])
def test_poly_known_answer(tmp_path, capsys, at):
    found = figures(capsys, poly_table(tmp_path, ratio=1.01, angle_deg=90.3, at=at))
    assert found["poly_balance_db"] == pytest.approx(20 * np.log10(1.01), abs=1e-3)
    assert found["poly_balance_deg"] == pytest.approx(0.3, abs=1e-3)


def test_poly_reads_only_its_points(tmp_path, capsys):
    found = figures(capsys, poly_table(tmp_path, ratio=2.0, angle_deg=120.0, at=2.0e9))
    assert found["poly_balance_db"] == pytest.approx(0.0, abs=1e-9)
    assert found["poly_balance_deg"] == pytest.approx(0.0, abs=1e-9)


def test_poly_sign_of_a_lag(tmp_path, capsys):
    found = figures(capsys, poly_table(tmp_path, ratio=0.99, angle_deg=89.8))
    assert found["poly_balance_db"] == pytest.approx(20 * np.log10(0.99), abs=1e-3)
    assert found["poly_balance_deg"] == pytest.approx(-0.2, abs=1e-3)


def test_poly_missing_point_fails(tmp_path, capsys):
    argv = poly_table(tmp_path, points=(1.14e9, 2.89e9))
    assert "1.74e+09" in fails(capsys, argv)


def test_poly_garbled_table_fails(tmp_path, capsys):
    argv = poly_table(tmp_path, garble=True)
    assert "poly.txt" in fails(capsys, argv)
