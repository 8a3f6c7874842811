#----------------------------------------------------------------------
# pump_charge.py  UP against DN charge of single pump pulses
#----------------------------------------------------------------------
"""Charge of single UP and DN pulses, read from the integrator outputs.

    python3 -m allot.pump_charge [FOLDER]

FOLDER (default $SIGNOFF_DIR) holds what benches/pump_charge.sp wrote: its
log (run.log), with the pulse schedule printed as 'name = value' lines, and
the integrator waveforms (pump_charge.txt).  Figures are printed as
'name = value' lines, and any missing or unreadable input, a step of the
wrong sign or an integrator outside its range exits non-zero.
"""

import os
import sys

import numpy as np

from allot import spice
from allot.noise import read_log
from allot.waves import read_wrdata

SCHEDULE = ("first_ns", "space_ns", "settle_ns", "width1_ps", "width2_ps", "width3_ps", "width4_ps")

# level windows, ns: two before each pulse and two after it has settled
LEVEL = 3.5
GAP = 0.5

# beyond this distance from VCM the op-amp loses gain
OUT_RANGE_MV = 250


def mean_between(time, values, start, stop):
    """Mean of values over [start, stop], the ends interpolated."""
    inside = (time > start) & (time < stop)
    if start < time[0] or stop > time[-1] or inside.sum() < 2:
        raise ValueError(f"no samples between {start:.4g} and {stop:.4g} s")
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    return float(np.trapezoid(levels, points) / (stop - start))


def step(time, vout, start, settle):
    """Settled step of vout across a pulse at start, with the drift removed.

    The outputs drift between pulses (op-amp offset across the common-mode
    resistors, leak), and that drift is not pump charge.  Each level is a
    mean over LEVEL ns; the slope is the mean of the slopes on both sides,
    taken between window centres, and is removed over the distance from the
    last window before the pulse to the first after it.
    """
    span, gap = LEVEL * 1e-9, GAP * 1e-9
    early = mean_between(time, vout, start - 2 * span - 2 * gap, start - span - 2 * gap)
    before = mean_between(time, vout, start - span - gap, start - gap)
    after = mean_between(time, vout, start + settle, start + settle + span)
    late = mean_between(time, vout, start + settle + span + gap, start + settle + 2 * span + gap)
    slope = ((before - early) + (late - after)) / (2 * (span + gap))
    distance = settle + gap + span
    return after - before - slope * distance


def figures(folder):
    schedule = read_log(os.path.join(folder, "run.log"), SCHEDULE)
    record = read_wrdata(os.path.join(folder, "pump_charge.txt"))
    time = record.time
    outp, outn, sump, sumn, vcm = (record[name] for name in ("v(outp)", "v(outn)", "v(sump)", "v(sumn)", "v(vcm)"))
    first, space, settle = (schedule[name] * 1e-9 for name in ("first_ns", "space_ns", "settle_ns"))
    widths = [schedule[f"width{k}_ps"] for k in range(1, 5)]

    # UP of width k at first + 2(k-1) space, DN of the same width one space later
    vout = outp - outn
    result = {}
    worst = 0.0
    for k, width in enumerate(widths):
        up = step(time, vout, first + 2 * k * space, settle) * 1e3
        down = -step(time, vout, first + (2 * k + 1) * space, settle) * 1e3
        if up <= 0 or down <= 0:
            raise ValueError(f"{width:g} ps: step of the wrong sign (UP {up:.4g} mV, DN {-down:.4g} mV)")
        mismatch = 100 * (up - down) / ((up + down) / 2)
        result[f"up_step_{width:g}ps_mv"] = up
        result[f"dn_step_{width:g}ps_mv"] = down
        result[f"mismatch_{width:g}ps_pct"] = mismatch
        worst = max(worst, abs(mismatch))

    # integrator range after CAL
    settled = time >= first - 5e-9
    out_peak = max(np.abs(outp - vcm)[settled].max(), np.abs(outn - vcm)[settled].max()) * 1e3
    sum_peak = max(np.abs(sump - vcm)[settled].max(), np.abs(sumn - vcm)[settled].max()) * 1e3
    if out_peak > OUT_RANGE_MV:
        raise ValueError(f"integrator output {out_peak:.0f} mV from VCM, beyond {OUT_RANGE_MV} mV")
    result["out_peak_mv"] = out_peak
    result["sum_peak_mv"] = sum_peak
    result["charge_mismatch_pct"] = worst
    return result


def main(argv):
    if len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    return spice.command("pump_charge", lambda: figures(folder), (KeyError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
