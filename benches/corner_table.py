#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# corner_table.py
# Bench figures by corner from signoff sim logs
# ------------------------------------------------------------------------------
"""Table of the figures that signoff sim printed, one column a corner.

    python3 benches/corner_table.py CORNER[,CORNER...] LOG [LOG ...]

signoff sim prints one line a run, 'BENCH CORNER: name=value ...'. A corner
with no value for a figure shows '-'. A log with no such line fails.
"""

import re
import sys
from collections import defaultdict

RUN_LINE = re.compile(r"(\w+) (\w+): ((?:\w+=\S+ ?)+)$")


def figures(paths):
    found = defaultdict(dict)
    for path in paths:
        count = 0
        with open(path) as log:
            for line in log:
                match = RUN_LINE.match(line.strip())
                if not match:
                    continue
                bench, corner, pairs = match.groups()
                for pair in pairs.split():
                    name, value = pair.split("=", 1)
                    found[(bench, name)][corner] = value
                count += 1
        if count == 0:
            raise ValueError(f"{path}: no figures printed")
    return found


def table(corners, found):
    lines = [f"{'bench':<16}{'figure':<24}" + "".join(f"{corner:>18}" for corner in corners)]
    for (bench, name), runs in sorted(found.items()):
        lines.append(f"{bench:<16}{name:<24}"
                     + "".join(f"{runs.get(corner, '-'):>18}" for corner in corners))
    return "\n".join(lines)


def main(arguments):
    if len(arguments) < 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 1
    try:
        found = figures(arguments[1:])
    except (OSError, ValueError) as error:
        print(f"corner_table.py: {error}", file=sys.stderr)
        return 1
    print(table(arguments[0].split(","), found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
