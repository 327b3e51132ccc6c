import os
import sys

import numpy as np

from pepdbl.measure import (F_IF, R_DIFF, MeasureError, conversion_gain, folder_parser, frequency_setting,
                            leaked_power, load_wave, lo_input_power, report, rf_frequency, run_folder, tone_bins)


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def input_match(v, i):
    # v and i are the differential voltage and current at the rf pins, as phasors;
    # the waves are referred to the 100 ohm of the source, so the incident one
    # carries the source's available power
    if v == 0 or i == 0:
        raise MeasureError("no RF tone in the voltage or the current at the RF pins")
    incident = (v + R_DIFF * i) / 2
    reflected = (v - R_DIFF * i) / 2
    return reflected / incident, v / i, abs(incident) ** 2 / (2 * R_DIFF)


def ports(args):
    frf = rf_frequency(args)
    f_lo = (frf - F_IF) / 2
    wave = load_wave(run_folder(args), ["rfp", "rfn", "rfp_i", "rfn_i", "lo", "lo_i", "ifp", "ifn"])

    v = tone_bins(wave["rfp"] - wave["rfn"], frf)[1]
    i = tone_bins((wave["rfp_i"] - wave["rfn_i"]) / 2, frf)[1]
    gamma, impedance, p_rf = input_match(v, i)

    p_lo = lo_input_power(wave, f_lo)
    if_diff = wave["ifp"] - wave["ifn"]

    return [
        ("s11_db", 20 * np.log10(abs(gamma))),
        ("zin_re_ohm", impedance.real),
        ("zin_im_ohm", impedance.imag),
        ("p_rf_dbm", dbm(p_rf)),
        ("p_lo_dbm", dbm(p_lo)),
        ("iso_rf_if_db", 10 * np.log10(p_rf / leaked_power(if_diff, frf, "if differential"))),
        ("iso_lo_if_db", 10 * np.log10(p_lo / leaked_power(if_diff, f_lo, "if differential"))),
        ("iso_2lo_if_db", 10 * np.log10(p_lo / leaked_power(if_diff, 2 * f_lo, "if differential"))),
    ]


def lo_frequency(args):
    return frequency_setting(args.flo or os.environ.get("SIGNOFF_FLO"), "LO", "flo")


def if_bandwidth(args):
    frf = rf_frequency(args)
    flo = lo_frequency(args)
    f_if = frf - 2 * flo
    if not f_if > 0:
        raise MeasureError(f"RF {frf:.9g} Hz is not above 2xLO {2 * flo:.9g} Hz")
    gain, settle = conversion_gain(run_folder(args), frf, f_if)
    return [("f_if_mhz", f_if / 1e6), ("cg_db", 20 * np.log10(gain)), ("cg_settle_db", 20 * np.log10(settle))]


BENCHES = {"ports": ports, "ifbw": if_bandwidth}


def main(argv=None):
    parser = folder_parser("python3 -m pepdbl.datasheet", "Read the datasheet figures of one run folder.",
                           "bench", BENCHES)
    parser.add_argument("--flo", help="LO frequency in Hz, ifbw only (default: $SIGNOFF_FLO)")
    args = parser.parse_args(argv)
    return report(f"datasheet {args.bench}", lambda: (BENCHES[args.bench](args), []))


if __name__ == "__main__":
    sys.exit(main())
