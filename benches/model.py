#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py
# Model bench: part deck, Verilog-A model, final-test trim
# ------------------------------------------------------------------------------
"""Command of the model bench, run by signoff once a corner and sample.

    python3 benches/model.py

Works in $SIGNOFF_DIR with the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
Prints the figures as 'name = number' and writes model.json. Any failed
simulation, missing output or check that does not hold exits 1.
"""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import part  # noqa: E402
import part_deck  # noqa: E402
import rtl_codes  # noqa: E402
import trim  # noqa: E402
from trim import wrdata  # noqa: E402

MODEL_SOURCE = ROOT / "model" / "crudac_model.va"
CODES = part_deck.CODES
CAL_MID = part_deck.CAL_MID
INL_LIMIT_LSB = 0.75
AGREE_SAMPLES = 5
DRAW_LIMIT_V = 1e-6
AGREE_TRIM_POSITION = 8
STEP_CODE = part_deck.CAL_CODE
HELD_END_LIMIT_V = 1e-6


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
def ngspice(folder, deck_name, text, outputs):
    """Run one deck in folder and insist on its output files."""
    folder = Path(folder)
    (folder / deck_name).write_text(text)
    log = folder / (Path(deck_name).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck_name}, see {log}")
    text = log.read_text(errors="replace")
    for marker in ("Error", "error:", "Timestep too small", "singular matrix"):
        if marker in text:
            raise BenchError(f"{deck_name}: ngspice reported '{marker}', see {log}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise BenchError(f"{deck_name} wrote no {', '.join(missing)}, see {log}")


def compile_model(folder):
    target = Path(folder) / "crudac_model.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed:\n{result.stdout}{result.stderr}")
    return target


# ------------------------------------------------------------------------------
# Model deck
# ------------------------------------------------------------------------------
def model_card(parameters):
    """The model's parameters for one part at one condition."""
    values = {}
    for tap in range(part_deck.TAPS):
        values[f"tap{tap}"] = parameters["taps_v"][tap]
        values[f"bufoff{tap}"] = parameters["buffer_offsets_v"][tap]
        values[f"frac{tap}"] = parameters["fine_fractions"][tap]
    for bit in range(part_deck.CAL_BITS):
        values[f"weight{bit}"] = parameters["cal_bit_weights_v"][bit]
    values["half_scale"] = parameters["cal_half_scale_v"]
    values["gain"] = parameters["amp_gain"]
    values["offset"] = parameters["amp_offset_v"]
    items = [f"{name}={value:.12g}" for name, value in values.items()]
    return part_deck.wrapped(items, ".model part crudac_model ")


def _table(values):
    return ", ".join(f"{index},{value}" for index, value in enumerate(values))


def model_deck(parameters, points, osdi, output):
    """DC sweep of the model through a list of (code, cal) points."""
    codes = [code for code, _ in points]
    cals = [cal for _, cal in points]
    conditions = (f"* {parameters['temp_c']:.2f} C, {parameters['vdd_v']:.4f} V")
    lines = ["crudac model sweep", conditions,
             f".param vdd={parameters['vdd_v']:.6g}",
             "vvdd   vdd    0  {vdd}",
             f"vrefh  vrefh  0  {parameters['vrefh_v']:.9g}",
             f"vrefl  vrefl  0  {parameters['vrefl_v']:.9g}",
             "iibias 0      ibias  10u",
             "",
             "* point index, then its code and cal code and their decode",
             "vindex index 0 0",
             f"bcode  code    0 v=floor(pwl(v(index), {_table(codes)}) + 0.5)",
             f"bcal   calcode 0 v=floor(pwl(v(index), {_table(cals)}) + 0.5)",
             "bseg   segment 0 v=floor(v(code)/32 + 1e-3)",
             "bpos   position 0 v=v(code) - 32*v(segment)",
             "bodd   odd     0 v=v(segment) - 2*floor(v(segment)/2 + 1e-3)",
             "baddr  address 0 v=v(odd) > 0.5 ? (32 - v(position)) - 32*floor((32 - v(position))/32 "
             "+ 1e-3) : v(position)"]
    for tap in range(part_deck.TAPS):
        lines.append(f"bsel{tap} sel{tap} 0 v=(abs(v(segment) - {tap}) < 0.5 || "
                     f"abs(v(segment) + 1 - {tap}) < 0.5) ? {{vdd}} : 0")
    for bit in range(5):
        lines.append(f"bfsel{bit} fsel{bit} 0 v=(floor(v(address)/{2 ** bit} + 1e-3) - "
                     f"2*floor(v(address)/{2 ** (bit + 1)} + 1e-3)) * {{vdd}}")
    lines.append("bftop ftop 0 v=(v(odd) > 0.5 && v(position) < 0.5) ? {vdd} : 0")
    for bit in range(part_deck.CAL_BITS):
        lines.append(f"bcal{bit} cal{bit} 0 v=(floor(v(calcode)/{2 ** bit} + 1e-3) - "
                     f"2*floor(v(calcode)/{2 ** (bit + 1)} + 1e-3)) * {{vdd}}")
    lines += ["", "* model in place of crudac_analog"]
    lines += part_deck.wrapped(part_deck.INPUTS + ["0", "vout", "vdd", "0", "part"],
                                "ndac vrefh vrefl ibias ")
    lines += model_card(parameters)
    lines += ["cload vout 0 20p", "",
              ".control",
              f"pre_osdi {osdi}",
              "set num_threads=1",
              "set numdgt=12",
              "set wr_singlescale",
              "set wr_vecnames",
              f"dc vindex 0 {len(points) - 1} 1",
              f"wrdata {output} v(code) v(calcode) v(vout)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(folder, name, parameters, points, osdi):
    """Model output at each point, with the decode read back."""
    output = f"{name}.txt"
    asked = len(points)
    # a sweep and its tables need two points at least
    points = list(points) + list(points[-1:]) * (asked < 2)
    ngspice(folder, f"{name}.sp", model_deck(parameters, points, osdi, output), [output])
    try:
        table = wrdata.read(Path(folder) / output, required=["v(code)", "v(calcode)", "v(vout)"])
    except wrdata.WrdataError as error:
        raise BenchError(str(error)) from None
    if len(table.data) != len(points):
        raise BenchError(f"{output}: {len(table.data)} points, {len(points)} swept")
    read_back = list(zip(np.rint(table.column("v(code)")).astype(int),
                         np.rint(table.column("v(calcode)")).astype(int)))
    if read_back != [tuple(point) for point in points]:
        raise BenchError(f"{output}: the swept codes are not the ones asked for")
    return table.column("v(vout)")[:asked]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def endpoint_inl(volts, codes, low, high):
    """End-point INL at codes, from the readings at codes 0 (low) and 1023 (high)."""
    lsb = (high - low) / (CODES - 1)
    if not lsb > 0:
        raise BenchError(f"end-point line falls ({lsb:.3e} V a code)")
    return (np.asarray(volts) - low) / lsb - np.asarray(codes)


def largest(values):
    return float(np.max(np.abs(values)))


def linearity_figures(untrimmed, trimmed):
    """The model rows' figures from the all-codes sweeps before and after trim."""
    _, inl_before, dnl_before = part.linearity(untrimmed)
    _, inl_after, dnl_after = part.linearity(trimmed)
    figures = {"inl_trim_lsb": largest(inl_after),
               "inl_untrim_lsb": largest(inl_before),
               "dnl_growth_lsb": largest(dnl_after) - largest(dnl_before)}
    figures["inl_within_0p75"] = 1.0 if figures["inl_trim_lsb"] <= INL_LIMIT_LSB else 0.0
    return figures, (inl_before, dnl_before, inl_after, dnl_after)


def agreement(readings, model_untrimmed):
    """Untrimmed INL at codes 32k and 1023, transistors against the model."""
    by_state = {(row["code"], row["cal"]): row["vout"] for row in readings}
    codes = [32 * segment for segment in range(32)] + [CODES - 1]
    transistor = np.array([by_state[(code, CAL_MID)] for code in codes])
    model = model_untrimmed[codes]
    inl_transistor = endpoint_inl(transistor, codes, transistor[0], transistor[-1])
    inl_model = endpoint_inl(model, codes, model[0], model[-1])
    return largest(inl_transistor - inl_model), codes, inl_transistor, inl_model


def output_errors(low, high, parameters):
    """Offset error (V) and gain error (ideal LSB) from the outputs at codes 0 and 1023.

    The references are those at the DAC's pins, which the model is fed.
    """
    lsb = (parameters["vrefh_v"] - parameters["vrefl_v"]) / CODES
    if not lsb > 0:
        raise BenchError(f"reference span {lsb * CODES:.3e} V is not positive")
    return {"offset_error_v": float(low - parameters["vrefl_v"]),
            "gain_error_lsb": float((high - low) / lsb - (CODES - 1))}


def held_ends(untrimmed, cal, parameters):
    """Outputs at codes 0 and 1023 with the held cal codes, from a sweep at cal 128.

    The model adds the cal term to the amplifier's output unscaled, so the held
    cal code only moves each output by its own term less that of cal 128.
    """
    weights, half_scale = parameters["cal_bit_weights_v"], parameters["cal_half_scale_v"]
    middle = part.cal_term(CAL_MID, weights, half_scale)
    return tuple(float(untrimmed[code] + part.cal_term(int(cal[code]), weights, half_scale)
                       - middle) for code in (0, CODES - 1))


def error_figures(at_test, at_corner=None):
    """Printed output errors at the trim conditions, and their drift to the corner's."""
    figures = {"offset_error_mv": at_test["offset_error_v"] * 1e3,
               "gain_error_lsb": at_test["gain_error_lsb"]}
    if at_corner is not None:
        figures["offset_error_drift_mv"] = (at_corner["offset_error_v"]
                                            - at_test["offset_error_v"]) * 1e3
        figures["gain_error_drift_lsb"] = at_corner["gain_error_lsb"] - at_test["gain_error_lsb"]
    return figures


def trimmed_states(cal):
    """Code 0 at cal 128 first, for the draw check, then the trimmed codes."""
    codes = [0] + [32 * segment + AGREE_TRIM_POSITION for segment in range(32)] + [CODES - 1]
    return [(0, CAL_MID)] + [(code, int(cal[code])) for code in codes]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED",
             "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    return {name: os.environ[name] for name in names}


def transistor_deck(env, states, name, prefix, trim_run, repeat_run):
    text = part_deck.deck(states, name=name, header=env["SIGNOFF_HEADER"],
                          netlist=env["SIGNOFF_NETLIST"], trim=trim_run,
                          repeat=repeat_run, prefix=prefix)
    return text.replace("$ROOT", str(ROOT))


def run(env):
    folder = Path(env["SIGNOFF_DIR"])
    seed = int(env["SIGNOFF_SEED"])
    temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    at_trim = (abs(temp - part.TRIM_TEMP_C) < 1e-9 and abs(vdd - part.TRIM_VDD_V) < 1e-9)
    agree = 1 <= seed <= AGREE_SAMPLES
    osdi = compile_model(folder)

    # transistors: the corner, the trim conditions where they differ, the repeat
    states = list(part_deck.STATES)
    if agree:
        states += [(code, CAL_MID) for code in part_deck.ODD_TAP_CODES]
    outputs = ["part_corner.txt"] + ([] if at_trim else ["part_trim.txt"])
    repeat_run = abs(temp - part.TRIM_TEMP_C) > 1e-9
    if repeat_run:
        outputs.append("part_repeat.txt")
    ngspice(folder, "model_part.sp",
            transistor_deck(env, states, "model_part.sp", "part", not at_trim, repeat_run),
            outputs)
    conditions, settle, repeat_shift = part.measure(folder, states, "part",
                                                    not at_trim, repeat_run)
    at_corner = conditions["corner"]["parameters"]
    at_test = conditions["trim"]["parameters"]

    # final test on the model at 27 C and 1.8 V
    points = [(code, CAL_MID) for code in range(CODES)] + [(STEP_CODE, 0), (STEP_CODE, 255)]
    tested = sweep(folder, "model_test", at_test, points, osdi)
    step = (tested[-1] - tested[-2]) / 255
    result = trim.trim_part(tested[0:CODES:32], tested[CODES - 1], tested[0:32], step)
    knots = result.knots
    cal = rtl_codes.cal_codes(knots, folder / "rtl")

    # knots held at the corner's conditions
    points = ([(code, CAL_MID) for code in range(CODES)]
              + [(code, int(cal[code])) for code in range(CODES)])
    held = sweep(folder, "model_corner", at_corner, points, osdi)
    untrimmed, trimmed = held[:CODES], held[CODES:]
    figures, (inl_before, dnl_before, inl_after, dnl_after) = linearity_figures(untrimmed,
                                                                                 trimmed)

    # offset and gain error as shipped
    # A corner part has no held sweep at the trim conditions, so its held ends
    # come from the untrimmed sweep and the cal terms. The tt parts, which have
    # that sweep, must agree with it.
    test_ends = held_ends(tested, cal, at_test)
    if at_trim:
        miss = max(abs(test_ends[0] - trimmed[0]), abs(test_ends[1] - trimmed[-1]))
        if miss > HELD_END_LIMIT_V:
            raise BenchError(f"held codes 0 and 1023 read {miss * 1e6:.3f} uV away from the "
                             "untrimmed sweep with the cal terms")
    errors = {"trim": output_errors(*test_ends, at_test),
              "untrimmed": {"trim": output_errors(tested[0], tested[CODES - 1], at_test)}}
    errors["trim"].update(temp_c=at_test["temp_c"], vdd_v=at_test["vdd_v"])
    if not at_trim:
        errors["corner"] = output_errors(trimmed[0], trimmed[-1], at_corner)
        errors["corner"].update(temp_c=at_corner["temp_c"], vdd_v=at_corner["vdd_v"])
        errors["untrimmed"]["corner"] = output_errors(untrimmed[0], untrimmed[-1], at_corner)
    output_figures = error_figures(errors["trim"], errors.get("corner"))

    report = {"seed": seed, "temp_c": temp, "vdd_v": vdd, "knots": [int(k) for k in knots],
              "clamped": list(result.clamped), "trim_messages": list(result.messages),
              "cal_step_v": float(step), "predicted_inl_lsb": float(result.inl_after_lsb),
              "cal_codes": [int(c) for c in cal],
              "vout_untrimmed_v": untrimmed.tolist(), "vout_trimmed_v": trimmed.tolist(),
              "inl_untrimmed_lsb": inl_before.tolist(), "inl_trimmed_lsb": inl_after.tolist(),
              "dnl_untrimmed_lsb": dnl_before.tolist(), "dnl_trimmed_lsb": dnl_after.tolist(),
              "settle_shift_v": settle, "repeat_tap_shift_v": repeat_shift,
              "offset_drift_v": at_corner["offset_difference_v"] - at_test["offset_difference_v"],
              "output_errors": errors}

    # model against transistors, untrimmed
    if agree:
        figures["agree_lsb"], codes, inl_transistor, inl_model = agreement(
            conditions["corner"]["readings"], untrimmed)
        report["agree"] = {"codes": codes, "transistor_inl_lsb": inl_transistor.tolist(),
                           "model_inl_lsb": inl_model.tolist()}

    # model against transistors, trimmed, on the same draw
    if agree and at_trim:
        states = trimmed_states(cal)
        ngspice(folder, "model_trimmed.sp",
                transistor_deck(env, states, "model_trimmed.sp", "trimmed", False, False),
                ["trimmed_corner.txt"])
        source = "trimmed_corner.txt"
        point, readings, _, shift = part.split_run(part.read_rows(folder / source), states, source)
        part.check_conditions(point, part.TRIM_TEMP_C, part.TRIM_VDD_V, source)
        if shift > part.SETTLE_LIMIT_V:
            raise BenchError(f"{source}: a reading moved by {shift * 1e6:.3f} uV, "
                             "so the transient did not settle")
        draw = part.voltage_shift(conditions["corner"]["operating_point"], point,
                                  ("vout", "even", "odd", "e", "o"))
        report["draw_shift_v"] = draw
        if draw > DRAW_LIMIT_V:
            raise BenchError(f"code 0 reads {draw * 1e6:.3f} uV away from the first run, "
                             "so the trimmed run is another mismatch draw")
        volts = np.array([row["vout"] for row in readings[1:]])
        codes = [code for code, _ in states[1:]]
        inner = slice(1, len(codes) - 1)
        inl_transistor = endpoint_inl(volts, codes, volts[0], volts[-1])[inner]
        model = trimmed[codes]
        inl_model = endpoint_inl(model, codes, model[0], model[-1])[inner]
        figures["agree_trim_lsb"] = largest(inl_transistor - inl_model)
        report["agree_trim"] = {"codes": codes[inner], "transistor_inl_lsb": inl_transistor.tolist(),
                                "model_inl_lsb": inl_model.tolist()}

    report["figures"] = dict(figures, **output_figures)
    (folder / "model.json").write_text(json.dumps(report, indent=1) + "\n")

    print(f"# seed {seed}: {temp:.1f} C, {vdd:.3f} V; knots {' '.join(str(k) for k in knots)}")
    print(f"# cal step {step * 1e6:.3f} uV; predicted trimmed INL {result.inl_after_lsb:.4f} LSB")
    for message in result.messages:
        print(f"# trim: {message}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    print(f"offset_drift_mv = {report['offset_drift_v'] * 1e3:.6g}")
    print(f"knots_clamped = {len(result.clamped)}")
    if "corner" in errors:
        span = errors["corner"]["temp_c"] - errors["trim"]["temp_c"]
        print(f"# output error drift from {errors['trim']['temp_c']:.1f} C, "
              f"{errors['trim']['vdd_v']:.3f} V to {errors['corner']['temp_c']:.1f} C, "
              f"{errors['corner']['vdd_v']:.3f} V, a span of {span:+.1f} C")
    for name, number in output_figures.items():
        print(f"{name} = {number:.6g}")


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        run(environment())
    except (BenchError, part.PartError, trim.TrimError, ValueError, RuntimeError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
