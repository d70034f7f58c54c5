#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# offset_budget.py
# Tap buffer offset and drift budget by device
# ------------------------------------------------------------------------------
"""Command of the offset_budget bench, run by signoff once a corner.

    python3 benches/offset_budget.py

Works in $SIGNOFF_DIR with the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
Shifts each MOS of one tap buffer in turn, by a source in series with its gate
(threshold) and by a current beside it (current factor), at 27 C and 1.8 V and
at both temperature ends on the corner's supply, and reads the follower's
output. Writes budget.json and prints the corner's totals. Any failed
simulation or missing reading exits 1.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from trim import wrdata  # noqa: E402

BUFFER = ROOT / "cells" / "crudac_tapbuf.sp"
KIT_GLOBAL = Path("sky130A/libs.tech/combined/continuous/models_global.spice")
MATCHING = {"nfet": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
            "pfet": "sw_mm_vth0_sky130_fd_pr__pfet_01v8"}

THRESHOLD_STEP_V = 2e-3
CURRENT_STEP = 0.01
TEST = ("test", 27.0, 1.8)
INPUTS_V = {"code0": 0.2, "code1023": 0.712}
NEIGHBOUR_V = 0.016
TRIP_SWEEP = (0.7, 1.9, 0.005)
FIRST_STAGE = ["XP1", "XP4", "XP5", "XN2", "XN3", "XN4", "XN5", "XP6", "XP7"]


class BudgetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Buffer and kit
# ------------------------------------------------------------------------------
def read_devices(path=BUFFER):
    """MOS devices of the tap buffer: name, nodes, kind and size."""
    devices = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        kind = "nfet" if "nfet_01v8" in model else "pfet" if "pfet_01v8" in model else None
        if kind is None:
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        devices.append({"name": words[0], "drain": words[1], "gate": words[2],
                        "source": words[3], "bulk": words[4], "kind": kind,
                        "line": line, "w": float(sizes["w"]), "l": float(sizes["l"])})
    if not devices:
        raise BudgetError(f"{path}: no MOS devices")
    return devices


def matching_constants(pdk_root):
    """Threshold matching constants of the kit, in V um."""
    path = Path(pdk_root) / KIT_GLOBAL
    if not path.is_file():
        raise BudgetError(f"no kit matching constants at {path}")
    text = path.read_text()
    constants = {}
    for kind, name in MATCHING.items():
        found = re.search(rf"^\+\s*{name}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
        if not found:
            raise BudgetError(f"{path}: no {name}")
        constants[kind] = float(found.group(1))
    return constants


def threshold_sigma(device, constants):
    """Threshold sigma of one device by the kit's formula, in V.

    The nfet's geometry terms multiply its whole threshold shift, the
    mismatch term included; the pfet's multiply the corner shift alone.
    """
    w, l = device["w"], device["l"]
    sigma = constants[device["kind"]] / math.sqrt(w * l)
    if device["kind"] == "nfet":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def _node(net):
    return "0" if net == "vss" else net


def buffer_lines(devices):
    """The buffer flattened, each MOS with its gate source and current source."""
    lines = []
    body = BUFFER.read_text().splitlines()
    inside = False
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
            continue
        if words and words[0].lower() == ".ends":
            inside = False
        if not inside or not words or line.startswith("*"):
            continue
        name = words[0]
        device = next((d for d in devices if d["name"] == name), None)
        nodes = words[1:5] if device else words[1:3] if name.upper().startswith("X") else []
        rest = [_node(word) for word in words[1 + len(nodes):]]
        mapped = [_node(net) for net in nodes]
        if device:
            key = name.lower()
            mapped[1] = f"g_{key}"
            high, low = ((device["drain"], device["source"]) if device["kind"] == "nfet"
                         else (device["source"], device["drain"]))
            lines += [f"vg_{key} {_node(device['gate'])} g_{key} dc 0",
                      f"ic_{key} {_node(high)} {_node(low)} dc 0"]
        lines.append(" ".join([name] + mapped + rest))
    return lines


def bench_lines(devices, input_v):
    return ["vvdd   vdd_src 0 {vdd}",
            "rvdd   vdd_src vdd 1",
            "iibias 0 ibias {ibias}",
            f"vin    in 0 dc {input_v}",
            f"vnext  next 0 dc {input_v - NEIGHBOUR_V}",
            "",
            "* bias, the other sinks to the supply",
            "xbias ibias 0 ref pd_n ib vdd vdd vdd vdd 0 crudac_bias",
            "",
            "* buffer under test, follower, fine string to the neighbouring tap",
            *buffer_lines(devices),
            "xfine out next 0 0 0 0 0 0 tree vdd 0 crudac_fine"]


def trip_deck(header, netlist):
    sels = " ".join(["vdd"] + ["0"] * 32)
    start, stop, step = TRIP_SWEEP
    return "\n".join([
        "crudac offset budget, detector trip",
        f".include {header}", f".include {netlist}",
        "vvdd vdd 0 {vdd}",
        "iibias 0 ibias {ibias}",
        "xbias ibias 0 ref pd_n ib vdd vdd vdd vdd 0 crudac_bias",
        f"xhold ref {sels} heven hodd hvout 0 pd_n 0 hold_n amp_n vdd 0 crudac_hold",
        "rheven heven 0 1meg", "rhodd hodd 0 1meg", "rhvout hvout 0 1meg",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"dc vvdd {start} {stop} {step}",
        "wrdata trip.txt v(vdd) v(hold_n)",
        ".endc", ".end", ""])


def _probe(device, quantity):
    model = "sky130_fd_pr__nfet_01v8" if device["kind"] == "nfet" else "sky130_fd_pr__pfet_01v8"
    return f"@m.{device['name'].lower()}.m{model}[{quantity}]"


def _read_offset(lines, label):
    """An operating point and its offset, echoed under label."""
    lines += ["op", "let offset = v(out) - v(in)",
              f'echo "@@ {label} $&offset" >> readings.txt']


def _read_op(lines, label, devices):
    """Echo the offset, and every device's drain current, V_DS and V_DSsat."""
    _read_offset(lines, f"{label} offset")
    for device in devices:
        key = device["name"].lower()
        for quantity in ("id", "vds", "vdsat"):
            lines += [f"let q = {_probe(device, quantity)}",
                      f'echo "@@ {label} {quantity} {key} $&q" >> readings.txt']


def budget_deck(header, netlist, devices, corner_vdd, trip_v, currents):
    """Every shift at every condition, and the headroom at the trip.

    currents holds each device's drain current at each condition and input,
    from a first run of the same deck without shifts (None on that run).
    """
    lines = ["crudac offset budget", f".include {header}", f".include {netlist}",
             *bench_lines(devices, INPUTS_V["code1023"]),
             ".control", "set num_threads=1", "set numdgt=12",
             "option reltol=1e-6 vntol=1e-9 abstol=1e-14"]
    for label, temp, vdd in conditions(corner_vdd):
        lines += [f"option temp={temp}", f"alter vvdd dc = {vdd}"]
        for code, input_v in INPUTS_V.items():
            lines += [f"alter vin dc = {input_v}",
                      f"alter vnext dc = {input_v - NEIGHBOUR_V}"]
            tag = f"{label} {code}"
            _read_op(lines, f"{tag} nominal", devices)
            if currents is None:
                continue
            for device in devices:
                key = device["name"].lower()
                amps = abs(currents[(tag, key)])
                for source, shift, kind in ((f"vg_{key}", THRESHOLD_STEP_V, "vt"),
                                            (f"ic_{key}", CURRENT_STEP * amps, "beta")):
                    for sign, name in ((1, "plus"), (-1, "minus")):
                        lines.append(f"alter {source} dc = {sign * shift:.6e}")
                        _read_offset(lines, f"{tag} {kind}_{name} {key}")
                    lines.append(f"alter {source} dc = 0")
    if trip_v is not None and currents is not None:
        for label, temp, _ in conditions(corner_vdd)[1:]:
            lines += [f"option temp={temp}", f"alter vvdd dc = {trip_v}"]
            for code, input_v in INPUTS_V.items():
                lines += [f"alter vin dc = {input_v}",
                          f"alter vnext dc = {input_v - NEIGHBOUR_V}"]
                _read_op(lines, f"{label} {code} trip", devices)
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def conditions(corner_vdd):
    """Trim conditions, then both temperature ends on the corner's supply."""
    return [TEST, ("cold", -40.0, corner_vdd), ("hot", 105.0, corner_vdd)]


# ------------------------------------------------------------------------------
# Runs and readings
# ------------------------------------------------------------------------------
def ngspice(folder, name, text):
    """Run one deck, return what it echoed into readings.txt."""
    folder = Path(folder)
    (folder / name).write_text(text)
    echoed = folder / "readings.txt"
    echoed.unlink(missing_ok=True)
    log = folder / (Path(name).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BudgetError(f"ngspice exited {result.returncode} on {name}, see {log}")
    for marker in ("Error", "error:", "singular matrix", "Timestep too small"):
        if marker in output:
            raise BudgetError(f"{name}: ngspice reported '{marker}', see {log}")
    if not echoed.is_file():
        return ""
    text = echoed.read_text()
    echoed.rename(folder / (Path(name).stem + ".readings"))
    return text


def readings(output):
    """Echoed readings as a dict keyed by their words, values in SI units."""
    values = {}
    for line in output.splitlines():
        if not line.startswith("@@ "):
            continue
        words = line.split()
        try:
            values[tuple(words[1:-1])] = float(words[-1])
        except ValueError as error:
            raise BudgetError(f"unreadable reading: {line!r}") from error
    if not values:
        raise BudgetError("ngspice echoed no reading")
    return values


def trip_voltage(path):
    """Lowest supply at which hold_n passes half the supply, rising."""
    table = wrdata.read(path, required=("v(vdd)", "v(hold_n)"))
    supply, hold = table.column("v(vdd)"), table.column("v(hold_n)")
    above = hold > 0.5 * supply
    for index in range(1, len(supply)):
        if above[index] and not above[index - 1]:
            low, high = hold[index - 1] - 0.5 * supply[index - 1], hold[index] - 0.5 * supply[index]
            share = low / (low - high)
            return float(supply[index - 1] + share * (supply[index] - supply[index - 1]))
    raise BudgetError(f"{path}: hold_n never passes half the supply")


def _reading(values, *key):
    if key not in values:
        raise BudgetError(f"no reading {' '.join(key)}")
    return values[key]


def budget(values, devices, constants, corner_vdd):
    """Referral factors, offset and drift sigmas of every device."""
    table = {}
    for code in INPUTS_V:
        for device in devices:
            key = device["name"].lower()
            sigma_vt = threshold_sigma(device, constants)
            entry = {"sigma_vt_v": sigma_vt}
            for label, _, _ in conditions(corner_vdd):
                tag = (label, code)
                vt = (_reading(values, *tag, "vt_plus", key)
                      - _reading(values, *tag, "vt_minus", key)) / (2 * THRESHOLD_STEP_V)
                beta = (_reading(values, *tag, "beta_plus", key)
                        - _reading(values, *tag, "beta_minus", key)) / (2 * CURRENT_STEP)
                entry[label] = {"vt_gain": vt, "beta_v_per_unit": beta,
                                "offset_sigma_v": abs(vt) * sigma_vt}
            for label in ("cold", "hot"):
                entry[f"drift_{label}_sigma_v"] = abs(entry[label]["vt_gain"]
                                                      - entry["test"]["vt_gain"]) * sigma_vt
            table.setdefault(code, {})[device["name"]] = entry
    return table


def headroom(values, devices, corner_vdd, trip_v):
    """V_DS less V_DSsat of each first-stage device, and the tail's V_SD."""
    rows = {}
    cases = [(label, code, supply) for label, _, _ in conditions(corner_vdd)[1:]
             for code in INPUTS_V for supply in ("nominal", "trip")]
    for label, code, supply in cases:
        margins = {}
        for device in devices:
            if device["name"] not in FIRST_STAGE:
                continue
            key = device["name"].lower()
            vds = abs(_reading(values, label, code, supply, "vds", key))
            vdsat = abs(_reading(values, label, code, supply, "vdsat", key))
            margins[device["name"]] = vds - vdsat
        tail = abs(_reading(values, label, code, supply, "vds",
                            next(d["name"].lower() for d in devices if d["name"] == "XP1")))
        rows[f"{label} {code} {supply}"] = {"margin_v": margins, "tail_vsd_v": tail,
                                            "supply_v": corner_vdd if supply == "nominal"
                                            else trip_v}
    return rows


def totals(table, code, label):
    offset = math.sqrt(sum(entry[label]["offset_sigma_v"] ** 2 for entry in table[code].values()))
    return offset


def run(env):
    folder = Path(env["SIGNOFF_DIR"])
    corner_vdd = float(env["SIGNOFF_VDD"])
    corner_temp = float(env["SIGNOFF_TEMP"])
    devices = read_devices()
    constants = matching_constants(env["PDK_ROOT"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]

    ngspice(folder, "trip.sp", trip_deck(header, netlist))
    trip_v = trip_voltage(folder / "trip.txt")

    first = readings(ngspice(folder, "nominal.sp",
                             budget_deck(header, netlist, devices, corner_vdd, None, None)))
    currents = {(f"{label} {code}", device["name"].lower()):
                _reading(first, label, code, "nominal", "id", device["name"].lower())
                for label, _, _ in conditions(corner_vdd) for code in INPUTS_V
                for device in devices}
    values = readings(ngspice(folder, "budget.sp",
                              budget_deck(header, netlist, devices, corner_vdd, trip_v,
                                          currents)))

    table = budget(values, devices, constants, corner_vdd)
    rooms = headroom(values, devices, corner_vdd, trip_v)
    end = "cold" if corner_temp < 27.0 else "hot"
    report = {"corner": env.get("SIGNOFF_CORNER", ""), "temp_c": corner_temp,
              "vdd_v": corner_vdd, "trip_v": trip_v, "devices": table, "headroom": rooms,
              "nominal_offset_v": {f"{label} {code}": _reading(values, label, code,
                                                               "nominal", "offset")
                                   for label, _, _ in conditions(corner_vdd)
                                   for code in INPUTS_V}}
    (folder / "budget.json").write_text(json.dumps(report, indent=1) + "\n")

    top = "code1023"
    printed = {"offset_sigma_mv": totals(table, top, "test") * 1e3,
               "offset_sigma_corner_mv": totals(table, top, end) * 1e3,
               "drift_sigma_mv": math.sqrt(sum(entry[f"drift_{end}_sigma_v"] ** 2
                                               for entry in table[top].values())) * 1e3,
               "trip_v": trip_v,
               "headroom_min_v": min(min(row["margin_v"].values())
                                     for name, row in rooms.items()
                                     if name.startswith(end) and name.endswith("nominal"))}
    for name, number in printed.items():
        print(f"{name} = {number:.6g}")
    return printed


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"offset_budget.py: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    try:
        run(os.environ)
    except (BudgetError, ValueError, OSError) as error:
        print(f"offset_budget.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
