#----------------------------------------------------------------------
# violations.py  violator counts of the flow's check reports
#----------------------------------------------------------------------
import re
import sys
from pathlib import Path

CHECKS = {
    "min_pulse_width": "min_pulse_violations",
    "max_slew":        "slew_violations",
    "max_capacitance": "cap_violations",
}
CORNERS = ("slow", "fast")

ITEM = re.compile(r"\s(-?\d+\.\d+)\s+\((MET|VIOLATED)\)\s*$")


def count_violators(text, source):
    items = 0
    violated = 0
    for line in text.splitlines():
        if "MET)" not in line and "VIOLATED)" not in line:
            continue
        match = ITEM.search(line)
        if not match:
            raise ValueError(f"{source}: unreadable item '{line.strip()}'")
        slack, verdict = match.groups()
        if (verdict == "VIOLATED") != slack.startswith("-"):
            raise ValueError(f"{source}: slack {slack} marked {verdict}")
        items += 1
        violated += verdict == "VIOLATED"

    # A report that lists nothing did not check anything.
    if items == 0:
        raise ValueError(f"{source}: no checked item")
    return violated


def figures(folder):
    folder = Path(folder)
    result = {}
    for check, name in CHECKS.items():
        total = 0
        for corner in CORNERS:
            path = folder / f"checks_{corner}_{check}.txt"
            if not path.is_file():
                raise ValueError(f"{path}: missing")
            count = count_violators(path.read_text(), path)
            result[f"{name}_{corner}"] = count
            total += count
        result[name] = total
    return result


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: violations.py CHECKS_FOLDER")
    try:
        values = figures(argv[1])
    except ValueError as error:
        sys.exit(f"violations.py: {error}")
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
