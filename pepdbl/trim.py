"""The VIQ trim search for one sample at one corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""

import argparse
import os
import sys

from pepdbl.measure import F_IF, IQ_COLUMNS, MeasureError, iq_figures, number_setting, report
from pepdbl.model import BENCHES, ROOT, Bench, command_arguments, command_paths, params

# fixed number of runs: mid-range, one step for the slope, then two secant steps
STEP = 0.15
SECANT_RUNS = 2


def pair_deck(frf, viq):
    base = dict(frf=frf, prf=-30, rfon=1, vtone=0, sym=0, plo=4, pair=1, viq=viq)
    # sources.spice sets its own defaults, so these come after it
    return [f'.include "{BENCHES / "sources.spice"}"', params(**base),
            f'.include "{ROOT / "spice" / "pepdbl_iq.spice"}"',
            "xdut vdd 0 rfp rfn lo ifp ifn ifqp ifqn iref vbal viq pepdbl_iq"]


SAVE = [("rfp", "v(rfp)"), ("rfn", "v(rfn)"), ("ifip", "v(ifp)"), ("ifin", "v(ifn)"),
        ("ifqp", "v(ifqp)"), ("ifqn", "v(ifqn)"),
        ("vrefi", "v(xdut.xcores.vrefi)"), ("vrefq", "v(xdut.xcores.vrefq)")]


def search(bench, frf, vdd):
    f_lo = (frf - F_IF) / 2
    tried = {}

    def run(viq):
        viq = min(max(viq, 0.0), vdd)
        wave = bench.wave(f"viq_{viq:.4f}", pair_deck(frf, viq), SAVE)
        tried[viq] = dict(iq_figures({name: wave[name] for name in IQ_COLUMNS}, frf, f_lo))
        return viq

    middle = run(vdd / 2)
    run(middle + STEP)
    for _ in range(SECANT_RUNS):
        # the two points nearest zero phase error set the next step
        (v1, f1), (v2, f2) = sorted(tried.items(), key=lambda item: abs(item[1]["iq_phase_deg"]))[:2]
        slope = (f1["iq_phase_deg"] - f2["iq_phase_deg"]) / (v1 - v2)
        if slope == 0:
            raise MeasureError("the I/Q phase does not move with VIQ")
        run(v1 - f1["iq_phase_deg"] / slope)

    best = min(tried, key=lambda viq: abs(tried[viq]["iq_phase_deg"]))
    untrimmed, trimmed = tried[middle], tried[best]
    figures = [("viq_trim_v", best), ("viq_offset_mv", 1e3 * (best - middle)),
               ("irr_untrimmed_db", untrimmed["irr_db"]), ("irr_trimmed_db", trimmed["irr_db"]),
               ("iq_phase_untrimmed_deg", untrimmed["iq_phase_deg"]), ("iq_phase_trimmed_deg", trimmed["iq_phase_deg"]),
               ("iq_gain_untrimmed_db", untrimmed["iq_gain_db"]), ("iq_gain_trimmed_db", trimmed["iq_gain_db"])]
    return figures, [f"VIQ searched in {len(tried)} runs from mid-range {middle:.3f} V"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pepdbl.trim",
                                     description="Search VIQ for one sample at one corner; print trimmed and untrimmed figures.")
    command_arguments(parser)
    parser.add_argument("--frf", default=os.environ.get("SIGNOFF_FRF", "5.8e9"), help="RF frequency in Hz")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="supply in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    def compute():
        bench = Bench(*command_paths(args))
        return search(bench, number_setting(args.frf, "RF frequency"), number_setting(args.vdd, "supply"))
    return report("trim", compute)


if __name__ == "__main__":
    sys.exit(main())
