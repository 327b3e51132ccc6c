import math
import re

import numpy as np
import pytest

from pepdbl.datasheet import main
from pepdbl.measure import main as measure_main
from test_measure import Sampling, write_wave

FRF = 3.5e9
F_LO = 1.74e9
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# a 100 ohm differential source of 2 x 10 mV open-circuit peak into a known load
SOURCE = 20e-3
LOAD = 75 + 25j


def figures(capsys, argv):
    code = main(argv)
    captured = capsys.readouterr()
    assert code == 0, captured.err
    return {match[1]: float(match[2]) for match in map(FIGURE.match, captured.out.splitlines()) if match}


def fails(capsys, argv):
    assert main(argv) != 0
    captured = capsys.readouterr()
    assert not FIGURE.search(captured.out)
    return captured.err


def phasor_tone(grid, f, value):
    return grid.tone(f, abs(value), np.angle(value))


def db10(ratio):
    return 10 * math.log10(ratio)


# ports

def ports_columns(grid, load=LOAD, if_at_rf=2e-3, if_at_lo=1e-4, if_at_2lo=3e-5):
    current = SOURCE / (100 + load)
    voltage = load * current
    lo_v, lo_i = 0.3, 5e-3
    return {
        "rfp": 0.5 + phasor_tone(grid, FRF, voltage / 2) + grid.tone(F_LO, 2e-3),
        "rfn": 0.5 - phasor_tone(grid, FRF, voltage / 2) + grid.tone(F_LO, 2e-3),
        "rfp_i": phasor_tone(grid, FRF, current) + grid.tone(2 * F_LO, 1e-5),
        "rfn_i": -phasor_tone(grid, FRF, current) + grid.tone(2 * F_LO, 1e-5),
        "lo": grid.tone(F_LO, lo_v),
        "lo_i": grid.tone(F_LO, lo_i, -math.pi / 3),
        "ifp": 0.7 + grid.tone(20e6, 10e-3) + grid.tone(FRF, if_at_rf / 2) + grid.tone(F_LO, if_at_lo)
               + grid.tone(2 * F_LO, 5e-3),
        "ifn": 0.7 - grid.tone(20e6, 10e-3) - grid.tone(FRF, if_at_rf / 2) + grid.tone(2 * F_LO, 5e-3 - if_at_2lo),
    }


P_LO = 0.5 * 0.3 * 5e-3 * math.cos(math.pi / 3)
P_RF = SOURCE ** 2 / 800


def test_ports_reads_match_and_isolation(tmp_path, capsys):
    grid = Sampling()
    write_wave(tmp_path, ports_columns(grid), grid.time)

    found = figures(capsys, ["ports", "--dir", str(tmp_path), "--frf", str(FRF)])

    gamma = (LOAD - 100) / (LOAD + 100)
    assert found["s11_db"] == pytest.approx(20 * math.log10(abs(gamma)), abs=1e-3)
    assert found["zin_re_ohm"] == pytest.approx(75, abs=1e-3)
    assert found["zin_im_ohm"] == pytest.approx(25, abs=1e-3)
    assert found["p_rf_dbm"] == pytest.approx(db10(P_RF / 1e-3), abs=1e-3)
    assert found["p_lo_dbm"] == pytest.approx(db10(P_LO / 1e-3), abs=1e-3)
    assert found["iso_rf_if_db"] == pytest.approx(db10(P_RF / ((2e-3) ** 2 / 200)), abs=1e-3)
    assert found["iso_lo_if_db"] == pytest.approx(db10(P_LO / ((1e-4) ** 2 / 200)), abs=1e-3)
    assert found["iso_2lo_if_db"] == pytest.approx(db10(P_LO / ((3e-5) ** 2 / 200)), abs=1e-3)


@pytest.mark.parametrize("load, s11_db", [(100, None), (50, 20 * math.log10(1 / 3)), (200, 20 * math.log10(1 / 3)),
                                          (-25j, 0.0)], ids=["matched", "low", "high", "reactive"])
def test_ports_s11_of_plain_loads(tmp_path, capsys, load, s11_db):
    grid = Sampling()
    write_wave(tmp_path, ports_columns(grid, load=load), grid.time)

    found = figures(capsys, ["ports", "--dir", str(tmp_path), "--frf", str(FRF)])

    if s11_db is None:
        assert found["s11_db"] < -60
    else:
        assert found["s11_db"] == pytest.approx(s11_db, abs=1e-3)
    # the incident wave is the source's, whatever the load
    assert found["p_rf_dbm"] == pytest.approx(db10(P_RF / 1e-3), abs=1e-3)


def test_ports_current_into_the_pin_not_out_of_it(tmp_path, capsys):
    grid = Sampling()
    columns = ports_columns(grid)
    columns["rfp_i"], columns["rfn_i"] = -columns["rfp_i"], -columns["rfn_i"]
    write_wave(tmp_path, columns, grid.time)

    found = figures(capsys, ["ports", "--dir", str(tmp_path), "--frf", str(FRF)])

    # a reversed current reads as a negative resistance, which reflects more than it receives
    assert found["zin_re_ohm"] == pytest.approx(-75, abs=1e-3)
    assert found["s11_db"] > 0


@pytest.mark.parametrize("column", ["rfp_i", "lo_i", "ifn"])
def test_ports_fails_without_a_column(tmp_path, capsys, column):
    grid = Sampling()
    columns = ports_columns(grid)
    del columns[column]
    write_wave(tmp_path, columns, grid.time)

    assert column in fails(capsys, ["ports", "--dir", str(tmp_path), "--frf", str(FRF)])


def test_ports_fails_without_an_rf_tone(tmp_path, capsys):
    grid = Sampling()
    columns = ports_columns(grid)
    columns["rfp_i"] = columns["rfn_i"] = grid.constant(0.0)
    write_wave(tmp_path, columns, grid.time)

    assert "no RF tone" in fails(capsys, ["ports", "--dir", str(tmp_path), "--frf", str(FRF)])


def test_ports_fails_on_a_garbled_line(tmp_path, capsys):
    grid = Sampling()
    path = write_wave(tmp_path, ports_columns(grid), grid.time)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")

    assert "line 501" in fails(capsys, ["ports", "--dir", str(tmp_path), "--frf", str(FRF)])



# the rf port's match alone, as the pair's iq runs give it

PORT = ["rfp", "rfn", "rfp_i", "rfn_i"]


def test_match_reads_what_ports_reads(tmp_path, capsys):
    grid = Sampling()
    columns = ports_columns(grid)
    write_wave(tmp_path, columns, grid.time)
    ports = figures(capsys, ["ports", "--dir", str(tmp_path), "--frf", str(FRF)])
    write_wave(tmp_path, {name: columns[name] for name in PORT}, grid.time)

    assert measure_main(["match", "--dir", str(tmp_path), "--frf", str(FRF)]) == 0
    found = {match[1]: float(match[2]) for match in map(FIGURE.match, capsys.readouterr().out.splitlines()) if match}

    assert set(found) == {"s11_db", "zin_re_ohm", "zin_im_ohm", "p_rf_dbm"}
    assert found == {name: ports[name] for name in found}


@pytest.mark.parametrize("column", PORT)
def test_match_fails_without_a_column(tmp_path, capsys, column):
    grid = Sampling()
    columns = {name: value for name, value in ports_columns(grid).items() if name in PORT and name != column}
    write_wave(tmp_path, columns, grid.time)

    assert measure_main(["match", "--dir", str(tmp_path), "--frf", str(FRF)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert column in captured.err


# if bandwidth

def ifbw_columns(grid, f_if, if_amplitude, rf=14e-3):
    return {
        "rfp": 0.5 + grid.tone(F_LO * 2 + f_if, rf / 2),
        "rfn": 0.5 - grid.tone(F_LO * 2 + f_if, rf / 2),
        # a decoy at the fixed-lo bench's 20 MHz catches a post that reads the usual bin
        "ifp": 0.7 + grid.tone(f_if, if_amplitude / 2) + grid.tone(20e6, 50e-3),
        "ifn": 0.7 - grid.tone(f_if, if_amplitude / 2) - grid.tone(20e6, 50e-3),
    }


@pytest.mark.parametrize("f_if, if_amplitude", [(120e6, 7e-3), (10e6, 28e-3), (200e6, 3.5e-3)])
def test_ifbw_reads_the_if_at_frf_minus_twice_the_lo(tmp_path, capsys, f_if, if_amplitude):
    grid = Sampling()
    write_wave(tmp_path, ifbw_columns(grid, f_if, if_amplitude), grid.time)

    found = figures(capsys, ["ifbw", "--dir", str(tmp_path), "--frf", str(2 * F_LO + f_if), "--flo", str(F_LO)])

    assert found["f_if_mhz"] == pytest.approx(f_if / 1e6)
    assert found["cg_db"] == pytest.approx(20 * math.log10(if_amplitude / 14e-3), abs=1e-3)


def test_ifbw_takes_flo_from_the_environment(tmp_path, capsys, monkeypatch):
    grid = Sampling()
    write_wave(tmp_path, ifbw_columns(grid, 50e6, 14e-3), grid.time)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FRF", str(2 * F_LO + 50e6))
    monkeypatch.setenv("SIGNOFF_FLO", str(F_LO))

    found = figures(capsys, ["ifbw"])

    assert found["f_if_mhz"] == pytest.approx(50)
    assert found["cg_db"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("options, message", [
    ([], "no LO frequency"),
    (["--flo", "1.745e9"], "grid"),
    (["--flo", "1.9e9"], "not above 2xLO"),
    (["--flo", "lots"], "not a finite number"),
])
def test_ifbw_fails_without_a_usable_lo(tmp_path, capsys, monkeypatch, options, message):
    monkeypatch.delenv("SIGNOFF_FLO", raising=False)
    grid = Sampling()
    write_wave(tmp_path, ifbw_columns(grid, 50e6, 14e-3), grid.time)

    err = fails(capsys, ["ifbw", "--dir", str(tmp_path), "--frf", str(2 * F_LO + 50e6), *options])

    assert message in err
