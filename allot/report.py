#----------------------------------------------------------------------
# report.py  figures of the loop and accuracy benches
#----------------------------------------------------------------------
"""Post-processing of the whole-converter benches.

    python3 -m allot.report loop RECORD
    python3 -m allot.report accuracy RECORD

RECORD defaults to the bench's record in $SIGNOFF_DIR.  Figures are printed
as 'name = value' lines, and any fault in the record exits non-zero.
"""

import os
import sys

from allot import converter
from allot.waves import read_wrdata, time_mean

SKEW_ACCURACY = 200e-12
POWER_SOURCES = {"vvdd": "v(vdd)", "vrefp": "v(vrefp)", "vrefn": "v(vrefn)", "vvcm": "v(vcm)"}


def loop_figures(record):
    edges = converter.conversion_edges(record)
    code = converter.mean_code(record, edges)
    extra, missing = converter.edge_count_errors(record, edges)
    period = converter.cycle_period(edges)
    common = (record["v(xdut.sump)"] + record["v(xdut.sumn)"]) / 2 - record["v(vcm)"]
    common = time_mean(record.time, common, edges[-1], edges[-1] + period)
    return {
        "mean_code": code,
        "code_offset": code - 3.5,
        "abs_code_offset": abs(code - 3.5),
        "extra_edges": extra,
        "missing_edges": missing,
        "sum_cm_abs_mv": abs(common) * 1e3,
    }


def accuracy_figures(record):
    edges = converter.conversion_edges(record)
    skew, delays = converter.calibrated_skew(record, edges)
    period = converter.cycle_period(edges)
    power, _ = converter.source_power(record, POWER_SOURCES, edges[0], edges[-1] + period)
    figures = {
        "mean_code": converter.mean_code(record, edges),
        "skew_ps": skew * 1e12,
        "error_ps": abs(skew - SKEW_ACCURACY) * 1e12,
        "power_mw": power * 1e3,
    }
    for k, tau in enumerate(delays, start=1):
        figures[f"tau{k}_ps"] = tau * 1e12
    return figures


BENCHES = {"loop": loop_figures, "accuracy": accuracy_figures}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    bench = argv[1]
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{bench}.txt")
    for name, value in BENCHES[bench](read_wrdata(path)).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
