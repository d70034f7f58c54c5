#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# part.py
# Untrimmed linearity and parameters of one part
# ------------------------------------------------------------------------------
"""Post script of the part bench.

    python3 benches/part.py [DIR]

DIR defaults to $SIGNOFF_DIR and holds part_corner.txt, part_trim.txt and
part_repeat.txt as the deck writes them: one row at the operating point
(time 0), one at the end of each state's dwell, and, for the corner and the
trim, a last row back at state 0. Figures are printed as 'name = number', and
every measured quantity goes to DIR/part.json. INL and DNL are in end-point
LSB. A fault in the input, a last row more than 2 uV from the operating point
(the transient did not settle), or a repeated operating point whose taps moved
by more than 1 uV, exits 1.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

CODES = 1024
TAPS = 33
NODES = 33
CAL_BITS = 8
CAL_MID = 128
REPEAT_LIMIT_V = 1e-6
SETTLE_LIMIT_V = 2e-6
TRIM_TEMP_C = 27.0
TRIM_VDD_V = 1.8

FILES = {"corner": "part_corner.txt", "trim": "part_trim.txt", "repeat": "part_repeat.txt"}

# column names of the deck's wrdata and their short names
COLUMNS = {"time": "time", "v(state)": "state", "v(temp_probe)": "temp", "v(vdd)": "vdd",
           "v(vrefh)": "vrefh", "v(vrefl)": "vrefl",
           "v(xdac.even)": "even", "v(xdac.odd)": "odd", "v(xdac.e)": "e", "v(xdac.o)": "o",
           "v(xdac.tree)": "tree", "v(xdac.sum)": "sum", "v(vout)": "vout"}
COLUMNS.update({f"v(xdac.xfine.n{n})": f"n{n}" for n in range(1, NODES - 1)})

SEGMENTS = list(range(0, 31, 2)) + [31]

# the deck's states: segment, fine node and cal code
STATES = ([(segment, 1 if segment == 31 else 0, CAL_MID) for segment in SEGMENTS]
          + [(16, 0, 0)] + [(16, 0, 1 << bit) for bit in range(CAL_BITS - 1)])


class PartError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def read_rows(path):
    """Rows of an ngspice wrdata file as dicts of short names, header by header."""
    path = Path(path)
    if not path.is_file():
        raise PartError(f"{path}: no such file")
    rows, names = [], None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if any(_is_number(field) for field in fields):
                raise PartError(f"{path}: line {number} mixes names and numbers") from None
            names = fields
            missing = [name for name in COLUMNS if name not in names]
            if missing:
                raise PartError(f"{path}: line {number} lacks {', '.join(missing[:3])}")
            continue
        if names is None:
            raise PartError(f"{path}: line {number} has numbers before any header")
        if len(values) != len(names):
            raise PartError(f"{path}: line {number} has {len(values)} fields, "
                            f"the header {len(names)}")
        if not all(math.isfinite(value) for value in values):
            raise PartError(f"{path}: line {number} holds a value that is not finite")
        row = dict(zip(names, values))
        rows.append({short: row[name] for name, short in COLUMNS.items()})
    if not rows:
        raise PartError(f"{path}: no rows")
    return rows


def state_of(row, source):
    """The state a row was read at, which must be whole."""
    index = round(row["state"])
    if abs(row["state"] - index) > 1e-6:
        raise PartError(f"{source}: row at {row['time'] * 1e6:.3f} us lies between states")
    if not 0 <= index < len(STATES):
        raise PartError(f"{source}: row at {row['time'] * 1e6:.3f} us is at state {index}, "
                        "beyond the table")
    return index


def operating_point(rows, source):
    """The first row, which must be the operating point at state 0."""
    if rows[0]["time"] != 0.0 or state_of(rows[0], source) != 0:
        raise PartError(f"{source}: the first row is not the operating point at state 0")
    return rows[0]


def split_run(rows, source):
    """Operating point, the state readings in order, and the return to state 0."""
    first = operating_point(rows, source)
    if len(rows) != len(STATES) + 2:
        raise PartError(f"{source}: {len(rows)} rows, the deck writes {len(STATES) + 2}")
    readings = []
    for expected, row in enumerate(rows[1:-1]):
        index = state_of(row, source)
        if index != expected:
            raise PartError(f"{source}: state {index} read where state {expected} belongs")
        row = dict(row)
        row["segment"], row["node"], row["cal"] = STATES[index]
        readings.append(row)
    if state_of(rows[-1], source) != 0:
        raise PartError(f"{source}: the last row is not back at state 0")
    return first, readings, rows[-1]


def voltage_shift(first, again, names):
    """Largest change of the named readings between two rows."""
    return max(abs(again[name] - first[name]) for name in names)


VOLTAGES = [name for name in COLUMNS.values() if name not in ("time", "state", "temp")]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def state(row):
    return row["segment"], row["node"], row["cal"]


def index_rows(rows, source):
    by_state = {}
    for row in rows:
        key = state(row)
        if key in by_state:
            raise PartError(f"{source}: state {key} read twice")
        by_state[key] = row
    return by_state


def fine_nodes(row):
    """Fine string nodes 0 (buffer E's output) to 32 (buffer O's output)."""
    return np.array([row["e"]] + [row[f"n{n}"] for n in range(1, NODES - 1)] + [row["o"]])


# ------------------------------------------------------------------------------
# Parameters of one condition
# ------------------------------------------------------------------------------
def parameters(rows, source="rows"):
    """Taps, buffers, fine fractions, cal weights and amplifier from the readings."""
    by_state = index_rows(rows, source)
    wanted = STATES
    missing = [key for key in wanted if key not in by_state]
    if missing:
        raise PartError(f"{source}: no reading at segment, node, cal {missing[0]}")

    taps = np.zeros(TAPS)
    buffers = np.zeros(TAPS)
    fractions = []
    for segment in SEGMENTS:
        row = by_state[wanted[SEGMENTS.index(segment)]]
        nodes = fine_nodes(row)
        span = nodes[-1] - nodes[0]
        if abs(span) < 1e-4:
            raise PartError(f"{source}: fine string span {span:.3e} V at segment {segment}")
        fractions.append((nodes - nodes[0]) / span)
        if segment == 31:
            taps[32], buffers[32] = row["even"], row["e"]
            continue
        taps[segment], buffers[segment] = row["even"], row["e"]
        taps[segment + 1], buffers[segment + 1] = row["odd"], row["o"]
    fractions = np.array(fractions)

    # cal path at code 512: vout - sum is the feedback resistor's drop
    base = by_state[(16, 0, 0)]
    top = by_state[(16, 0, CAL_MID)]
    weights = np.array([by_state[(16, 0, 1 << bit)]["vout"] - base["vout"]
                        for bit in range(CAL_BITS - 1)] + [top["vout"] - base["vout"]])
    half_scale = base["vout"] - base["sum"] + weights.sum()

    # output amplifier from codes 0 and 1023, both at cal 128
    low, high = by_state[wanted[0]], by_state[wanted[16]]
    if not high["tree"] - low["tree"] > 0.1:
        raise PartError(f"{source}: tree moves only {high['tree'] - low['tree']:.3e} V "
                        "between codes 0 and 1023")
    gain = (high["vout"] - low["vout"]) / (high["tree"] - low["tree"])
    offset = low["vout"] - gain * low["tree"] - cal_term(CAL_MID, weights, half_scale)

    first = rows[0]
    return {"temp_c": first["temp"], "vdd_v": first["vdd"],
            "vrefh_v": first["vrefh"], "vrefl_v": first["vrefl"],
            "taps_v": taps, "buffers_v": buffers, "buffer_offsets_v": buffers - taps,
            "fine_fractions": fractions.mean(axis=0),
            "fine_fraction_spread": float(np.ptp(fractions, axis=0).max()),
            "cal_bit_weights_v": weights, "cal_half_scale_v": half_scale,
            "amp_gain": gain, "amp_offset_v": offset,
            "code_0_vout_v": low["vout"], "code_1023_vout_v": high["vout"]}


def cal_term(cal, weights, half_scale):
    """Output shift of cal code cal: the half-scale sink less every low bit."""
    low = [bit for bit in range(CAL_BITS) if not (cal >> bit) & 1]
    return half_scale - sum(weights[bit] for bit in low)


# ------------------------------------------------------------------------------
# Transfer curve and linearity
# ------------------------------------------------------------------------------
def code_node(code):
    """Segment, and fine node counted from buffer E's output, of a code."""
    if not 0 <= code < CODES:
        raise PartError(f"code {code} out of range")
    segment, position = divmod(code, 32)
    return segment, position if segment % 2 == 0 else 32 - position


def segment_ends(segment, buffers):
    """Buffer E's and buffer O's outputs while segment is closed."""
    if segment % 2 == 0:
        return buffers[segment], buffers[segment + 1]
    return buffers[segment + 1], buffers[segment]


def tree_voltages(part):
    volts = np.zeros(CODES)
    for code in range(CODES):
        segment, node = code_node(code)
        end_e, end_o = segment_ends(segment, part["buffers_v"])
        volts[code] = end_e + part["fine_fractions"][node] * (end_o - end_e)
    return volts


def output_voltages(part):
    shift = cal_term(CAL_MID, part["cal_bit_weights_v"], part["cal_half_scale_v"])
    return part["amp_gain"] * tree_voltages(part) + part["amp_offset_v"] + shift


def linearity(volts):
    """End-point INL and DNL in end-point LSB."""
    lsb = (volts[-1] - volts[0]) / (len(volts) - 1)
    if not lsb > 0:
        raise PartError(f"end-point line falls ({lsb:.3e} V a code)")
    inl = (volts - volts[0]) / lsb - np.arange(len(volts))
    dnl = np.diff(volts) / lsb - 1
    return lsb, inl, dnl


def zigzag(inl):
    """Largest corner at an odd tap against the mean of its even neighbours, signed."""
    corners = [inl[32 * tap] - (inl[32 * tap - 32] + inl[32 * tap + 32]) / 2
               for tap in range(1, 31, 2)]
    return corners[int(np.argmax(np.abs(corners)))]


def figures(part):
    volts = output_voltages(part)
    lsb, inl, dnl = linearity(volts)
    return {"inl_untrim_lsb": float(np.max(np.abs(inl))),
            "dnl_untrim_lsb": float(np.max(np.abs(dnl))),
            "zigzag_lsb": float(zigzag(inl)),
            "lsb_v": float(lsb)}, volts, inl, dnl


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def _plain(value):
    if isinstance(value, np.ndarray):
        return [float(item) for item in value]
    if isinstance(value, (np.floating, float)):
        return float(value)
    return value


def run(folder):
    folder = Path(folder)
    runs = {name: split_run(read_rows(folder / FILES[name]), FILES[name])
            for name in ("corner", "trim")}
    repeated = operating_point(read_rows(folder / FILES["repeat"]), FILES["repeat"])

    report = {"lsb": "end-point", "conditions": {}}
    printed = {}
    for name, suffix in (("corner", ""), ("trim", "_trim_cond")):
        point, rows, back = runs[name]
        part = parameters(rows, FILES[name])
        numbers, volts, inl, dnl = figures(part)
        entry = {key: _plain(value) for key, value in part.items()}
        entry.update({"figures": numbers, "vout_v": _plain(volts),
                      "inl_lsb": _plain(inl), "dnl_lsb": _plain(dnl),
                      "operating_point": point, "readings": rows, "return": back,
                      "settle_shift_v": voltage_shift(point, back, VOLTAGES)})
        report["conditions"][name] = entry
        for key in ("inl_untrim_lsb", "dnl_untrim_lsb", "zigzag_lsb"):
            printed[key + suffix] = numbers[key]

    trim = report["conditions"]["trim"]
    if abs(trim["temp_c"] - TRIM_TEMP_C) > 1e-6 or abs(trim["vdd_v"] - TRIM_VDD_V) > 5e-3:
        raise PartError(f"trim condition ran at {trim['temp_c']:.2f} C and {trim['vdd_v']:.4f} V")
    first = runs["corner"][0]
    if abs(repeated["temp"] - first["temp"]) > 1e-6:
        raise PartError(f"repeated point ran at {repeated['temp']:.2f} C, "
                        f"the corner at {first['temp']:.2f} C")
    taps = voltage_shift(first, repeated, ("even", "odd"))
    nodes = voltage_shift(first, repeated, VOLTAGES)
    report["repeat_tap_shift_v"] = taps
    report["repeat_node_shift_v"] = nodes
    (folder / "part.json").write_text(json.dumps(report, indent=1) + "\n")

    for name in ("corner", "trim"):
        entry = report["conditions"][name]
        print(f"# {name}: {entry['temp_c']:.1f} C, {entry['vdd_v']:.4f} V, "
              f"LSB {entry['figures']['lsb_v'] * 1e6:.3f} uV, "
              f"fine fraction spread {entry['fine_fraction_spread']:.2e}")
    print(f"# repeated point: taps moved {taps * 1e6:.4f} uV, any node {nodes * 1e6:.4f} uV")
    for name, number in printed.items():
        print(f"{name} = {number:.6g}")
    print(f"repeat_shift_uv = {taps * 1e6:.6g}")
    settle = max(report["conditions"][name]["settle_shift_v"] for name in ("corner", "trim"))
    print(f"settle_shift_uv = {settle * 1e6:.6g}")
    if settle > SETTLE_LIMIT_V:
        raise PartError(f"the return to state 0 lies {settle * 1e6:.3f} uV from the operating "
                        "point, so the transient did not settle")
    if taps > REPEAT_LIMIT_V:
        raise PartError(f"taps of the repeated first point moved by {taps * 1e6:.3f} uV, "
                        "so the mismatch draw did not survive the temperature change")
    return printed


def main(argv):
    if len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    if len(argv) == 2:
        folder = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("part.py: no folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        run(folder)
    except PartError as error:
        print(f"part.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
