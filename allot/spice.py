#----------------------------------------------------------------------
# spice.py  ngspice runs of the command benches
#----------------------------------------------------------------------
"""Decks that a command bench runs on the corner and cells of sign-off.

A command bench gets the corner's models and parameters in $SIGNOFF_HEADER
and the listed cells (the extracted delay_line, opamp, comparator) in
$SIGNOFF_NETLIST, and runs in $SIGNOFF_DIR.  The kit's transistors are
OpenVAF models, which ngspice loads from the .spiceinit that sign-off writes
and names in $SPICE_USERINIT_DIR, with one thread a run.
"""

import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class SpiceError(RuntimeError):
    pass


def environment():
    """(folder, header, netlist) from the sign-off variables; each must exist."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not run by sign-off: {', '.join(missing)} unset")
    folder, header, netlist = (os.environ[name] for name in names)
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise SpiceError(f"{path} does not exist")
    return folder, header, netlist


def header_params(header):
    """The .param lines of the header, which the deck's own defaults must not override."""
    with open(header) as handle:
        return [line.rstrip("\n") for line in handle if line.lower().startswith(".param")]


def compose(deck, header, netlist, extra=()):
    """Text of a runnable deck: title, corner, cells, the bench deck, the corner's parameters again.

    The bench's relative includes are made absolute, so the run may sit in any folder.
    """
    with open(deck) as handle:
        title, *body = handle.read().splitlines()
    base = os.path.dirname(os.path.abspath(deck))

    def absolute(match):
        return f"{match.group(1)}{os.path.normpath(os.path.join(base, match.group(2)))}"

    body = [re.sub(r"^(\.include\s+)(?!/)(\S+)", absolute, line, flags=re.IGNORECASE) for line in body]
    ending = [i for i, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ending:
        raise SpiceError(f"{deck} has no .end line")
    body = body[:ending[-1]]
    lines = [title, f".include {header}", f".include {netlist}", *body, *extra, *header_params(header), ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    """Write NAME.sp in folder and run ngspice on it in batch; raise on any error.

    The CPU seconds of that ngspice process alone go to NAME.cpu, for the
    bench-time table of a run whose transients share the machine.
    """
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(os.path.join(folder, f"{name}.cpu"), "w") as handle:
        handle.write(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}\n")
    with open(log) as handle:
        lines = handle.read().splitlines()
    errors = [line for line in lines if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if process.returncode != 0 or errors:
        raise SpiceError(f"ngspice on {deck} failed (exit {process.returncode}): " + "; ".join(errors[:3]))
    return lines


def compile_verilog(folder, top, sources, output):
    """Icarus build of a d_cosim model in folder; returns the .vvp path."""
    files = []
    for pattern in sources:
        found = sorted(glob.glob(os.path.join(ROOT, pattern)))
        if not found:
            raise SpiceError(f"no Verilog source matches {pattern}")
        files.extend(found)
    path = os.path.join(folder, output)
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", path, *files],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SpiceError(f"iverilog failed on {top}: {result.stderr.strip()}")
    return path


def command(name, main, errors=()):
    """Exit status of a command bench: 0 with its figures printed as NAME = VALUE,
    or 1 with the error on stderr.  main returns the figures in print order;
    errors are the bench's own error classes, beside ValueError and OSError."""
    try:
        figures = main()
    except (SpiceError, ValueError, OSError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0
