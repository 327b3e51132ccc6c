import os
import sys

import numpy as np

from pepdbl.measure import (F_IF, MeasureError, conversion_gain, folder_parser, frequency_setting, leaked_power,
                            load_wave, lo_input_power, report, rf_frequency, rf_port, run_folder)


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def ports(args):
    frf = rf_frequency(args)
    f_lo = (frf - F_IF) / 2
    wave = load_wave(run_folder(args), ["rfp", "rfn", "rfp_i", "rfn_i", "lo", "lo_i", "ifp", "ifn"])

    p_rf, match = rf_port(wave, frf)
    p_lo = lo_input_power(wave, f_lo)
    if_diff = wave["ifp"] - wave["ifn"]

    return match + [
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
