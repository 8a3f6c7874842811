#----------------------------------------------------------------------
# waveplot.py  integrator, summing nodes and codes of a run
#----------------------------------------------------------------------
"""Plot the nodes that show whether the loop works inside its range.

    python3 -m allot.waveplot RECORD IMAGE [START_NS END_NS]

RECORD is a loop or accuracy record.  The plot holds OUTP and OUTN,
OUTP - OUTN against the flash thresholds, the summing nodes, and the code
with CLKA.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from allot import converter  # noqa: E402
from allot.waves import read_wrdata  # noqa: E402


def plot(record, image, start=None, end=None):
    time = record.time * 1e9
    start = time[0] if start is None else start
    end = time[-1] if end is None else end
    shown = (time >= start) & (time <= end)
    if shown.sum() < 2:
        raise ValueError(f"no points between {start} and {end} ns")
    half = converter.supply(record) / 2
    lsb = (record["v(vrefp)"] - record["v(vrefn)"]) / 4
    code = sum((record[name] > half).astype(int) for name in converter.THERM)

    figure, axes = plt.subplots(4, 1, figsize=(10, 8), sharex=True)
    axes[0].plot(time[shown], record["v(xdut.outp)"][shown], label="OUTP")
    axes[0].plot(time[shown], record["v(xdut.outn)"][shown], label="OUTN")
    axes[0].set_ylabel("V")

    axes[1].plot(time[shown], 1e3 * (record["v(xdut.outp)"] - record["v(xdut.outn)"])[shown], label="OUTP - OUTN")
    for k in range(1, 8):
        axes[1].plot(time[shown], 1e3 * (k - 4) * lsb[shown], color="gray", linewidth=0.5)
    axes[1].set_ylabel("mV")

    # the accuracy record leaves the summing nodes out
    for name, label in (("v(xdut.sump)", "SUMP"), ("v(xdut.sumn)", "SUMN")):
        if name in record:
            axes[2].plot(time[shown], record[name][shown], label=label)
    axes[2].plot(time[shown], record["v(vcm)"][shown], label="VCM", linewidth=0.5)
    axes[2].set_ylabel("V")

    axes[3].plot(time[shown], code[shown], label="THERM ones")
    axes[3].plot(time[shown], 7 * record[converter.CLKA][shown] / (2 * half), linewidth=0.5, label="CLKA")
    axes[3].set_xlabel("ns")

    for axis in axes:
        axis.legend(loc="upper right", fontsize="small")
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image, dpi=72)
    plt.close(figure)


def main(argv):
    if len(argv) not in (3, 5):
        print(__doc__, file=sys.stderr)
        return 2
    window = [float(value) for value in argv[3:5]] or [None, None]
    plot(read_wrdata(argv[1]), argv[2], *window)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
