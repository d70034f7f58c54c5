#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sweep.py
# Bench, corner and seed tables for make sweeps
# ------------------------------------------------------------------------------
"""Helpers of make corners, make crossed and make mc.

    python3 benches/sweep.py benches CONFIG          deck benches, one a line
    python3 benches/sweep.py corners CONFIG [--others | --own]
    python3 benches/sweep.py table CORNERS LOG [LOG ...]
    python3 benches/sweep.py seeds FOLDER

'corners' lists the corners of the included files (the locked ones), without
tt with --others, or only those the configuration adds itself with --own.
'table' reads signoff sim logs, one line a run as 'BENCH CORNER: name=value',
or a mismatch line whose values are ranges, of which it keeps the sigma.
'seeds' reads 'name = value' lines of every sample's logs below FOLDER.
"""

import re
import statistics
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

RUN_LINE = re.compile(r"(\w+) (\w+)(?: mismatch)?: (\w+=[^,]+(?:, \w+=[^,]+)*)$")
PAIR = re.compile(r"(\w+)=([^,]+)")
SPREAD = re.compile(r"\S+\.\.\S+\(sigma (\S+)\)$")
FIGURE_LINE = re.compile(r"(\w+) = (\S+)$")
SAMPLE_FOLDER = re.compile(r"(\w+?)_sample_(\d+)$")


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def _load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def _includes(config):
    includes = config.get("include", [])
    return [includes] if isinstance(includes, str) else includes


def deck_benches(path):
    """Deck benches of a configuration and of the files it includes."""
    config = _load(path)
    names, skipped = [], []
    for included in _includes(config):
        more, fewer = deck_benches(included)
        names += more
        skipped += fewer
    for bench in config.get("bench", []):
        (names if "deck" in bench else skipped).append(bench["name"])
    return names, skipped


def corner_names(path, which="included"):
    """Corners of the included files, or of the file itself."""
    config = _load(path)
    if which == "own":
        return [corner["name"] for corner in config.get("corner", [])]
    names = []
    for included in _includes(config):
        names += [corner["name"] for corner in _load(included).get("corner", [])]
        names += corner_names(included)
    if which == "others":
        names = [name for name in names if name != "tt"]
    return list(dict.fromkeys(names))


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------
def run_figures(paths):
    """Figures by (bench, name) and corner from signoff sim logs."""
    found = defaultdict(dict)
    for path in paths:
        count = 0
        for line in Path(path).read_text().splitlines():
            match = RUN_LINE.match(line.strip())
            if not match:
                continue
            bench, corner, pairs = match.groups()
            for name, value in PAIR.findall(pairs):
                spread = SPREAD.match(value)
                found[(bench, name)][corner] = f"sigma {spread.group(1)}" if spread else value
            count += 1
        if count == 0:
            raise ValueError(f"{path}: no run line with figures")
    return found


def corner_table(corners, found):
    lines = [f"{'bench':<16}{'figure':<24}" + "".join(f"{corner:>18}" for corner in corners)]
    for (bench, name), runs in sorted(found.items()):
        lines.append(f"{bench:<16}{name:<24}"
                     + "".join(f"{runs.get(corner, '-'):>18}" for corner in corners))
    return "\n".join(lines)


def seed_figures(folder):
    """Figures by (bench, name), corner and seed from sample folders."""
    found = defaultdict(lambda: defaultdict(dict))
    for log in sorted(Path(folder).glob("*/spec/*/*_sample_*/*.log")):
        match = SAMPLE_FOLDER.match(log.parent.name)
        if not match:
            continue
        bench = log.parents[1].name
        corner, seed = match.group(1), int(match.group(2))
        for line in log.read_text().splitlines():
            figure = FIGURE_LINE.match(line.strip())
            if figure:
                found[(bench, figure.group(1))][corner][seed] = float(figure.group(2))
    if not found:
        raise ValueError(f"{folder}: no sample logs with figures")
    return found


def seed_table(found):
    lines = []
    for (bench, name), corners in sorted(found.items()):
        for corner, seeds in corners.items():
            values = [seeds[seed] for seed in sorted(seeds)]
            sigma = statistics.stdev(values) if len(values) > 1 else float("nan")
            lines.append(f"{bench}.{name} at {corner}: mean {statistics.mean(values):.4g}, "
                         f"sigma {sigma:.3g}, {len(values)} seeds")
            lines.append("    " + "  ".join(f"{seed}: {seeds[seed]:.4g}" for seed in sorted(seeds)))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(arguments):
    try:
        command, rest = arguments[0], arguments[1:]
        if command == "benches" and len(rest) == 1:
            names, skipped = deck_benches(rest[0])
            for name in skipped:
                print(f"sweep: skipped {name}, a command bench", file=sys.stderr)
            print("\n".join(names))
        elif command == "corners" and len(rest) in (1, 2):
            which = {(): "included", ("--others",): "others", ("--own",): "own"}[tuple(rest[1:])]
            names = corner_names(rest[0], which)
            if not names:
                raise ValueError(f"{rest[0]}: no corners")
            print(",".join(names))
        elif command == "table" and len(rest) >= 2:
            print(corner_table(rest[0].split(","), run_figures(rest[1:])))
        elif command == "seeds" and len(rest) == 1:
            print(seed_table(seed_figures(rest[0])))
        else:
            raise KeyError(command)
    except (IndexError, KeyError):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"sweep.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
