import math

import numpy as np
import pytest

from pepdbl import model
from pepdbl.measure import F_IF as F_IF_TEST, MeasureError

F_LO = model.F_LO
DT = 10e-12
# two 100 ns windows from 100 ns on, as the block runs write them
TIME = 100e-9 + DT * np.arange(20000)


def windows(signal):
    return signal.reshape(2, -1)


def test_admittance_reads_r_and_c():
    f, r, c = 20e6, 1.2e3, 0.9e-12
    current = 1 / r + 2j * math.pi * f * c
    assert model.admittance(1.0, current, f) == pytest.approx((r, c), rel=1e-12)
    # an inductive reading gives a negative capacitance, not a positive one
    assert model.admittance(1.0, 1 / r - 2j * math.pi * f * c, f)[1] == pytest.approx(-c)


def test_harmonics_rebuild_the_waveform():
    wave = 0.4 + 0.3 * np.cos(2 * np.pi * F_LO * TIME + 0.7) + 0.05 * np.cos(2 * np.pi * 3 * F_LO * TIME - 1.1)
    drive = model.harmonics(windows(wave), "lop")
    assert drive["lop_dc"] == pytest.approx(0.4, abs=1e-9)
    assert drive["lop_a1"] == pytest.approx(0.3, rel=1e-9)
    assert drive["lop_p1"] == pytest.approx(0.7, abs=1e-9)
    assert drive["lop_a3"] == pytest.approx(0.05, rel=1e-9)
    assert drive["lop_p3"] == pytest.approx(-1.1, abs=1e-9)
    assert drive["lop_a2"] == pytest.approx(0, abs=1e-12)
    rebuilt = drive["lop_dc"] + sum(drive[f"lop_a{k}"] * np.cos(2 * np.pi * k * F_LO * TIME + drive[f"lop_p{k}"])
                                    for k in range(1, model.HARMONICS + 1))
    assert np.max(np.abs(rebuilt - wave)) < 1e-9


LOADS = {"rl": 1.1e3, "cl": 1.0e-12}


def core(g1, a3, amplitude, im3_scale=(1.0, 1.0)):
    """A core run made in the time domain from i = g1 (x - a3 x^3) s, its IF bins into the
    model's IF load; im3_scale multiplies the IM3 at 10 and at 40 MHz."""
    t = DT * np.arange(10000)
    x = amplitude * np.cos(2 * np.pi * model.F_RF * t) + amplitude * np.cos(2 * np.pi * model.F_RF2 * t + 0.3)
    s = np.cos(2 * np.pi * 2 * F_LO * t)
    current = g1 * (x - a3 * x ** 3) * s

    def bin_of(signal, f):
        return (2 / len(t)) * np.sum(signal * np.exp(-2j * np.pi * f * t))
    bins = {f: bin_of(current, f) * model.if_impedance(LOADS, f) for f in (10e6, 20e6, 30e6, 40e6)}
    bins[10e6] *= im3_scale[0]
    bins[40e6] *= im3_scale[1]
    return {"x1": bin_of(x, model.F_RF), "x2": bin_of(x, model.F_RF2), "if": bins}


def test_nonlinearity_recovers_g1_and_a3():
    g1, a3 = 2.8e-3, 12.0
    found_g1, found_a3, slope = model.nonlinearity(LOADS, core(g1, a3, 0.02), core(g1, a3, 0.04))
    assert found_g1 == pytest.approx(g1, rel=2e-3)
    assert found_a3 == pytest.approx(a3, rel=2e-3)
    assert slope == pytest.approx(3, abs=0.02)


def test_nonlinearity_gives_expansion_a_negative_a3():
    found_g1, found_a3, _ = model.nonlinearity(LOADS, core(2.8e-3, -12.0, 0.02), core(2.8e-3, -12.0, 0.04))
    assert found_a3 == pytest.approx(-12.0, rel=2e-3)


@pytest.mark.parametrize("scale", [(2.0, 1.0), (1.0, 2.0)])
def test_nonlinearity_takes_the_worse_im3_side(scale):
    # the worse product doubled at either side: a3 doubles with it, to within what the
    # compression correction of g1, now at odds with the fundamentals, moves it
    low, high = core(2.8e-3, 12.0, 0.02, scale), core(2.8e-3, 12.0, 0.04, scale)
    assert model.nonlinearity(LOADS, low, high)[1] == pytest.approx(24.0, rel=0.02)


def test_nonlinearity_refuses_an_empty_bin():
    low, high = core(2.8e-3, 12.0, 0.02), core(2.8e-3, 12.0, 0.04)
    low["if"][40e6] = 0j
    low["if"][10e6] = 0j
    with pytest.raises(MeasureError):
        model.nonlinearity(LOADS, low, high)


def test_nonlinearity_refuses_a_missing_bin():
    low, high = core(2.8e-3, 12.0, 0.02), core(2.8e-3, 12.0, 0.04)
    del high["if"][20e6]
    with pytest.raises(MeasureError):
        model.nonlinearity(LOADS, low, high)


def test_bench_runs_a_deck_and_refuses_a_broken_one(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    bench = model.Bench(tmp_path, header, netlist)
    body = ["v1 a 0 sin(0 1 20e6)", "r1 a 0 1k"]
    folder = bench.run("good", body, [("a", "v(a)")])
    wave = model.load_wave(folder, ["a"])
    assert abs(model.tone_bins(wave["a"], 20e6)[1]) == pytest.approx(1, rel=1e-3)
    with pytest.raises(MeasureError):
        bench.run("broken", ["v1 a 0 sin(0 1 20e6)", "x1 a 0 no_such_cell"], [("a", "v(a)")])


def test_main_needs_header_and_netlist(tmp_path, capsys):
    assert model.main(["--dir", str(tmp_path), "--header", str(tmp_path / "absent.spice"),
                       "--netlist", str(tmp_path / "absent.spice")]) == 1
    assert "is not a file" in capsys.readouterr().err


def test_the_compiled_model_converts_as_its_equations_say(tmp_path):
    # the model alone in the bench's sources at 3.5 GHz, -30 dBm: the IF at 20 MHz must be
    # (g1 / 2) |x| |Z_if| (mixing halves g1 x), with a3 small enough not to matter
    import subprocess
    osdi = tmp_path / "pepdbl_mixer.osdi"
    subprocess.run(["openvaf", str(model.ROOT / "model" / "pepdbl_mixer.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    p = {"g1": 3e-3, "a3": 1e-3, "alo": 0.48, "vlo0": 0.0, "rl": 1.2e3, "cl": 1e-12, "vsgl": 0.5,
         "rrf": 50.0, "crf": 150e-15, "vrf0": 0.53, "rlo": 47.0, "clo": 0.2e-12, "rref": 24e3,
         "g2lo": 0.0, "glo": 0.0, "ksup": 0.0, "vdd0": 1.2, "idd": 3e-3}
    p["alo"] = abs(math.sqrt(400e-3 * 10 ** 0.4) * model.side_impedance(p["rlo"], p["clo"], F_LO)
                   / (50 + model.side_impedance(p["rlo"], p["clo"], F_LO)))
    deck = ["* the model alone", ".control", f"pre_osdi {osdi}", ".endc", ".param vdd=1.2",
            *model.sources(prf=-30, rfon=1), model.MODEL_OPTIONS, ".model pepdbl_va pepdbl_mixer", model.model_line(p),
            ".control", "tran 10p 300n 100n 10p", "linearize", "set wr_singlescale", "set wr_vecnames",
            "set numdgt=15", "wrdata wave.txt v(rfp) v(rfn) v(ifp) v(ifn)", ".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    text = (tmp_path / "wave.txt").read_text().replace("v(rfp)", "rfp").replace("v(rfn)", "rfn")
    (tmp_path / "wave.txt").write_text(text.replace("v(ifp)", "ifp").replace("v(ifn)", "ifn"))
    gain = model.conversion_gain(tmp_path, model.F_RF)[0]
    expected = p["g1"] / 2 * abs(model.if_impedance(p, F_IF_TEST))
    assert gain == pytest.approx(expected, rel=0.01)
