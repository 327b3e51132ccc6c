import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

GRID = 10e6
WINDOW = 100e-9
F_IF = 20e6
F_SUPPLY = 30e6
R_DIFF = 100.0
BOLTZMANN = 1.380649e-23


class MeasureError(Exception):
    pass


# loader

def read_table(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path} is missing")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}")

    lines = text.strip().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    if len(lines) == 1:
        raise MeasureError(f"{path} has a header but no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path} line {number}: {len(fields)} fields where the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}")
    return names, np.array(rows)


def read_columns(path, wanted):
    names, data = read_table(path)
    columns = {}
    for name in wanted:
        if name not in names:
            raise MeasureError(f"{path} has no column {name!r} (found: {' '.join(names)})")
        if names.count(name) > 1:
            raise MeasureError(f"{path} has column {name!r} more than once")
        values = data[:, names.index(name)]
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path} column {name!r} holds NaN or infinite values")
        columns[name] = values
    return columns


# windows

def load_wave(folder, wanted, window=WINDOW, name="wave.txt"):
    path = folder / name
    columns = read_columns(path, ["time", *wanted])
    time = columns.pop("time")
    if len(time) < 2:
        raise MeasureError(f"{path}: too few samples for two {window * 1e9:g} ns windows")

    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0:
        raise MeasureError(f"{path}: time does not increase")
    jitter = np.max(np.abs(np.diff(time) - step)) / step
    if jitter >= 1e-6:
        raise MeasureError(f"{path}: sampling is not uniform (step jitter {jitter:.3g} of the step)")

    samples = window / step
    count = round(samples)
    if count < 1 or abs(samples - count) > 1e-6 * samples:
        raise MeasureError(
            f"{path}: step {step:.6g} s does not divide the {window * 1e9:g} ns window")
    if len(time) < 2 * count:
        raise MeasureError(
            f"{path}: {len(time)} samples, two {window * 1e9:g} ns windows need {2 * count}")

    # each column becomes two rows: window 1 then window 2
    return {name: values[-2 * count:].reshape(2, count) for name, values in columns.items()}


def check_grid(f, window=WINDOW):
    # whole periods in the window: f is a multiple of the grid 1/window
    periods = f * window
    if not f > 0 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"tone at {f:.9g} Hz is not on the {1e-6 / window:g} MHz grid")


def tone_bins(x, f, window=WINDOW):
    # f below zero reads the clockwise side of a complex x
    check_grid(abs(f), window)
    count = x.shape[1]
    dt = window / count
    if abs(f) >= 0.5 / dt:
        raise MeasureError(f"tone at {f:.9g} Hz is above the Nyquist frequency {0.5 / dt:.9g} Hz")
    n = np.arange(count)
    first, second = (2 / count) * (x @ np.exp(-2j * np.pi * f * n * dt))
    return first, second


# numerical floor

def floored(first, second):
    return max(abs(second), abs(second - first))


def floored_bin(x, f, label, window=WINDOW):
    # a bin that moved between the windows is known no better than its change,
    # so report the larger of the two rather than a leak the method cannot resolve
    value = floored(*tone_bins(x, f, window))
    if value == 0:
        raise MeasureError(
            f"{label} bin at {f:.9g} Hz is exactly zero in both windows; the floor cannot be set")
    return value


# benches

def conversion_gain(folder, frf, f_if=F_IF):
    wave = load_wave(folder, ["rfp", "rfn", "ifp", "ifn"])
    if1, if2 = tone_bins(wave["ifp"] - wave["ifn"], f_if)
    rf2 = tone_bins(wave["rfp"] - wave["rfn"], frf)[1]
    if rf2 == 0:
        raise MeasureError(f"no RF tone at {frf:.9g} Hz across rfp and rfn")
    return abs(if2) / abs(rf2), abs(if2) / abs(if1)


def conv(args):
    folder = run_folder(args)
    frf = rf_frequency(args)
    gain, settle = conversion_gain(folder, frf)
    wave = load_wave(folder, ["ifp", "ifn"])
    common_2lo = abs(tone_bins((wave["ifp"] + wave["ifn"]) / 2, frf - F_IF)[1])
    return [("cg_db", 20 * np.log10(gain)), ("cg_settle_db", 20 * np.log10(settle)),
            ("if_cm_2lo_mv", 1e3 * common_2lo)], []


def rf_port(wave, frf):
    # the rf tone's differential voltage at the pins against the current into them, referred
    # to the 100 ohm of the source, so the incident wave carries its available power
    v = tone_bins(wave["rfp"] - wave["rfn"], frf)[1]
    i = tone_bins((wave["rfp_i"] - wave["rfn_i"]) / 2, frf)[1]
    if v == 0 or i == 0:
        raise MeasureError("no RF tone in the voltage or the current at the RF pins")
    incident, reflected, impedance = (v + R_DIFF * i) / 2, (v - R_DIFF * i) / 2, v / i
    p_rf = abs(incident) ** 2 / (2 * R_DIFF)
    return p_rf, [("s11_db", 20 * np.log10(abs(reflected / incident))), ("zin_re_ohm", impedance.real),
                  ("zin_im_ohm", impedance.imag), ("p_rf_dbm", 10 * np.log10(p_rf / 1e-3))]


def match(args):
    # any run that records the rf pins' voltages and currents
    wave = load_wave(run_folder(args), ["rfp", "rfn", "rfp_i", "rfn_i"])
    return rf_port(wave, rf_frequency(args))[1], []


def lo_input_power(wave, f_lo):
    v_lo = tone_bins(wave["lo"], f_lo)[1]
    i_lo = tone_bins(wave["lo_i"], f_lo)[1]
    p_lo = 0.5 * (v_lo * np.conj(i_lo)).real
    if not p_lo > 0:
        raise MeasureError(
            f"LO input power is not positive ({p_lo:.4g} W); lo_i must be the current into the LO pin")
    return p_lo


def leaked_power(x, f, label):
    # a differential leak, as the power it delivers into 100 ohm
    return floored_bin(x, f, label) ** 2 / (2 * R_DIFF)


def leak(args):
    frf = rf_frequency(args)
    wave = load_wave(run_folder(args), ["rfp", "rfn", "lo", "lo_i"])
    f_lo = (frf - F_IF) / 2
    p_lo = lo_input_power(wave, f_lo)
    rf_diff = wave["rfp"] - wave["rfn"]

    return [
        ("p_lo_dbm", 10 * np.log10(p_lo / 1e-3)),
        ("iso_lo_rf_db", 10 * np.log10(p_lo / leaked_power(rf_diff, f_lo, "rf differential"))),
        ("iso_2lo_rf_db", 10 * np.log10(p_lo / leaked_power(rf_diff, 2 * f_lo, "rf differential"))),
    ], []


def supply(args):
    frf = rf_frequency(args)
    f_lo = (frf - F_IF) / 2
    for label, f in [("RF", frf), ("LO", f_lo), ("2LO", 2 * f_lo), ("IF", F_IF)]:
        check_grid(f)
        if round(f / GRID) == round(F_SUPPLY / GRID):
            raise MeasureError(f"the {label} tone at {f:.9g} Hz sits on the supply tone bin")

    wave = load_wave(run_folder(args), ["vdd", "ifp", "ifn"])
    vdd = abs(tone_bins(wave["vdd"], F_SUPPLY)[1])
    # a pin held at DC leaves a rounding residue in the bin rather than an exact zero,
    # so anything below 1e-9 of the pin voltage counts as no tone
    if vdd <= 1e-9 * np.max(np.abs(wave["vdd"][1])):
        raise MeasureError(f"no {F_SUPPLY / 1e6:g} MHz supply tone at the VDD pin")
    if_product = floored_bin(wave["ifp"] - wave["ifn"], F_SUPPLY, "if differential")
    figures = [("psrr_if_db", 20 * np.log10(vdd / if_product))]
    if pair_setting(args):
        q = load_wave(run_folder(args), ["ifqp", "ifqn"])
        q_product = floored_bin(q["ifqp"] - q["ifqn"], F_SUPPLY, "q if differential")
        figures.append(("psrr_ifq_db", 20 * np.log10(vdd / q_product)))
        # what the quads see of the tone: gate common mode against their own vref
        gates = load_wave(run_folder(args), ["gip", "gin", "gqp", "gqn", "vrefi", "vrefq"])
        tone = max(floored_bin((gates[p] + gates[n]) / 2 - gates[vref], F_SUPPLY, f"{p} {n} against {vref}")
                   for p, n, vref in (("gip", "gin", "vrefi"), ("gqp", "gqn", "vrefq")))
        figures.append(("gate_tone_db", 20 * np.log10(vdd / tone)))
    return figures, []


def current(args):
    wave = load_wave(run_folder(args), ["idd", "iref"])
    return [("idd_ma", np.mean(wave["idd"] + wave["iref"]) * 1e3)], []


def noise(args):
    folder = run_folder(args)
    gain = conversion_gain(folder, rf_frequency(args))[0]

    path = folder / "noise.txt"
    columns = read_columns(path, ["phase", "onoise"])
    onoise = columns["onoise"]
    if len(onoise) < 2:
        raise MeasureError(f"{path} needs at least two LO phases")
    if np.any(onoise < 0):
        raise MeasureError(f"{path} has a negative onoise")

    s_out = np.mean(onoise ** 2)
    temperature = temperature_kelvin(args)
    nf_ssb_db = 10 * np.log10(s_out / (gain ** 2 * BOLTZMANN * temperature * R_DIFF))
    figures = [("cg_db", 20 * np.log10(gain)), ("nf_ssb_db", nf_ssb_db)]
    notes = [f"nf_ssb_db is an estimate from .noise over {len(onoise)} frozen LO phases, "
             f"referred to the measured conversion gain"]

    shares = noise_shares(folder, columns["phase"], onoise)
    figures += [(f"nf_part_{block}_pct", 100 * share) for block, share in shares.items()]
    notes.append("each nf_part figure is a block's share of the output noise behind nf_ssb_db, in percent, "
                 "averaged over the same phases")
    return figures, notes


# noise by block

# the other noise sources by ngspice's name: the schematic core, the two other cells and
# the bench; the termination's centre-tap capacitor goes with the termination
NOISE_NAMES = [
    ("term", r"\.xcore\.xgm\.x(rt[pn]|cb)\."),
    ("gm", r"\.xcore\.xgm\."),
    ("quad", r"\.xcore\.xquad\."),
    ("load", r"\.xcore\.xload\."),
    ("splitter", r"\.xip\.xsplit\."),
    ("bias", r"\.xip\.xbias\."),
    ("source", r"^rrf[pn]$"),
    ("bench", r"^r(next|lo|ref|bal|sup)$"),
]

# the drawn core's devices keep no schematic names, so the model and nets (drain gate
# source bulk, or the two ends and the body) place them. cap_cmim holds a 55 mOhm series
# resistor, which adds noise.
DRAWN = r"\.xcore\.(x\d+)\."
NOISE_NETS = [
    ("dummy", r"^\S+ (\S+)( \1)+$"),
    ("term", r"^(rsil|cap_cmim) .*vbrf"),
    ("gm", r"^sg13_lv_nmos \S+ rf[pn] |^sg13_lv_pmos \S+ vbld "),
    ("quad", r"^sg13_lv_nmos \S+ (xquad\.g[pn]|vref) |^(rppd|cap_cmim) .*(xquad\.g[pn]|vgq)"),
    ("load", r"^sg13_lv_pmos \S+ xload\.ct |^(rppd|cap_cmim) .*(xload\.ct|if[pn])"),
]


def read_contributions(path):
    # ngspice prints each noise plot after a phase line, one "name = value" a line
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}")

    phases, values = [], []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("*"):
            continue
        name, equals, value = line.rpartition(" = ")
        try:
            if line.startswith("phase "):
                phases.append(float(line.split()[1]))
                values.append({})
            elif equals and values:
                values[-1][name] = float(value)
            else:
                raise ValueError("neither a phase nor a 'name = value' line")
        except (ValueError, IndexError) as error:
            raise MeasureError(f"{path} line {number}: {error}")
    if not values:
        raise MeasureError(f"{path} holds no phase")

    names = list(values[0])
    for phase, row in zip(phases, values):
        if set(row) != set(names):
            odd = sorted(set(names) ^ set(row))
            raise MeasureError(f"{path}: phase {phase:g} differs from the first in {', '.join(odd[:3])}")
    return np.array(phases), names, np.array([[row[name] for name in names] for row in values])


def core_devices(path):
    # the drawn core's devices in the run's cells: name to "model net net ..."
    try:
        text = re.sub(r"\n\+", " ", path.read_text().lower())
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    core = re.search(r"^\.subckt pepdbl_core .*?^\.ends", text, re.M | re.S)
    if not core:
        raise MeasureError(f"{path} holds no pepdbl_core")

    devices = {}
    for line in core[0].splitlines()[1:-1]:
        fields = [field for field in line.split() if "=" not in field]
        if fields and fields[0].startswith("x"):
            devices[fields[0]] = " ".join([fields[-1], *fields[1:-1]])
    return devices


def noise_block(name, core):
    drawn = re.search(DRAWN, name)
    if drawn:
        if drawn[1] not in core:
            raise MeasureError(f"{name}: the run's pepdbl_core has no {drawn[1]}")
        rules, text = NOISE_NETS, core[drawn[1]]
    else:
        rules, text = NOISE_NAMES, name
    for block, pattern in rules:
        if re.search(pattern, text):
            return block
    raise MeasureError(f"no block holds the noise of {name} ({text})")


def noise_shares(folder, phase, onoise):
    path = folder / "contributions.txt"
    phases, names, values = read_contributions(path)
    if len(phases) != len(phase) or not np.allclose(phases, phase, rtol=1e-5, atol=0):
        raise MeasureError(f"{path} holds other LO phases than noise.txt")
    if "onoise_spectrum" not in names:
        raise MeasureError(f"{path} has no onoise_spectrum")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds NaN or infinite values")
    total = values[:, names.index("onoise_spectrum")]
    if not np.allclose(total, onoise, rtol=1e-5, atol=0):
        raise MeasureError(f"{path}: onoise_spectrum is not the onoise of noise.txt")

    # a device's generators follow its total as NAME_GENERATOR; the totals alone add up
    sources = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in sources if not any(name.startswith(other + "_") for other in sources)]
    power = values[:, [names.index(name) for name in devices]] ** 2
    if not np.allclose(power.sum(axis=1), total ** 2, rtol=1e-6, atol=0):
        raise MeasureError(f"{path}: the devices' noise does not add up to onoise_spectrum")

    core = {}
    if any(re.search(DRAWN, name) for name in devices):
        core = core_devices(folder / "cells.spice")
    shares = {block: 0.0 for block, _ in NOISE_NAMES} | {"dummy": 0.0}
    for name, column in zip(devices, power.T):
        shares[noise_block(name.removeprefix("onoise_"), core)] += np.mean(column) / np.mean(total ** 2)

    # a dummy has every terminal on one net, so its noise cannot reach the output
    if shares.pop("dummy") > 1e-12:
        raise MeasureError(f"{path}: the drawn core's dummies add noise")
    return shares


# i/q pair

IQ_COLUMNS = ["rfp", "rfn", "ifip", "ifin", "ifqp", "ifqn", "vrefi", "vrefq"]


def iq(args):
    frf = rf_frequency(args)
    wave = load_wave(run_folder(args), IQ_COLUMNS)
    return iq_figures(wave, frf, lo_frequency(args, frf)), []


def iq_figures(wave, frf, f_lo):
    f_if = frf - 2 * f_lo
    if f_if == 0:
        raise MeasureError(f"RF {frf:.9g} Hz sits on 2xLO; there is no IF")
    # with q's 2xlo 90 deg behind i's, a tone above 2xlo turns clockwise in z = i + jq
    side = 1 if f_if > 0 else -1
    f_if = abs(f_if)

    rf = tone_bins(wave["rfp"] - wave["rfn"], frf)[1]
    i, q = wave["ifip"] - wave["ifin"], wave["ifqp"] - wave["ifqn"]
    i_if, q_if = tone_bins(i, f_if)[1], tone_bins(q, f_if)[1]
    if rf == 0:
        raise MeasureError(f"no RF tone at {frf:.9g} Hz across rfp and rfn")
    if i_if == 0:
        raise MeasureError(f"no IF tone at {f_if:.9g} Hz across ifip and ifin")

    z = i + 1j * q
    wanted = abs(tone_bins(z, -side * f_if)[1])
    image = floored_bin(z, side * f_if, "image")
    ratio = q_if / i_if
    return [
        ("irr_db", 20 * np.log10(wanted / image)),
        ("iq_phase_deg", side * np.degrees(np.angle(ratio * np.exp(-0.5j * np.pi * side)))),
        ("iq_gain_db", 20 * np.log10(abs(ratio))),
        ("cg_i_db", 20 * np.log10(abs(i_if) / abs(rf))),
        ("cg_q_db", 20 * np.log10(abs(q_if) / abs(rf))),
        ("vref_i_2lo_mv", 1e3 * abs(tone_bins(wave["vrefi"], 2 * f_lo)[1])),
        ("vref_q_2lo_mv", 1e3 * abs(tone_bins(wave["vrefq"], 2 * f_lo)[1])),
    ]


# loop gain

LO_BAND = ((2.3e9 - F_IF) / 2, (5.8e9 - F_IF) / 2)
LOOP_COLUMNS = ["frequency", "v_voltage_re", "v_voltage_im", "i_voltage_re", "i_voltage_im",
                "v_current_re", "v_current_im", "i_current_re", "i_current_im"]


def loop_gain(columns):
    # Tian's return ratio from two runs: an ac voltage in the probe, then an ac current
    # into the probe's positive node; v is that node's voltage, i the probe's current
    def complex_column(name):
        return columns[f"{name}_re"] + 1j * columns[f"{name}_im"]

    v_voltage, i_voltage = complex_column("v_voltage"), complex_column("i_voltage")
    v_current, i_current = complex_column("v_current"), complex_column("i_current")
    d = 2 * (i_voltage * v_current - v_voltage * i_current) + v_voltage + i_current
    if np.any(d == 1):
        raise MeasureError("the two injections give an infinite loop gain")
    return d / (1 - d)


def crossings(values, level):
    # each step where values pass level, with the fraction of the step taken
    found = []
    for k in range(len(values) - 1):
        if (values[k] >= level) != (values[k + 1] >= level):
            found.append((k, (level - values[k]) / (values[k + 1] - values[k])))
    return found


def at_crossing(values, k, fraction):
    return values[k] + fraction * (values[k + 1] - values[k])


def stability_margins(frequency, gain):
    if len(frequency) < 2 or not np.all(frequency > 0) or not np.all(np.diff(frequency) > 0):
        raise MeasureError("loop frequencies must be positive and increasing")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("loop gain is zero or not finite")

    log_f = np.log10(frequency)
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase_deg[0]) >= 90:
        raise MeasureError(
            f"loop gain at {frequency[0]:.4g} Hz has {phase_deg[0]:.1f} deg of phase: "
            f"not a negative-feedback loop, or the probe is reversed")
    if magnitude_db[-1] >= 0:
        raise MeasureError(f"loop gain is still {magnitude_db[-1]:.2f} dB at {frequency[-1]:.4g} Hz, "
                           f"the end of the sweep")

    unity = crossings(magnitude_db, 0.0)
    if not unity:
        raise MeasureError(f"loop gain never crosses unity between {frequency[0]:.4g} and "
                           f"{frequency[-1]:.4g} Hz")
    margins = [(180 + at_crossing(phase_deg, k, t), 10 ** at_crossing(log_f, k, t)) for k, t in unity]
    phase_margin, crossover = min(margins)
    figures = [("pm_deg", phase_margin), ("crossover_ghz", crossover / 1e9)]

    # loop gain at the edges of the lo band
    for f_lo in LO_BAND:
        if not frequency[0] <= f_lo <= frequency[-1]:
            raise MeasureError(f"the sweep does not reach the LO at {f_lo:.4g} Hz")
        name = f"loop_gain_{f_lo / 1e9:.2f}_db".replace(".", "g")
        figures.append((name, np.interp(np.log10(f_lo), log_f, magnitude_db)))

    # the phase passes -180 deg, modulo 360, wherever (phase + 180) / 360 passes an integer
    turns = (phase_deg + 180) / 360
    gain_margins = []
    for level in range(int(np.floor(turns.min())), int(np.floor(turns.max())) + 1):
        gain_margins += [-at_crossing(magnitude_db, k, t) for k, t in crossings(turns, level)]
    if gain_margins:
        return figures + [("gm_db", min(gain_margins))], []
    nearest = np.argmin(phase_deg)
    return figures, [f"the loop phase never reaches -180 deg up to {frequency[-1] / 1e9:g} GHz, so gm_db has "
                     f"no value; it comes nearest at {frequency[nearest] / 1e9:.3g} GHz, "
                     f"{phase_deg[nearest]:.1f} deg at {magnitude_db[nearest]:.1f} dB"]


def stab(args):
    columns = read_columns(run_folder(args) / "loop.txt", LOOP_COLUMNS)
    return stability_margins(columns["frequency"], loop_gain(columns))


BENCHES = {"conv": conv, "leak": leak, "supply": supply, "current": current, "noise": noise, "stab": stab, "iq": iq,
           "match": match}


# settings

def run_folder(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or pass --dir")
    return Path(folder)


def number_setting(value, name):
    try:
        number = float(value)
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not a finite number: {value!r}")
    return number


def frequency_setting(value, name, option):
    if not value:
        raise MeasureError(f"no {name} frequency: set SIGNOFF_{option.upper()} or pass --{option}")
    frequency = number_setting(value, f"{name} frequency")
    check_grid(frequency)
    return frequency


def rf_frequency(args):
    return frequency_setting(args.frf or os.environ.get("SIGNOFF_FRF"), "RF", "frf")


def lo_frequency(args, frf):
    # a bench that holds the lo sets flo; otherwise the lo sits 20 MHz below half the rf
    value = args.flo or os.environ.get("SIGNOFF_FLO")
    return frequency_setting(value, "LO", "flo") if value else (frf - F_IF) / 2


def pair_setting(args):
    value = args.pair or os.environ.get("SIGNOFF_PAIR") or "0"
    pair = number_setting(value, "pair")
    if pair not in (0, 1):
        raise MeasureError(f"pair is 0 or 1, not {value!r}")
    return pair == 1


def temperature_kelvin(args):
    value = args.temp or os.environ.get("SIGNOFF_TEMP") or "27"
    kelvin = number_setting(value, "temperature") + 273.15
    if kelvin <= 0:
        raise MeasureError(f"temperature {value} C is below absolute zero")
    return kelvin


# main

def folder_parser(prog, description, name, choices):
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument(name, choices=choices)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--frf", help="RF frequency in Hz (default: $SIGNOFF_FRF)")
    return parser


def main(argv=None):
    parser = folder_parser("python3 -m pepdbl.measure", "Read the figures of one pepdbl bench from its run folder.",
                           "bench", BENCHES)
    parser.add_argument("--temp", help="simulation temperature in C (default: $SIGNOFF_TEMP, else 27)")
    parser.add_argument("--flo", help="LO frequency in Hz, iq only (default: $SIGNOFF_FLO, else (frf - 20 MHz)/2)")
    parser.add_argument("--pair", help="1 where the I/Q pair ran, supply only (default: $SIGNOFF_PAIR, else 0)")
    args = parser.parse_args(argv)
    return report(f"measure {args.bench}", lambda: BENCHES[args.bench](args))


def report(label, compute):
    # nothing is printed unless every figure is finite
    try:
        with np.errstate(all="ignore"):
            figures, notes = compute()
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite ({value})")
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {float(value):.4f}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
