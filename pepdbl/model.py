"""The model bench: block runs at one corner give the parameters of model/pepdbl_mixer.va,
then the model's own runs give IIP3 and conversion gain, and one run of the whole mixer in
transistors gives the conversion gain that the model must agree with.

Block runs, every one through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the drawn core
extracted, lo_split, bias and if_load from their schematics):
  split   the whole mixer with the RF sources idle: the quad-gate waveforms LOP and LON
          that the splitter gives into the core, the LO pin's admittance and amplitude, the
          LO and 2xLO leakage at the RF pins, the supply current and the DC levels
  low     pepdbl_driven (benches/driven_core.spice): the core driven by those recorded
  high    gate waveforms, with two coherent RF tones at 3.50 and 3.51 GHz at two levels
          (IF 20 and 30 MHz, IM3 at 10 and 40 MHz): g1, a3 and the RF pins' admittance
  supply  pepdbl_driven with a 10 mV, 30 MHz tone on VDD: ksup
  ifload  if_load alone, at the core's DC current, in .ac: R_L and C_L a side
Model runs (the compiled model in the same sources): conversion gain at 3.5 GHz, and the
two-tone test at 3.500 and 3.502 GHz on its 2 MHz grid at three levels. Transistor run:
benches/conv.sp at 3.5 GHz.

Never the whole mixer's gain feeds a parameter, so the agreement compares two different
things: the core's conversion with its reconstructed drive, and the mixer as built.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from pepdbl import twotone
from pepdbl.measure import F_IF, MeasureError, conversion_gain, floored_bin, load_wave, read_columns, report, tone_bins

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

F_RF = 3.5e9
F_LO = (F_RF - F_IF) / 2
HARMONICS = 5                   # of the LO, in the reconstructed gate drive
# parameter runs: 10 MHz grid, 100 ns window; IM3 at 2 x 3.50 - 3.51 and 2 x 3.51 - 3.50 GHz
F_RF2 = 3.51e9
# dBm available a tone, both where the IM3 still rises at slope 3: with IIP3 near -3 dBm the
# IM3 stands 53 and 43 dB under the fundamental, and at -30 dBm about 26 dB over the floor
# (at tt, a -25 dBm run's empty 50 MHz bin read -109 dBV);
# at -19 dBm the fundamental has compressed 0.4 dB and the IM3's slope has fallen to 2.75
# (doc/failures.md), so a3 from there read the intercept 0.5 to 0.8 dB high
PARAMETER_LEVELS = (-30.0, -25.0)
# the specification's two-tone test: 2 MHz grid, 500 ns window
F_TEST = (3.500e9, 3.502e9)
TEST_WINDOW = twotone.WINDOW
TEST_LEVELS = (-35.0, -30.0, -25.0)   # dBm a tone, well below compression
R_NEXT, C_NEXT = 20e3, 2e-12          # the next stage, differential (sources.spice)
R_SOURCE = 100.0                       # the RF source, differential
SUPPLY_TONE = 30e6
IREF = 20e-6
NO_LO = -300                           # dBm at the LO source: the splitter idles


# running ngspice

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|no such vector|is not a valid .* line|undefined parameter|"
                   r"too (few|many) parameters for subcircuit|unknown (model|subckt)", re.I | re.M)


class Bench:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist

    def wave(self, name, body, save):
        """Run a transient deck and load both windows of every column it saved."""
        return load_wave(self.run(name, body, save), [column for column, _ in save])

    def run(self, name, body, save, stop="300n", transistors=True, analysis=None):
        """Write and run one deck; return its folder. Any ngspice error fails the bench."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        names = " ".join(column for column, _ in save)
        command = analysis or f"tran 10p {stop} 100n 10p\nlinearize"
        lines = [f"* model bench: {name} run",
                 f'.include "{self.header}"',
                 *([f'.include "{self.netlist}"'] if transistors else []),
                 *body,
                 *([] if analysis else [".save " + " ".join(vector for _, vector in save)]),
                 ".control",
                 command,
                 "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
                 *(f"let {column} = {vector}" for column, vector in save),
                 f"wrdata wave.txt {names}",
                 ".endc", ".end"]
        (folder / "run.sp").write_text("\n".join(lines) + "\n")
        (folder / "wave.txt").unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        found = ERROR.search(log)
        if done.returncode != 0 or found or not (folder / "wave.txt").exists():
            why = found.group(0).strip() if found else f"exit {done.returncode}"
            raise MeasureError(f"the {name} run failed ({why}); see {folder / 'run.log'}")
        return folder


def params(**values):
    return ".param " + " ".join(f"{name}={value:.12g}" for name, value in values.items())


def sources(**values):
    base = dict(frf=F_RF, prf=-30, rfon=0, vtone=0, sym=0, plo=4, rf2on=0, frf2=F_RF2)
    return [params(**(base | values)), f'.include "{BENCHES / "sources.spice"}"',
            f'.include "{BENCHES / "second_tone.spice"}"']


def driven(drive, **values):
    return [*sources(plo=NO_LO, **values), params(**drive),
            f'.include "{ROOT / "spice" / "pepdbl.spice"}"',
            f'.include "{BENCHES / "driven_core.spice"}"',
            "xdut vdd 0 rfp rfn lo ifp ifn iref vbal pepdbl_driven"]


# reading

def admittance(voltage, current, f):
    """Resistance and capacitance of the parallel R // C whose admittance is i / v at f."""
    y = current / voltage
    return 1 / y.real, y.imag / (2 * math.pi * f)


def side_impedance(r, c, f):
    return 1 / (1 / r + 2j * math.pi * f * c)


def parallel(*z):
    return 1 / sum(1 / value for value in z)


def if_impedance(p, f):
    """What the model's IF current drives: both sides' R_L // C_L in series, with the next stage."""
    return parallel(2 * side_impedance(p["rl"], p["cl"], f), side_impedance(R_NEXT, C_NEXT, f))


def rf_impedance(p, f):
    """What the model's RF leakage current drives: both RF pins, with the 100 ohm source."""
    return parallel(2 * side_impedance(p["rrf"], p["crf"], f), R_SOURCE)


def harmonics(x, label):
    window = x[1]
    drive = {f"{label}_dc": float(np.mean(window))}
    for k in range(1, HARMONICS + 1):
        value = tone_bins(x, k * F_LO)[1]
        drive[f"{label}_a{k}"] = abs(value)
        drive[f"{label}_p{k}"] = float(np.angle(value))
    return drive


def split_run(bench):
    save = [("lop", "v(xdut.xip.lop)"), ("lon", "v(xdut.xip.lon)"), ("lo", "v(lo)"), ("lo_i", "i(vmlo)"),
            ("rfp", "v(rfp)"), ("rfn", "v(rfn)"), ("ifp", "v(ifp)"), ("ifn", "v(ifn)"),
            ("vdd", "v(vdd)"), ("idd", "i(vmdd)"), ("iref", "v(iref)")]
    body = [params(frf=F_RF, prf=-30, rfon=0, vtone=0, sym=0), f'.include "{BENCHES / "surroundings.spice"}"']
    wave = bench.wave("split", body, save)

    drive = harmonics(wave["lop"], "lop") | harmonics(wave["lon"], "lon") | {"flo": F_LO}
    v_lo, i_lo = tone_bins(wave["lo"], F_LO)[1], tone_bins(wave["lo_i"], F_LO)[1]
    rlo, clo = admittance(v_lo, i_lo, F_LO)
    if not rlo > 0:
        raise MeasureError(f"the LO pin's conductance is not positive ({1 / rlo:.4g} S)")
    vref = float(np.mean(wave["iref"][1]))
    p = {"alo": abs(v_lo), "vlo0": float(np.mean(wave["lo"][1])), "rlo": rlo, "clo": max(clo, 0.0),
         "vsgl": float(np.mean(wave["vdd"][1] - (wave["ifp"][1] + wave["ifn"][1]) / 2)),
         "vrf0": float(np.mean((wave["rfp"][1] + wave["rfn"][1]) / 2)),
         "rref": vref / (IREF - vref / 1e6), "idd": float(np.mean(wave["idd"][1])),
         "vdd0": float(np.mean(wave["vdd"][1]))}
    rf = wave["rfp"] - wave["rfn"]
    leak = {"lo": floored_bin(rf, F_LO, "rf differential"), "2lo": floored_bin(rf, 2 * F_LO, "rf differential")}
    return drive, p, leak, clo


def core_run(bench, name, drive, prf):
    save = [("rfp", "v(rfp)"), ("rfn", "v(rfn)"), ("irfp", "i(vmrfp)"), ("irfn", "i(vmrfn)"),
            ("ifp", "v(ifp)"), ("ifn", "v(ifn)"), ("icore", "i(v.xdut.vmcore)")]
    wave = bench.wave(name, driven(drive, prf=prf, rfon=1, rf2on=1), save)
    x = wave["rfp"] - wave["rfn"]
    i_rf = (wave["irfp"] - wave["irfn"]) / 2
    v_if = wave["ifp"] - wave["ifn"]
    bins = {f: tone_bins(v_if, f)[1] for f in (10e6, 20e6, 30e6, 40e6)}
    return {"x1": tone_bins(x, F_RF)[1], "x2": tone_bins(x, F_RF2)[1],
            "i1": tone_bins(i_rf, F_RF)[1], "if": bins, "icore": float(np.mean(wave["icore"][1]))}


def supply_run(bench, drive):
    save = [("vdd", "v(vdd)"), ("ifp", "v(ifp)"), ("ifn", "v(ifn)")]
    wave = bench.wave("supply", driven(drive, vtone=10e-3), save)
    vdd = abs(tone_bins(wave["vdd"], SUPPLY_TONE)[1])
    if vdd == 0:
        raise MeasureError("no supply tone at the VDD pin in the supply run")
    return floored_bin(wave["ifp"] - wave["ifn"], SUPPLY_TONE, "if differential") / vdd


def ifload_run(bench, i_side):
    body = [f".param vdd_dc={{vdd}}",
            "vsup vdd 0 {vdd_dc}",
            "xload vdd ifp ifn if_load",
            f"iop_p ifp 0 dc {i_side:.9g} ac 0.5",
            f"iop_n ifn 0 dc {i_side:.9g} ac 0.5 180"]
    analysis = f"ac lin 1 {F_IF:.9g} {F_IF:.9g}"
    folder = bench.run("ifload", body, [("zr", "real(v(ifp)-v(ifn))"), ("zi", "imag(v(ifp)-v(ifn))")],
                       analysis=analysis)
    columns = read_columns(folder / "wave.txt", ["zr", "zi"])
    z_side = -(columns["zr"][0] + 1j * columns["zi"][0])
    r, c = admittance(z_side, 1.0, F_IF)
    if not (r > 0 and c > 0):
        raise MeasureError(f"if_load is not a positive R // C at {F_IF / 1e6:g} MHz ({z_side:.4g} ohm)")
    return r, c


def nonlinearity(p, low, high):
    """g1 and a3 of i = g1 (x - a3 x^3) s from the two levels' fundamentals and IM3.

    For x = A1 cos w1 t + A2 cos w2 t the IF current at w1 - 2 w_LO is
    (g1/2) A1 (1 - a3 (3/4 A1^2 + 3/2 A2^2)), and at 2 w1 - w2 - 2 w_LO it is
    (g1/2) (3/4) a3 A1^2 A2 (A1 A2^2 at the other side). a3 is the slope-3 line through the
    worse IM3 of each level, its sign that of the compression from low to high.
    """
    for label, run in (("low", low), ("high", high)):
        missing = [f"{f / 1e6:g} MHz" for f in (10e6, 20e6, 30e6, 40e6) if f not in run["if"]]
        if missing:
            raise MeasureError(f"the {label} run has no IF bin at {', '.join(missing)}")
        if not (abs(run["x1"]) > 0 and abs(run["x2"]) > 0 and abs(run["if"][20e6]) > 0):
            raise MeasureError(f"the {label} run has no RF tone at the pins or no IF fundamental")
        if not max(abs(run["if"][10e6]), abs(run["if"][40e6])) > 0:
            raise MeasureError(f"the {label} run has no IM3 product at 10 or 40 MHz")

    def current(run, f):
        return abs(run["if"][f] / if_impedance(p, f))

    def fundamental_gain(run, a3):
        a1, a2 = abs(run["x1"]), abs(run["x2"])
        return 2 * current(run, 20e6) / (a1 * (1 - a3 * (0.75 * a1 ** 2 + 1.5 * a2 ** 2)))

    g1 = fundamental_gain(low, 0.0)
    compressed = fundamental_gain(high, 0.0) < g1
    for _ in range(3):
        estimates = []
        for run in (low, high):
            a1, a2 = abs(run["x1"]), abs(run["x2"])
            worse = max(current(run, 10e6) / (a1 ** 2 * a2), current(run, 40e6) / (a1 * a2 ** 2))
            estimates.append(worse / (g1 / 2) / 0.75)
        a3 = math.sqrt(estimates[0] * estimates[1]) * (1 if compressed else -1)
        g1 = fundamental_gain(low, a3)

    def im3_db(run):
        return 20 * math.log10(max(abs(run["if"][10e6]), abs(run["if"][40e6])))

    def in_db(run):
        return 20 * math.log10(abs(run["x1"]))
    slope = (im3_db(high) - im3_db(low)) / (in_db(high) - in_db(low))
    return g1, a3, slope


# the model

def model_line(p):
    names = ["g1", "a3", "alo", "vlo0", "rl", "cl", "vsgl", "rrf", "crf", "vrf0", "rlo", "clo", "rref",
             "g2lo", "glo", "ksup", "vdd0", "idd"]
    return ("ndut vdd 0 rfp rfn lo ifp ifn iref vbal pepdbl_va "
            + " ".join(f"{name}={p[name]:.9g}" for name in names))


# the model's IM3 at the lowest test level lies near 100 dB below 1 V, under the floor of
# about -80 dBV that the project's reltol of 1e-4 leaves in a transient; the model is a
# handful of nodes, so its runs take tighter tolerances for seconds. At ss_cold, -25 dBm,
# the empty bins beside the IM3 read -102 to -118 dBV (-88 dBV at reltol 1e-6, which also
# moved the model's conversion gain 0.27 dB from reltol 1e-4's at tt); abstol 1e-15 and
# 1e-13 each stopped a run with a time step too small (doc/failures.md)
MODEL_OPTIONS = ".option reltol=1e-7 abstol=1e-12 vntol=1e-9"


def model_run(bench, p, name, stop, **values):
    body = [*sources(**values), MODEL_OPTIONS, ".model pepdbl_va pepdbl_mixer", model_line(p)]
    save = [("rfp", "v(rfp)"), ("rfn", "v(rfn)"), ("ifp", "v(ifp)"), ("ifn", "v(ifn)")]
    return bench.run(name, body, save, stop=stop, transistors=False)


def model_iip3(bench, p):
    points = []
    for level in TEST_LEVELS:
        folder = model_run(bench, p, f"model_two_tone_{-level:g}", "1100n", frf=F_TEST[0], frf2=F_TEST[1],
                           prf=level, rfon=1, rf2on=1)
        wave = load_wave(folder, ["ifp", "ifn"], window=TEST_WINDOW)
        fund, im3 = twotone.point(wave["ifp"] - wave["ifn"], TEST_WINDOW,
                                  F_TEST[0] - 2 * F_LO, F_TEST[1] - 2 * F_LO)
        points.append((level, 20 * math.log10(fund), 20 * math.log10(im3)))
    levels, fund, im3 = zip(*points)
    return twotone.intercept(levels, fund, im3)


def transistor_gain(bench):
    body = [f'.include "{BENCHES / "conv.sp"}"']
    folder = bench.run("transistors", body, [("rfp", "v(rfp)"), ("rfn", "v(rfn)"), ("ifp", "v(ifp)"), ("ifn", "v(ifn)")])
    return conversion_gain(folder, F_RF)[0]


# the bench

def characterise(bench):
    drive, p, leak, clo = split_run(bench)
    low = core_run(bench, "low", drive, PARAMETER_LEVELS[0])
    high = core_run(bench, "high", drive, PARAMETER_LEVELS[1])
    supply = supply_run(bench, drive)
    p["rl"], p["cl"] = ifload_run(bench, low["icore"] / 2)

    y_side = 2 * low["i1"] / low["x1"]
    p["rrf"], p["crf"] = 1 / y_side.real, y_side.imag / (2 * math.pi * F_RF)
    if not (p["rrf"] > 0 and p["crf"] >= 0):
        raise MeasureError(f"the RF pins are not a positive R // C at 3.5 GHz ({1 / y_side:.4g} ohm a side)")

    p["g1"], p["a3"], im3_slope = nonlinearity(p, low, high)
    p["glo"] = leak["lo"] / abs(rf_impedance(p, F_LO))
    p["g2lo"] = leak["2lo"] / abs(rf_impedance(p, 2 * F_LO))
    p["ksup"] = supply * 2 * p["rl"] / abs(if_impedance(p, SUPPLY_TONE))
    notes = [f"block runs: the LO pin's capacitance read {clo * 1e12:.4g} pF" + (", taken as 0" if clo < 0 else "")]
    return p, im3_slope, notes


def measure(folder, header, netlist):
    bench = Bench(folder, header, netlist)
    p, core_im3_slope, notes = characterise(bench)

    model_gain = conversion_gain(model_run(bench, p, "model_conv", "300n", prf=-30, rfon=1), F_RF)[0]
    fit = model_iip3(bench, p)
    transistor = transistor_gain(bench)

    cg_model, cg_transistor = 20 * math.log10(model_gain), 20 * math.log10(transistor)
    figures = [("iip3_dbm", fit["iip3_dbm"]), ("oip3_dbv", fit["oip3_db"]), ("cg_error_db", abs(cg_model - cg_transistor)),
               ("cg_model_db", cg_model), ("cg_transistor_db", cg_transistor),
               ("model_im3_slope", fit["im3_slope"]), ("core_im3_slope", core_im3_slope),
               ("g1_ms", p["g1"] * 1e3), ("a3_per_v2", p["a3"]), ("alo_v", p["alo"]), ("vlo0_mv", p["vlo0"] * 1e3),
               ("rl_ohm", p["rl"]), ("cl_pf", p["cl"] * 1e12), ("vsgl_v", p["vsgl"]),
               ("rrf_ohm", p["rrf"]), ("crf_ff", p["crf"] * 1e15), ("vrf0_v", p["vrf0"]),
               ("rlo_ohm", p["rlo"]), ("clo_pf", p["clo"] * 1e12), ("rref_kohm", p["rref"] / 1e3),
               ("g2lo_ua", p["g2lo"] * 1e6), ("glo_ua", p["glo"] * 1e6), ("ksup_db", 20 * math.log10(p["ksup"])),
               ("vdd0_v", p["vdd0"]), ("idd_ma", p["idd"] * 1e3)]
    return figures, notes


def setting(value, name):
    if not value:
        raise MeasureError(f"no {name}: set SIGNOFF_{name.upper()} or pass --{name}")
    path = Path(value)
    if not path.is_file():
        raise MeasureError(f"{name} {value} is not a file")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pepdbl.model",
                                     description="The model bench at one corner: block runs, the model's runs, one transistor run.")
    command_arguments(parser)
    args = parser.parse_args(argv)
    return report("model", lambda: measure(*command_paths(args)))


def command_arguments(parser):
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="default: $SIGNOFF_HEADER")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default: $SIGNOFF_NETLIST")


def command_paths(args):
    # a command bench's run folder, header and netlist
    if not args.dir:
        raise MeasureError("no run folder: set SIGNOFF_DIR or pass --dir")
    return (Path(args.dir).resolve(), setting(args.header, "header").resolve(),
            setting(args.netlist, "netlist").resolve())


if __name__ == "__main__":
    sys.exit(main())
