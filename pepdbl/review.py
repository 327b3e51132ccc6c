import sys

import numpy as np

from pepdbl.measure import (F_IF, MeasureError, folder_parser, load_wave, read_columns, read_table, report, rf_frequency,
                            run_folder, tone_bins)

# each phase's upward peak must clear VREF - VGQ by this much to switch the quad
SWITCH_MARGIN = 0.1

# lo powers of the iq_angle bench, dBm available
LO_POWERS = (0, 4, 8)
NOMINAL_PLO = 4


def lo_drive(args):
    frf = rf_frequency(args)
    f_lo = (frf - F_IF) / 2
    wave = load_wave(run_folder(args), ["gp", "gn", "vref", "vgq"])
    gate_p, gate_n = wave["gp"][1], wave["gn"][1]

    peak_p = np.max(gate_p) - np.mean(gate_p)
    peak_n = np.max(gate_n) - np.mean(gate_n)
    offset = np.mean(wave["vref"][1] - wave["vgq"][1])

    fundamental_p = tone_bins(wave["gp"], f_lo)[1]
    fundamental_n = tone_bins(wave["gn"], f_lo)[1]
    if fundamental_p == 0 or fundamental_n == 0:
        raise MeasureError(f"no LO at {f_lo:.9g} Hz on a quad gate")
    balance = 20 * np.log10(abs(fundamental_p) / abs(fundamental_n))
    phase_error = 180 - abs(np.degrees(np.angle(fundamental_p / fundamental_n)))

    harmonics = []
    for name, fundamental in (("gp", fundamental_p), ("gn", fundamental_n)):
        for order in (2, 3):
            harmonics.append(abs(tone_bins(wave[name], order * f_lo)[1]) / abs(fundamental))

    return [
        ("lo_peak_p_v", peak_p),
        ("lo_peak_n_v", peak_n),
        ("vref_vgq_v", offset),
        ("lo_peak_margin_v", min(peak_p, peak_n) - (offset + SWITCH_MARGIN)),
        ("lo_balance_db", balance),
        ("lo_phase_error_deg", phase_error),
        ("lo_harmonic_pct", 100 * max(harmonics)),
        ("duty_ratio", offset / min(peak_p, peak_n)),
    ]


def headroom(args):
    folder = run_folder(args)
    names = read_table(folder / "wave.txt")[0]
    devices = [name[len("vds_"):] for name in names if name.startswith("vds_")]
    if not devices:
        raise MeasureError(f"{folder / 'wave.txt'} names no vds_ column")
    wave = load_wave(folder, [f"{kind}_{device}" for device in devices for kind in ("vds", "vdss")])

    # |vds| serves both polarities: a PMOS has negative vds and positive vdss
    figures = [(f"sat_margin_{device}_v", np.min(np.abs(wave[f"vds_{device}"]) - wave[f"vdss_{device}"]))
               for device in devices]
    return figures + [("sat_margin_worst_v", min(value for _, value in figures))]


def iq_lo_drive(args):
    # the pair's lo path: each quad gate against its core's vref - vgq, the gates' common
    # mode, the polyphase's output, each core's vref at 2xlo, i against q at the gates,
    # and the i buffer's delay from the interpolator to the gates
    frf = rf_frequency(args)
    f_lo = (frf - F_IF) / 2
    wave = load_wave(run_folder(args), ["lop", "lon", "p0", "p1", "p2", "p3", "ringi", "ringib", "gip", "gin",
                                        "gqp", "gqn", "vrefi", "vgqi", "vrefq", "vgqq"])
    bins = {name: tone_bins(values, f_lo)[1] for name, values in wave.items()}

    peaks, margins = [], []
    for gate, (vref, vgq) in (("gip", ("vrefi", "vgqi")), ("gin", ("vrefi", "vgqi")),
                              ("gqp", ("vrefq", "vgqq")), ("gqn", ("vrefq", "vgqq"))):
        peak = np.max(wave[gate][1]) - np.mean(wave[gate][1])
        peaks.append(peak)
        margins.append(peak - (np.mean(wave[vref][1] - wave[vgq][1]) + SWITCH_MARGIN))

    i_gate, q_gate = bins["gip"] - bins["gin"], bins["gqp"] - bins["gqn"]
    if i_gate == 0 or q_gate == 0:
        raise MeasureError(f"no LO at {f_lo:.9g} Hz across a core's gates")
    common = max(abs(bins["gip"] + bins["gin"]) / abs(i_gate), abs(bins["gqp"] + bins["gqn"]) / abs(q_gate))
    a, b = bins["p0"] - bins["p2"], bins["p1"] - bins["p3"]
    ring = bins["ringi"] - bins["ringib"]
    delay = -np.angle(i_gate / ring) / (2 * np.pi * f_lo)

    return [
        ("gate_margin_v", min(margins)),
        ("gate_peak_v", min(peaks)),
        ("gate_cm_pct", 100 * common),
        ("gate_fund_i_v", abs(i_gate) / 2),
        ("gate_iq_2lo_deg", gate_angle({gate: wave[gate] for gate in ("gip", "gin", "gqp", "gqn")}, f_lo)),
        ("gate_iq_gain_db", 20 * np.log10(abs(q_gate) / abs(i_gate))),
        ("poly_ratio_db", 20 * np.log10(abs(a) / abs(b))),
        ("poly_angle_deg", np.degrees(np.angle(a / b))),
        ("vref_2lo_mv", 1e3 * max(abs(tone_bins(wave["vrefi"], 2 * f_lo)[1]), abs(tone_bins(wave["vrefq"], 2 * f_lo)[1]))),
        ("buffer_delay_ps", 1e12 * (delay % (1 / f_lo))),
    ]


def gate_angle(wave, f_lo):
    # q lags i by 45 deg at the lo; its error counts twice at 2xlo
    bins = {name: tone_bins(values, f_lo)[1] for name, values in wave.items()}
    i_gate, q_gate = bins["gip"] - bins["gin"], bins["gqp"] - bins["gqn"]
    if i_gate == 0 or q_gate == 0:
        raise MeasureError(f"no LO at {f_lo:.9g} Hz across a core's gates")
    return 2 * (-np.degrees(np.angle(q_gate / i_gate)) - 45)


def iq_angle(args):
    # the gates' i/q angle at 0 and +8 dBm of lo against its value at +4 dBm
    frf = rf_frequency(args)
    f_lo = (frf - F_IF) / 2
    folder = run_folder(args)
    angles = {}
    for power in LO_POWERS:
        wave = load_wave(folder, ["gip", "gin", "gqp", "gqn"], name=f"wave_plo{power}.txt")
        angles[power] = gate_angle(wave, f_lo)
    moves = [angles[power] - angles[NOMINAL_PLO] for power in LO_POWERS if power != NOMINAL_PLO]
    return [
        ("gate_iq_2lo_deg", angles[NOMINAL_PLO]),
        ("iq_angle_plo_deg", max(moves, key=abs)),
    ]


POLY_POINTS = (1.14e9, 1.74e9, 2.89e9)


def polyphase(args):
    # p0 - p180 against p90 - p270 at the band's lo points, each the worst by magnitude
    path = run_folder(args) / "poly.txt"
    columns = read_columns(path, ["frequency", "p0_re", "p0_im", "p90_re", "p90_im"])
    ratios = []
    for f in POLY_POINTS:
        rows = np.flatnonzero(np.abs(columns["frequency"] - f) < 1.0)
        if len(rows) != 1:
            raise MeasureError(f"{path} has no single row at {f:.9g} Hz")
        row = rows[0]
        p0 = columns["p0_re"][row] + 1j * columns["p0_im"][row]
        p90 = columns["p90_re"][row] + 1j * columns["p90_im"][row]
        if p0 == 0 or p90 == 0:
            raise MeasureError(f"no polyphase output at {f:.9g} Hz")
        ratios.append(p0 / p90)
    return [
        ("poly_balance_db", max((20 * np.log10(abs(ratio)) for ratio in ratios), key=abs)),
        ("poly_balance_deg", max((np.degrees(np.angle(ratio)) - 90 for ratio in ratios), key=abs)),
    ]


CHECKS = {"lo": lo_drive, "headroom": headroom, "iqlo": iq_lo_drive, "angle": iq_angle, "poly": polyphase}


def main(argv=None):
    parser = folder_parser("python3 -m pepdbl.review", "Read the design-review figures of one run folder.",
                           "check", CHECKS)
    args = parser.parse_args(argv)
    return report(f"review {args.check}", lambda: (CHECKS[args.check](args), []))


if __name__ == "__main__":
    sys.exit(main())
