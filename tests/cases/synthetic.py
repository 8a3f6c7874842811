#----------------------------------------------------------------------
# synthetic.py  known-answer converter records for the tests
#----------------------------------------------------------------------
import numpy as np

from allot.waves import Record

VDD = 1.2
PERIOD = 10e-9
STEP = 5e-12
EDGE = 20e-12


def square(time, rises, width):
    """0/VDD wave, high for width after each rise, with EDGE ramps."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / EDGE, 0, 1)
        down = np.clip((time - rise - width) / EDGE, 0, 1)
        wave += up - down
    return VDD * np.clip(wave, 0, 1)


def level(time, changes, initial=0.0):
    """Step wave: changes is a list of (time, new level in volts)."""
    wave = np.full_like(time, initial)
    for instant, value in changes:
        wave[time >= instant] = value
    return wave


def converter_record(codes, cal_cycles=2, rings=None, extra_line_edges=(), dropped_line_edges=(),
                     supply_current=1e-3, vcm_current=0.0, sum_offset=0.0):
    """A record with CAL high for cal_cycles, then one code a CLKA cycle.

    codes[i] is the thermometer code presented at the i-th CLKA rise after CAL
    falls.  rings maps k to a ring period, each ring enabled in its own window
    during calibration.
    """
    rings = rings or {}
    ring_window = 60e-9
    cal_time = max(cal_cycles * PERIOD, (len(rings) + 1) * ring_window)
    cal_time = np.ceil(cal_time / PERIOD) * PERIOD + PERIOD / 2
    stop = cal_time + (len(codes) + 1) * PERIOD
    time = np.arange(0, stop, STEP)
    clka_rises = np.arange(0, stop - PERIOD / 2, PERIOD)
    conversion_rises = clka_rises[clka_rises > cal_time][: len(codes)]

    columns = {"v(vdd)": np.full_like(time, VDD), "v(vcm)": np.full_like(time, VDD / 2)}
    columns["v(clka)"] = square(time, clka_rises, PERIOD / 2)
    columns["v(cal)"] = level(time, [(cal_time, 0.0)], initial=VDD)

    line_rises = [rise + 1e-9 for i, rise in enumerate(conversion_rises) if i not in dropped_line_edges]
    line_rises += [conversion_rises[i] + 3e-9 for i in extra_line_edges]
    columns["v(xdut.cka_d)"] = square(time, sorted(line_rises), 0.5e-9)

    for k in range(1, 8):
        # each code is set up half a cycle before the rise that samples it
        changes = [(rise - PERIOD / 2, VDD if code >= k else 0.0) for rise, code in zip(conversion_rises, codes)]
        columns[f"v(therm{k})"] = level(time, changes)

    ring_en = []
    ring_out = np.zeros_like(time)
    cal_sel = {k: [] for k in range(1, 8)}
    for slot, (k, period) in enumerate(sorted(rings.items())):
        start = 5e-9 + slot * ring_window
        end = start + ring_window - 10e-9
        ring_en.append((start, end))
        if k:
            cal_sel[k] += [(start - 2e-9, VDD), (end + 2e-9, 0.0)]
        rises = np.arange(start + 0.3e-9, end - period, period)
        ring_out += square(time, rises, period / 2)
    columns["v(ring_out)"] = ring_out
    columns["v(ring_en)"] = level(time, [change for start, end in ring_en for change in ((start, VDD), (end, 0.0))])
    for k in range(1, 8):
        columns[f"v(cal_sel{k})"] = level(time, cal_sel[k])

    columns["v(xdut.sump)"] = np.full_like(time, VDD / 2 + sum_offset)
    columns["v(xdut.sumn)"] = np.full_like(time, VDD / 2 + sum_offset)
    columns["v(vrefp)"] = np.full_like(time, 0.76)
    columns["v(vrefn)"] = np.full_like(time, 0.44)
    columns["i(vvdd)"] = np.full_like(time, -supply_current)
    columns["i(vrefp)"] = np.full_like(time, -10e-6)
    columns["i(vrefn)"] = np.full_like(time, 10e-6)
    columns["i(vvcm)"] = np.full_like(time, vcm_current)
    return Record(time, columns)


def write_wrdata(record, path):
    names = list(record.columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for i in range(len(record.time)):
            handle.write(" ".join(f"{x:.7e}" for x in [record.time[i]] + [record.columns[n][i] for n in names]) + "\n")
