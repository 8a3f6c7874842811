#----------------------------------------------------------------------
# ring_pull.py  calibration rings, clocks running against held
#----------------------------------------------------------------------
"""Command bench of the ring_pull row.

    python3 -m allot.ring_pull

Each of the eight calibration rings runs twice in allot_core at the corner of
sign-off (benches/accuracy/ring.sp): with CLKA and CLKB running, as the
product calibrates, and with both held low.  Every run is one ngspice thread
in its own folder, eight at a time, at reltol 1e-4, because at 1e-3 the
period of one ring at slow_cold moved by up to 2 ps with the time steps
alone.  At that tolerance every ring at slow_cold moved by the same 0.2 to
0.3 ps, so a window of four CLKA cycles is enough.  pull_pct is the largest
change of any tau_k = (P_k - P_0) / 2 between the two, as a share of the
held tau_k.
"""

import sys
from concurrent.futures import ThreadPoolExecutor

from allot import accuracy, converter, spice

WINDOW = 40e-9

# Eight at a time, so that the sixteen transients of a corner do not crowd
# out the accuracy transients, the longest runs of sign-off, that share the
# cores with them.
WORKERS = 8


def main():
    folder, header, netlist = spice.environment()
    with ThreadPoolExecutor(WORKERS) as pool:
        running = accuracy.ring_periods(pool, folder, header, netlist, clocks=1, prefix="running", fine=1,
                                       window=WINDOW)
        held = accuracy.ring_periods(pool, folder, header, netlist, clocks=0, prefix="held", fine=1,
                                    window=WINDOW)
        running = [ring.result() for ring in running]
        held = [ring.result() for ring in held]

    pull, cell = converter.ring_pull(running, held)
    figures = {"pull_pct": pull * 100, "pull_cell": cell}
    for k, (on, off) in enumerate(zip(running, held)):
        figures[f"ring{k}_running_ps"] = on * 1e12
        figures[f"ring{k}_held_ps"] = off * 1e12
    return figures


if __name__ == "__main__":
    sys.exit(spice.command("ring_pull", main))
