#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sequence.py
# Logic stimulus and sample plan for function benches
# ------------------------------------------------------------------------------
"""Write the d_source vector file and the sample plan of a function bench.

    python3 benches/sequence.py NAME ...   writes benches/NAME.vec and benches/NAME.json

for the benches typ, step, pdown and glitch.
"""

import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# ------------------------------------------------------------------------------
# Logic reference
# ------------------------------------------------------------------------------
KNOT_COUNT = 33
CAL_ZERO = 128


def cal_code(code, knots):
    """cal = Y1 + (((Y2 - Y1) * f) >>> 5) + 128, as the logic computes it."""
    if not 0 <= code <= 1023:
        raise ValueError(f"code {code} out of range")
    segment, position = code >> 5, code & 31
    low, high = knots[segment], knots[segment + 1]
    # Python's >> on a negative integer floors, as >>> does
    return low + (((high - low) * position) >> 5) + CAL_ZERO


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
NS = 1e-9
US = 1e-6
SUPPLY_RAMP = 5 * US           # deck ramps vdd over this time
RESET_RELEASE = 6 * US
FIRST_SAMPLE = 20 * US         # power-up settled, reset state sampled
POWERED_UP = 12 * US           # power-up hold released, for the power-down bench
CYCLE = 40 * NS                # one bench operation: set, rise, fall, clear
SAMPLE_WINDOW = 0.2 * US

# cosim input pins, left to right
PINS = (["clk", "rst_n", "code_load", "update", "knot_we"]
        + [f"code{bit}" for bit in range(9, -1, -1)]
        + [f"knot_addr{bit}" for bit in range(5, -1, -1)]
        + [f"knot_data{bit}" for bit in range(7, -1, -1)] + ["pd", "knot_re"])


class Sequence:
    """Bench operations on a time line, kept as pin states."""

    def __init__(self):
        self.state = {pin: 0 for pin in PINS}
        self.state["rst_n"] = 1
        self.rows = []
        self.time = 0.0
        self.knots = [0] * KNOT_COUNT
        self.active_knots = list(self.knots)
        self.code = 0
        self.samples = []
        self.settles = []
        self.events = []
        self._emit(0.0)

    def _emit(self, time):
        if self.rows and time <= self.rows[-1][0]:
            raise ValueError("vector times must increase")
        self.rows.append((time, dict(self.state)))

    def _set(self, time, **pins):
        self.state.update(pins)
        self._emit(time)

    def _bus(self, name, width, value):
        return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}

    def _clock(self, start):
        self._set(start + 10 * NS, clk=1)
        self._set(start + 20 * NS, clk=0)

    def reset(self):
        # d_cosim sees no reset held from t = 0, so rst_n falls after it
        # and one clock edge passes while it is low.
        self._set(20 * NS, rst_n=0)
        self._clock(40 * NS)
        self._set(RESET_RELEASE, rst_n=1)
        self.time = FIRST_SAMPLE

    def write_knot(self, address, value):
        if not -128 <= value <= 127:
            raise ValueError(f"knot {value} out of range")
        start = self.time
        self._set(start, knot_we=1, **self._bus("knot_addr", 6, address),
                  **self._bus("knot_data", 8, value & 0xFF))
        self._clock(start)
        self._set(start + 30 * NS, knot_we=0)
        if address < KNOT_COUNT:
            self.knots[address] = value
        self.time = start + CYCLE

    def load(self, code, dwell, role="code", settle=False):
        """Load a code on an update edge, then wait and sample the output."""
        start = self.time
        self._set(start, code_load=1, update=1, **self._bus("code", 10, code))
        self._clock(start)
        self._set(start + 30 * NS, code_load=0, update=0)
        edge = start + 10 * NS
        end = edge + dwell
        self.active_knots = list(self.knots)
        self.sample(code, end, role)
        if settle:
            self.settles.append({"edge_s": edge, "end_s": end,
                                 "from": self.code, "to": code})
        self.code = code
        self.time = end

    def power_down(self, high, dwell):
        """Set pd with no clock, then wait."""
        self._set(self.time, pd=int(high))
        self.events.append({"pd": int(high), "edge_s": self.time, "code": self.code})
        self.time += dwell

    def sample(self, code, end, role):
        self.samples.append({"code": code, "cal": cal_code(code, self.active_knots),
                             "start_s": end - SAMPLE_WINDOW, "end_s": end,
                             "role": role})

    def hold_reset_state(self):
        """Sample the state that reset leaves, before any update."""
        self.samples.append({"code": 0, "cal": CAL_ZERO,
                             "start_s": FIRST_SAMPLE - SAMPLE_WINDOW,
                             "end_s": FIRST_SAMPLE, "role": "reset"})

    def vectors(self):
        lines = ["* generated by benches/sequence.py, do not edit",
                 "* time " + " ".join(PINS)]
        for time, state in self.rows:
            values = " ".join(f"{state[pin]}s" for pin in PINS)
            lines.append(f"{time:.6e} {values}")
        return "\n".join(lines) + "\n"

    def plan(self, name):
        return {"generated_by": "benches/sequence.py", "bench": name,
                "stop_s": math.ceil((self.time + 0.1 * US) / US) * US, "lsb_nominal_v": 0.5e-3,
                "settle_band_v": 0.5e-3, "knots": self.knots,
                "samples": self.samples, "settles": self.settles,
                "events": self.events}


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def final_knots():
    """Knots that vary and alternate in sign within 16 codes."""
    knots = [(-1) ** index * (3 + (5 * index) % 14) for index in range(KNOT_COUNT)]
    knots[0] = 16
    return knots


def cal_step_probe(sequence):
    """Code 0 at cal 112 and at the final knot 0, for the run's own cal step."""
    sequence.hold_reset_state()
    sequence.write_knot(0, -16)
    sequence.load(0, 4 * US, role="step")
    for address, value in enumerate(final_knots()):
        sequence.write_knot(address, value)
    sequence.write_knot(40, 99)


def typ_sequence():
    sequence = Sequence()
    sequence.reset()
    cal_step_probe(sequence)
    sequence.load(0, 4 * US)
    codes = []
    for segment in range(32):
        first = 0 if segment % 2 else (5 * segment) % 32
        second = 31 - (3 * segment) % 16
        codes += [32 * segment + first, 32 * segment + second]
    for code in sorted(set(codes) - {0}) + [1023]:
        sequence.load(code, 2 * US)
    return sequence


def step_sequence():
    sequence = Sequence()
    sequence.reset()
    cal_step_probe(sequence)
    sequence.load(0, 3 * US)
    sequence.load(1023, 8 * US, settle=True)
    sequence.load(0, 8 * US, settle=True)
    for code in (1, 330, 345, 672, 690, 703, 1022, 1023):
        sequence.load(code, 5 * US)
    return sequence


def pdown_sequence():
    """Power-down at code 512, updates to codes 0 and 1023 in it, release at 512."""
    sequence = Sequence()
    sequence.reset()
    # the power-up hold lets go about 4 us after the supply ramp ends
    sequence.time = POWERED_UP
    sequence.load(512, 5 * US, role="before")
    sequence.power_down(True, 4 * US)
    for code in (0, 1023, 512):
        sequence.load(code, 3 * US, role="power-down")
    sequence.power_down(False, 14 * US)
    sequence.sample(512, sequence.time, "wake-up")
    return sequence


def glitch_sequence():
    """Major-carry steps 511 to 512 and back, then 31 to 32 and back, knots at zero."""
    sequence = Sequence()
    sequence.reset()
    for first, second in ((511, 512), (31, 32)):
        sequence.load(first, 6 * US, role="glitch")
        sequence.load(second, 4 * US, role="glitch", settle=True)
        sequence.load(first, 4 * US, role="glitch", settle=True)
    return sequence


BENCHES = {"typ": typ_sequence, "step": step_sequence, "pdown": pdown_sequence,
           "glitch": glitch_sequence}


def write(name, folder=HERE):
    sequence = BENCHES[name]()
    Path(folder, f"{name}.vec").write_text(sequence.vectors())
    Path(folder, f"{name}.json").write_text(json.dumps(sequence.plan(name), indent=1) + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 2 or any(name not in BENCHES for name in sys.argv[1:]):
        sys.exit(f"usage: sequence.py {{{'|'.join(BENCHES)}}} ...")
    for name in sys.argv[1:]:
        write(name)
