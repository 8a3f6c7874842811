#----------------------------------------------------------------------
# waves.py  transient records, edges and sampled codes
#----------------------------------------------------------------------
"""Reading of ngspice wrdata records and the timing measures taken on them."""

import numpy as np


class Record:
    """Named columns of one transient, on one time axis."""

    def __init__(self, time, columns):
        self.time = np.asarray(time, dtype=float)
        self.columns = {name: np.asarray(values, dtype=float) for name, values in columns.items()}
        if self.time.ndim != 1 or len(self.time) < 2:
            raise ValueError("a record needs at least two time points")
        if np.any(np.diff(self.time) < 0):
            raise ValueError("record time is not monotonic")
        for name, values in self.columns.items():
            if values.shape != self.time.shape:
                raise ValueError(f"column {name} has {values.shape} points, time has {self.time.shape}")

    def __contains__(self, name):
        return name in self.columns

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise KeyError(f"record has no column {name!r}; it has {sorted(self.columns)}") from None


def read_wrdata(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set."""
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise ValueError(f"{path}: first line is not a wrdata header starting with 'time'")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    names = [name.lower() for name in header[1:]]
    return Record(data[:, 0], {name: data[:, i + 1] for i, name in enumerate(names)})


def crossings(time, values, level, rising=True):
    """Times at which values cross level upward (or downward), interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, values, instants):
    """Values interpolated at the given instants."""
    return np.interp(instants, time, values)


def time_mean(time, values, start, end):
    """Mean of values over [start, end], weighted by time, as steps are uneven."""
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"window {start:.4e} to {end:.4e} s holds fewer than two points")
    span = time[window][-1] - time[window][0]
    return float(np.trapezoid(values[window], time[window]) / span)


def high_windows(time, values, level):
    """(start, end) pairs of the intervals in which values stay above level."""
    starts = list(crossings(time, values, level, rising=True))
    ends = list(crossings(time, values, level, rising=False))
    if values[0] > level:
        starts.insert(0, time[0])
    if values[-1] > level:
        ends.append(time[-1])
    return list(zip(starts, ends))
