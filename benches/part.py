#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# part.py
# Untrimmed linearity and parameters of one part
# ------------------------------------------------------------------------------
"""Post script of the part bench.

    python3 benches/part.py [DIR]

DIR defaults to $SIGNOFF_DIR and holds part_corner.txt, part_trim.txt and
part_repeat.txt as benches/part.sp writes them. Figures are printed as
'name = number', and every measured quantity goes to DIR/part.json. INL and
DNL are in end-point LSB. A fault in the input, a dwell whose two readings
differ by more than 2 uV, a return to state 0 more than 2 uV from the
operating point, a run at the wrong temperature or supply, or a repeated
operating point whose taps moved by more than 1 uV, exits 1.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import part_deck  # noqa: E402
from trim import wrdata  # noqa: E402

CODES = part_deck.CODES
TAPS = part_deck.TAPS
NODES = 33
CAL_BITS = part_deck.CAL_BITS
CAL_MID = part_deck.CAL_MID
STATES = part_deck.STATES
REPEAT_LIMIT_V = 1e-6
SETTLE_LIMIT_V = 2e-6
TRIM_TEMP_C = 27.0
TRIM_VDD_V = 1.8
SUPPLY_TOLERANCE_V = 5e-3

FILES = {"corner": "part_corner.txt", "trim": "part_trim.txt", "repeat": "part_repeat.txt"}

# column names of the deck's wrdata and their short names
COLUMNS = {"time": "time", "v(state)": "state", "v(temp_probe)": "temp", "v(vdd)": "vdd",
           "v(vrefh)": "vrefh", "v(vrefl)": "vrefl",
           "v(xdac.even)": "even", "v(xdac.odd)": "odd", "v(xdac.e)": "e", "v(xdac.o)": "o",
           "v(xdac.tree)": "tree", "v(xdac.sum)": "sum", "v(vout)": "vout"}
COLUMNS.update({f"v(xdac.xfine.n{n})": f"n{n}" for n in range(1, NODES - 1)})
VOLTAGES = [name for name in COLUMNS.values() if name not in ("time", "state", "temp")]


class PartError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def read_rows(path):
    """Rows of a wrdata file of the deck as dicts of short names."""
    try:
        table = wrdata.read(path, required=list(COLUMNS))
    except wrdata.WrdataError as error:
        raise PartError(str(error)) from None
    columns = {short: table.column(name) for name, short in COLUMNS.items()}
    return [{short: float(values[row]) for short, values in columns.items()}
            for row in range(len(table.data))]


def state_of(row, source, count):
    """The state a row was read at, which must be whole."""
    index = round(row["state"])
    if abs(row["state"] - index) > 1e-6:
        raise PartError(f"{source}: row at {row['time'] * 1e6:.3f} us lies between states")
    if not 0 <= index < count:
        raise PartError(f"{source}: row at {row['time'] * 1e6:.3f} us is at state {index}, "
                        "beyond the table")
    return index


def operating_point(rows, source, count=1):
    """The first row, which must be the operating point at state 0."""
    if rows[0]["time"] != 0.0 or state_of(rows[0], source, count) != 0:
        raise PartError(f"{source}: the first row is not the operating point at state 0")
    return rows[0]


def voltage_shift(first, again, names=VOLTAGES):
    """Largest change of the named readings between two rows."""
    return max(abs(again[name] - first[name]) for name in names)


def split_run(rows, states, source):
    """Operating point, one settled reading a state, the return, and the settle shift.

    The deck reads every dwell halfway and at its end, and state 0 twice again
    after the last state.
    """
    count = len(states)
    first = operating_point(rows, source, count)
    if len(rows) != 2 * count + 3:
        raise PartError(f"{source}: {len(rows)} rows, the deck writes {2 * count + 3}")
    readings, settle = [], 0.0
    for expected in range(count + 1):
        early, late = rows[1 + 2 * expected], rows[2 + 2 * expected]
        index = expected if expected < count else 0
        for row in (early, late):
            if state_of(row, source, count) != index:
                raise PartError(f"{source}: state {state_of(row, source, count)} read where "
                                f"state {index} belongs")
        settle = max(settle, voltage_shift(early, late))
        if expected < count:
            reading = dict(late)
            reading["code"], reading["cal"] = states[expected]
            readings.append(reading)
    back = rows[-1]
    settle = max(settle, voltage_shift(first, back))
    return first, readings, back, settle


def check_conditions(row, temp_c, vdd_v, source):
    """The run's own temperature and supply against what it should be."""
    if abs(row["temp"] - temp_c) > 1e-6 or abs(row["vdd"] - vdd_v) > SUPPLY_TOLERANCE_V:
        raise PartError(f"{source} ran at {row['temp']:.2f} C and {row['vdd']:.4f} V, "
                        f"not {temp_c:.2f} C and {vdd_v:.4f} V")


def fine_nodes(row):
    """Fine string nodes 0 (buffer E's output) to 32 (buffer O's output)."""
    return np.array([row["e"]] + [row[f"n{n}"] for n in range(1, NODES - 1)] + [row["o"]])


def index_rows(rows, source):
    by_state = {}
    for row in rows:
        key = (row["code"], row["cal"])
        if key in by_state:
            raise PartError(f"{source}: code and cal {key} read twice")
        by_state[key] = row
    return by_state


# ------------------------------------------------------------------------------
# Parameters of one condition
# ------------------------------------------------------------------------------
def parameters(rows, source="rows"):
    """Taps, buffers, fine fractions, cal weights and amplifier from the readings."""
    by_state = index_rows(rows, source)
    missing = [key for key in STATES if key not in by_state]
    if missing:
        raise PartError(f"{source}: no reading at code and cal {missing[0]}")

    taps = np.zeros(TAPS)
    buffers = np.zeros(TAPS)
    fractions = []
    for code in part_deck.TAP_CODES:
        row = by_state[(code, CAL_MID)]
        segment = code // 32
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

    # cal path at code 512
    code = part_deck.CAL_CODE
    base = by_state[(code, 0)]
    top = by_state[(code, CAL_MID)]
    weights = np.array([by_state[(code, 1 << bit)]["vout"] - base["vout"]
                        for bit in range(CAL_BITS - 1)] + [top["vout"] - base["vout"]])
    half_scale = base["vout"] - base["sum"] + weights.sum()

    # output amplifier from codes 0 and 1023, both at cal 128
    low, high = by_state[(0, CAL_MID)], by_state[(CODES - 1, CAL_MID)]
    if not high["tree"] - low["tree"] > 0.1:
        raise PartError(f"{source}: tree moves only {high['tree'] - low['tree']:.3e} V "
                        "between codes 0 and 1023")
    gain = (high["vout"] - low["vout"]) / (high["tree"] - low["tree"])
    offset = low["vout"] - gain * low["tree"] - cal_term(CAL_MID, weights, half_scale)

    first = rows[0]
    offsets = buffers - taps
    return {"temp_c": first["temp"], "vdd_v": first["vdd"],
            "vrefh_v": first["vrefh"], "vrefl_v": first["vrefl"],
            "taps_v": taps, "buffers_v": buffers, "buffer_offsets_v": offsets,
            "offset_difference_v": float(offsets[32] - offsets[31]),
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
# One part
# ------------------------------------------------------------------------------
def corner_conditions():
    """The corner's temperature and supply as signoff sets them, or None."""
    if "SIGNOFF_TEMP" in os.environ and "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    return None


def measure(folder, states=STATES, prefix="part", trim_run=True, repeat_run=True):
    """Readings, parameters and checks of one deck's runs.

    Returns the conditions with their parameters and readings, and the
    largest settle and repeat shifts; a shift over its limit raises.
    """
    folder = Path(folder)
    conditions, settle = {}, 0.0
    names = ["corner"] + (["trim"] if trim_run else [])
    for name in names:
        source = f"{prefix}_{name}.txt"
        point, rows, back, shift = split_run(read_rows(folder / source), states, source)
        settle = max(settle, shift)
        conditions[name] = {"operating_point": point, "readings": rows, "return": back,
                            "settle_shift_v": shift,
                            "parameters": parameters(rows, source)}

    # conditions of each run
    corner = conditions["corner"]["operating_point"]
    expected = corner_conditions()
    if expected is not None:
        check_conditions(corner, *expected, f"{prefix}_corner.txt")
    if trim_run:
        check_conditions(conditions["trim"]["operating_point"], TRIM_TEMP_C, TRIM_VDD_V,
                         f"{prefix}_trim.txt")
    else:
        conditions["trim"] = conditions["corner"]

    repeat_shift = 0.0
    if repeat_run:
        source = f"{prefix}_repeat.txt"
        repeated = operating_point(read_rows(folder / source), source)
        if abs(repeated["temp"] - corner["temp"]) > 1e-6:
            raise PartError(f"repeated point ran at {repeated['temp']:.2f} C, "
                            f"the corner at {corner['temp']:.2f} C")
        repeat_shift = voltage_shift(corner, repeated, ("even", "odd"))

    if settle > SETTLE_LIMIT_V:
        raise PartError(f"a reading moved by {settle * 1e6:.3f} uV within its dwell or on the "
                        "return to state 0, so the transient did not settle")
    if repeat_shift > REPEAT_LIMIT_V:
        raise PartError(f"taps of the repeated first point moved by {repeat_shift * 1e6:.3f} uV, "
                        "so the mismatch draw did not survive the temperature change")
    return conditions, settle, repeat_shift


def _plain(value):
    if isinstance(value, np.ndarray):
        return [float(item) for item in value]
    if isinstance(value, (np.floating, float)):
        return float(value)
    return value


def run(folder):
    folder = Path(folder)
    conditions, settle, repeat_shift = measure(folder)

    report = {"lsb": "end-point", "conditions": {}}
    printed = {}
    for name, suffix in (("corner", ""), ("trim", "_trim_cond")):
        condition = conditions[name]
        part = condition["parameters"]
        numbers, volts, inl, dnl = figures(part)
        entry = {key: _plain(value) for key, value in part.items()}
        entry.update({"figures": numbers, "vout_v": _plain(volts),
                      "inl_lsb": _plain(inl), "dnl_lsb": _plain(dnl),
                      "operating_point": condition["operating_point"],
                      "readings": condition["readings"], "return": condition["return"],
                      "settle_shift_v": condition["settle_shift_v"]})
        report["conditions"][name] = entry
        for key in ("inl_untrim_lsb", "dnl_untrim_lsb", "zigzag_lsb"):
            printed[key + suffix] = numbers[key]
    drift = (conditions["corner"]["parameters"]["offset_difference_v"]
             - conditions["trim"]["parameters"]["offset_difference_v"])
    printed["offset_drift_mv"] = drift * 1e3
    report["repeat_tap_shift_v"] = repeat_shift
    report["settle_shift_v"] = settle
    (folder / "part.json").write_text(json.dumps(report, indent=1) + "\n")

    for name in ("corner", "trim"):
        entry = report["conditions"][name]
        print(f"# {name}: {entry['temp_c']:.1f} C, {entry['vdd_v']:.4f} V, "
              f"LSB {entry['figures']['lsb_v'] * 1e6:.3f} uV, "
              f"fine fraction spread {entry['fine_fraction_spread']:.2e}")
    print(f"# repeated point: taps moved {repeat_shift * 1e6:.4f} uV")
    for name, number in printed.items():
        print(f"{name} = {number:.6g}")
    print(f"repeat_shift_uv = {repeat_shift * 1e6:.6g}")
    print(f"settle_shift_uv = {settle * 1e6:.6g}")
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
