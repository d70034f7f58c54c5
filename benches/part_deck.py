#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# part_deck.py
# Part deck writer: one state table, one node list
# ------------------------------------------------------------------------------
"""Writes the transistor deck of one part.

    python3 benches/part_deck.py [benches/part.sp]

Without an argument the committed part bench deck is written again. The model
bench calls deck() with its own states.
"""

import sys
from pathlib import Path

CODES = 1024
TAPS = 33
CAL_BITS = 8
CAL_MID = 128
DWELL_US = 20
# no first iteration (noopiter), gmin and source stepping, then a 100 us
# transient in 100 ns steps, no supply ramp
OPTRAN = "optran 0 1 1 100n 100u 0"
EDGE_US = 1
SOURCE_OHMS = 500

# segments 0, 2, ..., 30 at node 0 and segment 31 at node 1 (code 1023)
TAP_CODES = [32 * segment for segment in range(0, 31, 2)] + [CODES - 1]
ODD_TAP_CODES = [32 * segment for segment in range(1, 32, 2)]
CAL_CODE = 512

# code and cal of each state of the part bench
STATES = ([(code, CAL_MID) for code in TAP_CODES]
          + [(CAL_CODE, 0)] + [(CAL_CODE, 1 << bit) for bit in range(CAL_BITS - 1)])

# readings of every state
NODES = (["v(state)", "v(temp_probe)", "v(vdd)", "v(vrefh)", "v(vrefl)",
          "v(xdac.even)", "v(xdac.odd)", "v(xdac.e)", "v(xdac.o)",
          "v(xdac.tree)", "v(xdac.sum)", "v(vout)"]
         + [f"v(xdac.xfine.n{node})" for node in range(1, TAPS - 1)])

INPUTS = ([f"sel{tap}" for tap in range(TAPS)] + [f"fsel{bit}" for bit in range(5)]
          + ["ftop"] + [f"cal{bit}" for bit in range(CAL_BITS)])


# ------------------------------------------------------------------------------
# Decode
# ------------------------------------------------------------------------------
def levels(code, cal):
    """Logic level of every DAC input for one code and cal code."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} out of range")
    if not 0 <= cal < 256:
        raise ValueError(f"cal code {cal} out of range")
    segment, position = divmod(code, 32)
    odd = segment % 2 == 1
    address = (32 - position) % 32 if odd else position
    level = {f"sel{tap}": int(tap in (segment, segment + 1)) for tap in range(TAPS)}
    level.update({f"fsel{bit}": (address >> bit) & 1 for bit in range(5)})
    level["ftop"] = int(odd and position == 0)
    level.update({f"cal{bit}": (cal >> bit) & 1 for bit in range(CAL_BITS)})
    return level


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------
def wrapped(items, first, indent="+ ", width=88):
    """Continuation lines of at most width characters."""
    lines, line = [], first
    for item in items:
        if len(line) + len(item) + 1 > width:
            lines.append(line.rstrip())
            line = indent
        line += item + " "
    lines.append(line.rstrip())
    return lines


def state_source(count):
    """State index against time: a dwell a state, 1 us edges, then state 0 again."""
    points = ["0 0"]
    for state in range(1, count):
        points += [f"{DWELL_US * state}u {state - 1}", f"{DWELL_US * state + EDGE_US}u {state}"]
    points += [f"{DWELL_US * count}u {count - 1}", f"{DWELL_US * count + EDGE_US}u 0"]
    return wrapped(points, "vstate   state      0      pwl(") + ["+ )", "rstate   state      0      1k"]


def input_source(name, states):
    """A flat step at every state, so v(state) between states gives the edge."""
    points = []
    for index, (code, cal) in enumerate(states):
        level = levels(code, cal)[name]
        points += [f"{index - 0.3:g},{level}", f"{index + 0.3:g},{level}"]
    lines = wrapped([point + "," for point in points[:-1]] + [points[-1] + ")"],
                     f"b{name:<7} {name}_src  0 v={{vdd}}*pwl(v(state), ")
    return lines + [f"r{name:<7} {name}_src  a_{name}  {SOURCE_OHMS}"]


def deck(states, name="part.sp", title="crudac part bench", header=None, netlist=None,
         trim=True, repeat=True, prefix="part"):
    """Deck text: states at the corner's conditions, then at 27 C and 1.8 V.

    With repeat the corner's first operating point is taken again at the end.
    header and netlist are included where signoff supplies them to a command.
    """
    count = len(states)
    stop = DWELL_US * (count + 1)
    out = [title,
           "* ------------------------------------------------------------------------------",
           f"* {name}",
           "* One part at transistor level, written by part_deck.py",
           "* ------------------------------------------------------------------------------",
           "* Generated from the state table of benches/part_deck.py; edit that file.",
           ""]
    if header:
        out += [f".include {header}", f".include {netlist}"]
    out += [".include $ROOT/cells/crudac_analog.sp", "",
            "* The corner's supply reaches the control section through this vector, which",
            "* is evaluated again on every reset.",
            ".csparam supply = {vdd}", "",
            "* supplies and references",
            "vvdd   vdd_src    0      {vdd}",
            "rvdd   vdd_src    vdd    1",
            "cvdd   vdd        0      100p",
            "vrefh  vrefh_src  0      {vrefh}",
            "rrefh  vrefh_src  vrefh  10",
            "vrefl  vrefl_src  0      {vrefl}",
            "rrefl  vrefl_src  vrefl  10",
            "iibias 0          ibias  {ibias}", "",
            "* temperature probe, not connected to the DAC",
            "btemp  temp_probe 0      v=temper",
            "rtemp  temp_probe 0      1k", "",
            f"* states, {count} of them, each held {DWELL_US} us"]
    out += state_source(count)
    out += ["", "* digital inputs"]
    for name in INPUTS:
        out += input_source(name, states)
    out += ["", "* DAC and load"]
    out += wrapped([f"a_{name}" for name in INPUTS] + ["0", "vout", "vdd", "0", "crudac_analog"],
                    "xdac vrefh vrefl ibias ")
    out += ["cload vout 0 {cload}", ""]

    # control section
    options = "reltol=1e-4 trtol=50 noopiter method=gear klu"
    out += [".control",
            "set num_threads=1",
            "set numdgt=12",
            "set wr_singlescale",
            "set wr_vecnames"]
    out += wrapped(NODES, "set readings = ( ", "+ ") + ["+ )"]
    out += ["save $readings",
            "",
            "* The operating point at time 0 starts from zero with gmin stepping, and",
            "* noopiter skips the direct attempt that fails there. Gear, because the",
            "* trapezoidal rule rings on the stiff modes after each step. Only the",
            "* settled end of each dwell is read, so the step control is loose",
            "* (trtol 50, reltol 1e-4): the readings move by 0.012 uV against",
            "* reltol 1e-5 at a quarter of the time points. reset clears options,",
            "* so they are set again after each one. Where gmin and source stepping",
            "* both fail, ngspice takes the operating point from a transient of its",
            "* own, whose default 10 us ends before the cal-DAC's unit gates settle,",
            "* so it runs for 100 us.",
            f"option {options}",
            OPTRAN,
            "let corner_supply = supply",
            "let corner_temp = 0",
            f"tran {DWELL_US / 2:g}u {stop}u 0 1u",
            "let corner_temp = v(temp_probe)[0]",
            "linearize",
            f"wrdata {prefix}_corner.txt $readings",
            "destroy all"]
    if trim:
        out += ["",
                "* final-test trim conditions",
                "alterparam vdd = 1.8",
                "reset",
                f"option temp=27 {options}",
                OPTRAN,
                f"tran {DWELL_US / 2:g}u {stop}u 0 1u",
                "linearize",
                f"wrdata {prefix}_trim.txt $readings",
                "destroy all"]
    if repeat:
        out += ["",
                "* corner's first point again, from zero, to show the draw held",
                "alterparam vdd = $&corner_supply",
                "reset",
                f"option temp=$&corner_temp {options}",
                OPTRAN,
                f"tran {DWELL_US / 2:g}u {DWELL_US / 2:g}u 0 1u",
                "linearize",
                f"wrdata {prefix}_repeat.txt $readings"]
    out += ["rusage all", ".endc", ".end"]
    return "\n".join(out) + "\n"


def main(argv):
    target = Path(argv[1]) if len(argv) > 1 else Path(__file__).with_name("part.sp")
    target.write_text(deck(STATES))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
