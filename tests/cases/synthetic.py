#----------------------------------------------------------------------
# synthetic.py  known-answer converter records for the tests
#----------------------------------------------------------------------
import numpy as np

from allot.waves import Record

VDD = 1.2
VCM = VDD / 2
PERIOD = 10e-9
STEP = 5e-12
EDGE = 20e-12
LOGIC_DELAY = 0.2e-9
DECISION = 0.3e-9
INTEGRATION = (0.3e-9, 2.3e-9)
LOOP_COLUMNS = ["v(vdd)", "v(clka)", "v(cal)", "v(xdut.cka_d)", "v(xdut.sump)", "v(xdut.sumn)", "v(vcm)",
                "v(xdut.outp)", "v(xdut.outn)", "v(vrefp)", "v(vrefn)"] + [f"v(therm{k})" for k in range(1, 8)]


def square(time, rises, width):
    """0/VDD wave, high for width after each rise, with EDGE ramps."""
    rises = np.sort(np.asarray(rises, dtype=float))
    if np.any(np.diff(rises) <= width + EDGE):
        raise ValueError("square pulses overlap")
    if len(rises) == 0:
        return np.zeros_like(time)
    index = np.searchsorted(rises, time, side="right") - 1
    since = time - rises[np.maximum(index, 0)]
    wave = np.clip(since / EDGE, 0, 1) - np.clip((since - width) / EDGE, 0, 1)
    return VDD * np.where(index >= 0, wave, 0.0)


def level(time, changes, initial=0.0):
    """Step wave: changes is a list of (time, new level in volts), in time order."""
    instants = np.array([instant for instant, _ in changes], dtype=float)
    values = np.array([initial] + [value for _, value in changes], dtype=float)
    return values[np.searchsorted(instants, time, side="right")]


def thresholds(vrefp=0.76, vrefn=0.44):
    """Flash thresholds th_1 .. th_7 (V) of a ladder."""
    return [(k - 4) * (vrefp - vrefn) / 4 for k in range(1, 8)]


def decided(values, vrefp=0.76, vrefn=0.44):
    """Codes that a perfect flash gives for the integrator outputs values."""
    return [sum(value > th for th in thresholds(vrefp, vrefn)) for value in values]


def converter_record(codes, cal_cycles=2, rings=None, extra_line_edges=(), dropped_line_edges=(),
                     supply_current=1e-3, vcm_current=0.0, sum_offset=0.0, zero_codes=None, zero_delay=0,
                     integrator=None, zero_integrator=None, flips=(), zero_flips=(), vrefp=0.76, vrefn=0.44):
    """A record with CAL high for cal_cycles, then one code a CLKA cycle.

    codes[i] is the thermometer code sampled at the i-th CLKA rise of the
    conversion.  With zero_codes, ZERO rises zero_delay cycles after CAL falls
    (earlier if negative), stays high for the zero_codes and falls before the
    conversion.  integrator gives OUTP - OUTN (V) at the strobe of each code
    and defaults to the middle of the code's ladder interval.  flips lists
    (code index, k) pairs whose THERM_k is inverted.  rings maps k to a ring
    period, each ring enabled in its own window during calibration.
    """
    rings = rings or {}
    ring_window = 60e-9
    lsb = (vrefp - vrefn) / 4

    # cycle plan, rise i at i * PERIOD
    cal_cycle = int(np.ceil(max(cal_cycles * PERIOD, (len(rings) + 1) * ring_window) / PERIOD))
    cal_time = cal_cycle * PERIOD + PERIOD / 2 + LOGIC_DELAY
    first = cal_cycle + 1
    zero_rises = []
    if zero_codes is not None:
        zero_start = max(first, cal_cycle + zero_delay + 1)
        zero_rises = [i * PERIOD for i in range(zero_start, zero_start + len(zero_codes))]
        first = zero_start + len(zero_codes)
    conversion_rises = [i * PERIOD for i in range(first, first + len(codes))]
    last = first + len(codes) - 1
    stop = last * PERIOD + 1.5 * PERIOD
    time = np.arange(0, stop, STEP)
    clka_rises = np.arange(last + 1) * PERIOD

    columns = {"v(vdd)": np.full_like(time, VDD), "v(vcm)": np.full_like(time, VCM)}
    columns["v(clka)"] = square(time, clka_rises, PERIOD / 2)
    columns["v(cal)"] = level(time, [(cal_time, 0.0)], initial=VDD)
    if zero_codes is not None:
        zero_on = (cal_cycle + zero_delay) * PERIOD + PERIOD / 2 + LOGIC_DELAY
        zero_off = zero_rises[-1] + PERIOD / 2 + LOGIC_DELAY if zero_rises else zero_on
        columns["v(zero)"] = level(time, [(zero_on, VDD), (zero_off, 0.0)])

    line_rises = [rise + 1e-9 for rise in zero_rises]
    line_rises += [rise + 1e-9 for i, rise in enumerate(conversion_rises) if i not in dropped_line_edges]
    line_rises += [conversion_rises[i] + 3e-9 for i in extra_line_edges]
    columns["v(xdut.cka_d)"] = square(time, sorted(line_rises), 0.5e-9)

    # decisions, taken at the strobe half a cycle ahead of the rise that samples them
    rises = zero_rises + conversion_rises
    bits = np.array([[int(code >= k) for k in range(1, 8)] for code in list(zero_codes or []) + list(codes)])
    bits = bits.reshape(len(rises), 7)
    for i, k in zero_flips:
        bits[i, k - 1] ^= 1
    for i, k in flips:
        bits[len(zero_rises) + i, k - 1] ^= 1
    for k in range(1, 8):
        changes = [(rise - PERIOD / 2 + DECISION, VDD * bits[i, k - 1]) for i, rise in enumerate(rises)]
        columns[f"v(therm{k})"] = level(time, changes)

    # integrator moves early in the cycle ahead of each strobe, reset during CAL
    if zero_integrator is None:
        zero_integrator = [(code - 3.5) * lsb for code in zero_codes or []]
    if integrator is None:
        integrator = [(code - 3.5) * lsb for code in codes]
    held = list(zero_integrator) + list(integrator)
    knots, values = [0.0], [0.0]
    for rise, value in zip(rises, held):
        knots += [rise - PERIOD + INTEGRATION[0], rise - PERIOD + INTEGRATION[1]]
        values += [values[-1], value]
    output = np.interp(time, knots, values)
    columns["v(xdut.outp)"] = VCM + output / 2
    columns["v(xdut.outn)"] = VCM - output / 2

    ring_en = []
    ring_out = np.zeros_like(time)
    cal_sel = {k: [] for k in range(1, 8)}
    for slot, (k, period) in enumerate(sorted(rings.items())):
        start = 5e-9 + slot * ring_window
        end = start + ring_window - 10e-9
        ring_en.append((start, end))
        if k:
            cal_sel[k] += [(start - 2e-9, VDD), (end + 2e-9, 0.0)]
        ring_out += square(time, np.arange(start + 0.3e-9, end - period, period), period / 2)
    columns["v(ring_out)"] = ring_out
    columns["v(ring_en)"] = level(time, [change for start, end in ring_en for change in ((start, VDD), (end, 0.0))])
    for k in range(1, 8):
        columns[f"v(cal_sel{k})"] = level(time, cal_sel[k])

    columns["v(xdut.sump)"] = np.full_like(time, VCM + sum_offset)
    columns["v(xdut.sumn)"] = np.full_like(time, VCM + sum_offset)
    columns["v(vrefp)"] = np.full_like(time, vrefp)
    columns["v(vrefn)"] = np.full_like(time, vrefn)
    columns["i(vvdd)"] = np.full_like(time, -supply_current)
    columns["i(vrefp)"] = np.full_like(time, -10e-6)
    columns["i(vrefn)"] = np.full_like(time, 10e-6)
    columns["i(vvcm)"] = np.full_like(time, vcm_current)
    return Record(time, columns)


def write_wrdata(record, path, names=None):
    names = names or list(record.columns)
    data = np.column_stack([record.time] + [record[name] for name in names])
    np.savetxt(path, data, fmt="%.7e", header=" ".join(["time"] + names), comments="")
