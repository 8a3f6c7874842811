#----------------------------------------------------------------------
# report.py  figures of the loop and accuracy benches
#----------------------------------------------------------------------
"""Post-processing of the whole-converter benches.

    python3 -m allot.report loop RECORD
    python3 -m allot.report accuracy RECORD

RECORD defaults to the bench's record in $SIGNOFF_DIR.  Figures are printed
as 'name = value' lines, and any fault in the record exits non-zero.  The
accuracy bench's true skew is $SIGNOFF_SKEW when a sweep sets it, and the
deck's own 200 ps otherwise.
"""

import os
import sys

from allot import calibration, converter
from allot.waves import read_wrdata, time_mean

SKEW_ACCURACY = 200e-12
POWER_SOURCES = {"vvdd": "v(vdd)", "vrefp": "v(vrefp)", "vrefn": "v(vrefn)", "vvcm": "v(vcm)"}


def flash_figures(errors, peak, worst):
    return {"flash_errors": errors, "int_peak_mv": peak * 1e3, "flash_worst_mv": worst * 1e3}


def loop_figures(record):
    # The loop settles within four cycles from the integrator reset at every corner.
    edges = converter.conversion_edges(record, settling=converter.LOOP_SETTLING_CYCLES)
    code = converter.mean_code(record, edges)
    extra, missing = converter.edge_count_errors(record, edges)
    period = converter.cycle_period(edges)
    common = (record["v(xdut.sump)"] + record["v(xdut.sumn)"]) / 2 - record["v(vcm)"]
    common = time_mean(record.time, common, edges[-1], edges[-1] + period)
    figures = {
        "mean_code": code,
        "code_offset": code - 3.5,
        "abs_code_offset": abs(code - 3.5),
        "extra_edges": extra,
        "missing_edges": missing,
        "sum_cm_abs_mv": abs(common) * 1e3,
    }
    figures.update(flash_figures(*converter.flash_check(record, edges)))
    return figures


def accuracy_figures(record, true_skew=SKEW_ACCURACY):
    """Figures of one record holding the rings, the zero step and the conversion."""
    return window_figures(record, converter.zero_edges(record), record, converter.conversion_edges(record),
                          converter.cell_delays(record), true_skew)


def window_figures(zero_record, zero_edges, record, edges, delays, true_skew=SKEW_ACCURACY):
    """Accuracy figures from the zero-step and conversion windows and the cell delays.

    The two windows may come from one record or from two; power is taken over
    the conversion window.
    """
    # skew against the zero step and against half the line
    inserted = converter.insertion_counts(record, edges)
    zero_inserted = converter.insertion_counts(zero_record, zero_edges)
    skew = calibration.zeroed_skew(inserted, len(edges), zero_inserted, len(zero_edges), delays)
    nozero = calibration.calibrated_skew(inserted, len(edges), delays)
    zero = calibration.calibrated_skew(zero_inserted, len(zero_edges), delays)

    period = converter.cycle_period(edges)
    power, _ = converter.source_power(record, POWER_SOURCES, edges[0], edges[-1] + period)

    # flash over both counted windows
    zero_flash = converter.flash_check(zero_record, zero_edges)
    flash = converter.flash_check(record, edges)

    figures = {
        "mean_code": converter.mean_code(record, edges),
        "zero_mean_code": converter.mean_code(zero_record, zero_edges),
        "skew_ps": skew * 1e12,
        "error_ps": abs(skew - true_skew) * 1e12,
        "skew_nozero_ps": nozero * 1e12,
        "zero_ps": zero * 1e12,
        "power_mw": power * 1e3,
    }
    figures.update(flash_figures(zero_flash[0] + flash[0], max(zero_flash[1], flash[1]),
                                 max(zero_flash[2], flash[2])))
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
    options = {}
    if bench == "accuracy" and "SIGNOFF_SKEW" in os.environ:
        options["true_skew"] = float(os.environ["SIGNOFF_SKEW"])
    for name, value in BENCHES[bench](read_wrdata(path), **options).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
