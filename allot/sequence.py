#----------------------------------------------------------------------
# sequence.py  allot_ctrl in the loop, counts against the waveform
#----------------------------------------------------------------------
"""Command bench of the count rows.

    python3 -m allot.sequence

benches/sequence/sequence.sp runs allot_core on the corner and cells of
sign-off with allot_ctrl through d_cosim, set by its host to the shortest
registers: a gate of 2 cycles, two-ring mode, 4 ignored cycles and windows
of 4.  Every stored ring count is held exactly against the RING_OUT edges
between the gate edges resampled in the ring domain, and every n_k and n0_k
against THERM sampled in the record.
"""

import os
import sys

from allot import converter, spice
from allot.waves import read_wrdata

DECK = os.path.join(spice.ROOT, "benches", "sequence", "sequence.sp")
CONTROL_TOP = "sequence_ctrl"
CONTROL_SOURCES = ["benches/sequence/sequence_ctrl.sv", "rtl/*.sv"]
RINGS = (0, 7)


def main():
    folder, header, netlist = spice.environment()
    spice.compile_verilog(folder, CONTROL_TOP, CONTROL_SOURCES, f"{CONTROL_TOP}.vvp")
    spice.run(folder, "sequence", spice.compose(DECK, header, netlist))
    record = read_wrdata(os.path.join(folder, "sequence.txt"))
    counts = converter.read_counts(os.path.join(folder, "counts.txt"))
    figures = converter.sequence_check(record, counts, RINGS)
    for k in RINGS:
        figures[f"m{k}"] = converter.count_value(counts, f"m{k}")
    return figures


if __name__ == "__main__":
    sys.exit(spice.command("sequence", main))
