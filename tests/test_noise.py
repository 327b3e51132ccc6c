import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from pepdbl.measure import noise_block
from test_measure import FRF, Sampling, measure, mixer_columns, write_wave

CASE = Path(__file__).resolve().parent / "cases" / "noise_parts"

# the case's shares by construction, in percent. Its two phases carry 60 and 140 units of
# output power, so a mean of each phase's shares, or of densities, reads differently.
SHARES = {"term": 10, "gm": 40, "quad": 20, "load": 25, "splitter": 1, "bias": 2, "source": 1.5, "bench": 0.5}

X4 = "onoise_n.xdut.xip.xcore.x4.nsg13_lv_nmos = 0.000000000000000e+00"
X9 = "onoise_r.xdut.xip.xcore.x9.r1 = 1.000000000000000e-09"
X8 = "onoise_n.xdut.xip.xcore.x8.nsg13_lv_nmos = 4.472135954999579e-09"
X18 = "onoise_n.xdut.xip.xcore.x18.nsg13_lv_pmos = 3.162277660168380e-09\n"
RNEXT = "onoise_rnext = 7.071067811865476e-10"


def run_case(folder, capsys, monkeypatch, file="contributions.txt", edits=()):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    shutil.copytree(CASE, folder, dirs_exist_ok=True)
    grid = Sampling()
    write_wave(folder, mixer_columns(grid, rf=14e-3, if_amplitude=30e-3), grid.time)

    path = folder / file
    text = path.read_text()
    for old, new, count in edits:
        assert old in text
        text = text.replace(old, new, count)
    path.write_text(text)
    return measure(capsys, "noise", folder, "--frf", str(FRF))


def test_noise_parts_by_block(tmp_path, capsys, monkeypatch):
    code, figures, out, err = run_case(tmp_path, capsys, monkeypatch)

    assert code == 0, err
    parts = {name[len("nf_part_"):-len("_pct")]: value for name, value in figures.items() if name.startswith("nf_part_")}
    assert parts == pytest.approx(SHARES, abs=1e-3)

    # nf_ssb_db keeps its definition
    s_out = np.mean(np.array([7.74597e-09, 1.18322e-08]) ** 2)
    expected = 10 * math.log10(s_out / ((30 / 14) ** 2 * 1.380649e-23 * 300.15 * 100))
    assert figures["nf_ssb_db"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize(
    "name, block",
    [("n.xdut.xip.xcore.xgm.xrtp.nr1", "term"), ("r.xdut.xip.xcore.xgm.xcb.r1", "term"),
     ("n.xdut.xip.xcore.xgm.xmbleedn.nsg13_lv_pmos", "gm"), ("n.xdut.xip.xcore.xquad.xrbn.nr1", "quad"),
     ("n.xdut.xip.xcore.xload.xmlp.nsg13_lv_pmos", "load"), ("n.xdut.xip.xsplit.xr1.nr1", "splitter"),
     ("n.xdut.xip.xbias.xm10.nsg13_lv_nmos", "bias"), ("rrfn", "source"), ("rnext", "bench")],
)
def test_noise_block_of_schematic_names(name, block):
    assert noise_block(name, {}) == block


@pytest.mark.parametrize(
    "file, edits, message",
    [
        ("contributions.txt", [("onoise_rnext", "onoise_rprobe", -1)], "no block holds the noise of rprobe"),
        ("cells.spice", [("X0 IFP xload.ct VDD VDD", "X0 IFP VDD VDD VDD", 1)], "no block holds"),
        ("cells.spice", [("X7 IFP", "X17 IFP", 1)], "has no x7"),
        ("cells.spice", [("subckt pepdbl_core", "subckt core", 1)], "holds no pepdbl_core"),
        ("contributions.txt", [(X18, "", 1)], "differs from the first"),
        ("contributions.txt", [("onoise_spectrum =", "onoise_sum =", -1)], "no onoise_spectrum"),
        ("contributions.txt", [("frequency = ", "frequency ", 1)], "neither a phase"),
        ("contributions.txt", [(RNEXT, "onoise_rnext = 7.07e-1O", 1)], "could not convert"),
        ("contributions.txt", [(RNEXT, "onoise_rnext = nan", 1)], "NaN"),
        ("contributions.txt", [("phase 1.1781\n", "", 1)], "other LO phases"),
        ("noise.txt", [("7.74597E-09", "7.84597E-09", 1)], "not the onoise of noise.txt"),
        ("contributions.txt", [(X8, X8.replace("4.47", "8.94"), 1)], "does not add up"),
        ("contributions.txt", [(X4, X4.replace("0.000000000000000e+00", "1.000000000000000e-09"), -1),
                               (X9, X9.replace("1.000000000000000e-09", "0.000000000000000e+00"), -1)], "dummies"),
    ],
    ids=["unmapped bench element", "unmapped drawn device", "device not in the cells", "no core",
         "missing column",
         "no total", "garbled line", "garbled value", "nan", "lost phase", "other onoise", "doubled device", "noisy dummy"],
)
def test_noise_parts_fail(tmp_path, capsys, monkeypatch, file, edits, message):
    code, figures, out, err = run_case(tmp_path, capsys, monkeypatch, file, edits)

    assert code != 0
    assert figures == {}
    assert message in err

