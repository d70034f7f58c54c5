# ------------------------------------------------------------------------------
# test_part.py
# Known answers for the part bench measurement
# ------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import part  # noqa: E402

LOW = 0.2
TAP_STEP = 16e-3
LSB = 0.5e-3
CAL_UNIT = 62.5e-6


# ------------------------------------------------------------------------------
# Synthetic parts
# ------------------------------------------------------------------------------
def ideal_part(**changes):
    spec = {"taps": LOW + TAP_STEP * np.arange(33),
            "offset_e": 0.0, "offset_o": 0.0,
            "fractions": np.arange(33) / 32,
            "gain": 1.0, "offset": 0.0,
            "weights": CAL_UNIT * 2.0 ** np.arange(8), "half_scale": 128 * CAL_UNIT,
            "temp": 27.0, "vdd": 1.8}
    spec.update(changes)
    return spec


def states():
    points = [(32 * segment, 128) for segment in range(0, 31, 2)] + [(1023, 128)]
    return points + [(512, 0)] + [(512, 1 << bit) for bit in range(7)]


def test_state_table_matches_the_deck():
    assert part.STATES == states()


def reading(spec, code, cal):
    taps = spec["taps"]
    segment, node = part.code_node(code)
    even_tap = segment if segment % 2 == 0 else segment + 1
    odd_tap = segment + 1 if segment % 2 == 0 else segment
    e = taps[even_tap] + spec["offset_e"]
    o = taps[odd_tap] + spec["offset_o"]
    nodes = e + np.asarray(spec["fractions"]) * (o - e)
    tree = nodes[node]
    shift = part.cal_term(cal, spec["weights"], spec["half_scale"])
    vout = spec["gain"] * tree + spec["offset"] + shift
    row = {"v(temp_probe)": spec["temp"], "v(vdd)": spec["vdd"],
           "v(vrefh)": 0.712, "v(vrefl)": LOW,
           "v(xdac.even)": taps[even_tap], "v(xdac.odd)": taps[odd_tap],
           "v(xdac.e)": e, "v(xdac.o)": o, "v(xdac.tree)": tree,
           "v(xdac.sum)": vout - shift, "v(vout)": vout}
    row.update({f"v(xdac.xfine.n{n})": nodes[n] for n in range(1, 32)})
    return row


def short_rows(spec):
    rows = []
    for index, point in enumerate(states()):
        row = {part.COLUMNS[name]: value for name, value in reading(spec, *point).items()}
        row["state"] = index
        row["code"], row["cal"] = point
        rows.append(row)
    return rows


DWELL = 20e-6


def wrdata_text(rows, back_shift=0.0, dwell_shift=0.0):
    """The deck's rows: the operating point at time 0, each dwell read halfway
    and at its end, and the return to state 0, whose odd tap is moved by
    back_shift. The halfway reading of the last state is moved by dwell_shift."""
    names = ["time", "v(state)"] + list(rows[0])
    back = dict(rows[0])
    back["v(xdac.odd)"] += back_shift
    timed = [(0.0, 0, rows[0])]
    for number, row in enumerate(rows):
        early = dict(row)
        if number == len(rows) - 1:
            early["v(vout)"] += dwell_shift
        timed += [((number + 0.5) * DWELL, number, early), ((number + 1) * DWELL, number, row)]
    timed += [((len(rows) + 0.5) * DWELL, 0, back), ((len(rows) + 1) * DWELL, 0, back)]
    lines = [" ".join(names)]
    for time, state, row in timed:
        lines.append(" ".join(f"{value:.12e}" for value in [time, state] + list(row.values())))
    return "\n".join(lines) + "\n"


def write_part(folder, corner, trim=None, repeat_shift=0.0, back_shift=0.0, dwell_shift=0.0):
    trim = trim or ideal_part()
    corner_rows = [reading(corner, *point) for point in states()]
    repeat = dict(corner_rows[0])
    repeat["v(xdac.odd)"] += repeat_shift
    (folder / "part_corner.txt").write_text(wrdata_text(corner_rows, back_shift, dwell_shift))
    (folder / "part_trim.txt").write_text(wrdata_text([reading(trim, *point)
                                                        for point in states()]))
    # the repeat is the operating point and one reading after it
    lines = wrdata_text([repeat]).splitlines()
    (folder / "part_repeat.txt").write_text("\n".join(lines[:3]) + "\n")
    return folder


@pytest.fixture(autouse=True)
def no_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
def test_ideal_part_is_linear(tmp_path):
    printed = part.run(write_part(tmp_path, ideal_part(offset_e=2e-3, offset_o=2e-3)))
    for name, number in printed.items():
        assert abs(number) < 1e-9, name


def test_buffer_o_one_millivolt_high(tmp_path):
    printed = part.run(write_part(tmp_path, ideal_part(offset_o=1e-3),
                                  trim=ideal_part(offset_o=-1e-3)))
    # code 1023 is node 1 of an odd segment, 1/32 of the offset high
    lsb = (1023 * LSB + 1e-3 / 32) / 1023
    # code 32 is buffer O on tap 1
    assert printed["inl_untrim_lsb"] == pytest.approx((1e-3 - 32 * (1e-3 / 32) / 1023) / lsb,
                                                      abs=1e-6)
    assert printed["inl_untrim_lsb"] == pytest.approx(1.99792, abs=1e-4)
    # each step on an odd segment is 1/32 mV short
    assert printed["dnl_untrim_lsb"] == pytest.approx(1 - (LSB - 1e-3 / 32) / lsb, abs=1e-6)
    assert printed["dnl_untrim_lsb"] == pytest.approx(0.06256, abs=1e-4)
    # odd taps stand 1 mV above their neighbours
    assert printed["zigzag_lsb"] == pytest.approx(1e-3 / lsb, abs=1e-6)
    assert printed["zigzag_lsb_trim_cond"] == pytest.approx(-1e-3 / lsb, abs=1e-3)


def test_json_holds_both_conditions(tmp_path):
    part.run(write_part(tmp_path, ideal_part(temp=105.0, vdd=1.7)))
    report = json.loads((tmp_path / "part.json").read_text())
    corner = report["conditions"]["corner"]
    assert corner["temp_c"] == 105.0 and corner["vdd_v"] == 1.7
    assert len(corner["taps_v"]) == 33 and len(corner["fine_fractions"]) == 33
    assert len(corner["inl_lsb"]) == 1024 and len(corner["dnl_lsb"]) == 1023
    assert report["conditions"]["trim"]["figures"]["inl_untrim_lsb"] < 1e-9


# ------------------------------------------------------------------------------
# Code mapping
# ------------------------------------------------------------------------------
def test_code_to_node():
    assert part.code_node(0) == (0, 0)
    assert part.code_node(31) == (0, 31)
    assert part.code_node(32) == (1, 32)
    assert part.code_node(33) == (1, 31)
    assert part.code_node(63) == (1, 1)
    assert part.code_node(64) == (2, 0)
    assert part.code_node(1023) == (31, 1)
    with pytest.raises(part.PartError):
        part.code_node(1024)


def test_odd_segments_reverse_the_string():
    fractions = np.arange(33) / 32
    fractions[1] += 0.01
    moved = (part.tree_voltages(part.parameters(short_rows(ideal_part(fractions=fractions))))
             - part.tree_voltages(part.parameters(short_rows(ideal_part()))))
    shift = 0.01 * TAP_STEP
    codes = np.nonzero(np.abs(moved) > 1e-9)[0]
    expected = [32 * segment + 1 for segment in range(0, 32, 2)]
    expected += [32 * segment + 31 for segment in range(1, 32, 2)]
    assert list(codes) == sorted(expected)
    # node 1 lies one unit above buffer E, which is the top tap on odd segments
    assert moved[1] == pytest.approx(shift, rel=1e-6)
    assert moved[63] == pytest.approx(-shift, rel=1e-6)
    assert moved[1023] == pytest.approx(-shift, rel=1e-6)


def test_code_1023_is_node_1_of_segment_31():
    volts = part.tree_voltages(part.parameters(short_rows(ideal_part())))
    assert volts[1023] == pytest.approx(LOW + 1023 * LSB, abs=1e-12)
    assert volts[992] == pytest.approx(LOW + 31 * TAP_STEP, abs=1e-12)


# ------------------------------------------------------------------------------
# Cal path and amplifier
# ------------------------------------------------------------------------------
def test_cal_weights_and_amplifier():
    weights = CAL_UNIT * 2.0 ** np.arange(8) * (1 + 0.01 * np.arange(8))
    spec = ideal_part(weights=weights, half_scale=129 * CAL_UNIT, gain=0.999, offset=-1.5e-3)
    found = part.parameters(short_rows(spec))
    assert found["cal_bit_weights_v"] == pytest.approx(weights, abs=1e-12)
    assert found["cal_half_scale_v"] == pytest.approx(129 * CAL_UNIT, abs=1e-12)
    assert found["amp_gain"] == pytest.approx(0.999, abs=1e-9)
    assert found["amp_offset_v"] == pytest.approx(-1.5e-3, abs=1e-12)


def test_cal_term_at_mid_scale_is_one_unit():
    weights = CAL_UNIT * 2.0 ** np.arange(8)
    assert part.cal_term(128, weights, 128 * CAL_UNIT) == pytest.approx(CAL_UNIT)
    assert part.cal_term(0, weights, 128 * CAL_UNIT) == pytest.approx(-127 * CAL_UNIT)


# ------------------------------------------------------------------------------
# Faulty input
# ------------------------------------------------------------------------------
def test_repeat_that_moved_fails(tmp_path, capsys):
    write_part(tmp_path, ideal_part(), repeat_shift=2e-6)
    assert part.main(["part.py", str(tmp_path)]) == 1
    assert "moved by 2.000 uV" in capsys.readouterr().err


def test_repeat_within_a_microvolt_passes(tmp_path):
    write_part(tmp_path, ideal_part(), repeat_shift=0.5e-6)
    assert part.main(["part.py", str(tmp_path)]) == 0


def test_return_that_did_not_settle_fails(tmp_path, capsys):
    write_part(tmp_path, ideal_part(), back_shift=3e-6)
    assert part.main(["part.py", str(tmp_path)]) == 1
    assert "moved by 3.000 uV" in capsys.readouterr().err


def test_dwell_that_did_not_settle_fails(tmp_path, capsys):
    write_part(tmp_path, ideal_part(), dwell_shift=-2.5e-6)
    assert part.main(["part.py", str(tmp_path)]) == 1
    assert "moved by 2.500 uV within its dwell" in capsys.readouterr().err


def test_dwell_within_two_microvolts_passes(tmp_path, capsys):
    write_part(tmp_path, ideal_part(), dwell_shift=1.5e-6)
    assert part.main(["part.py", str(tmp_path)]) == 0


def test_corner_run_at_the_wrong_temperature_fails(tmp_path, capsys, monkeypatch):
    write_part(tmp_path, ideal_part(temp=105.0))
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert part.main(["part.py", str(tmp_path)]) == 1
    assert "part_corner.txt ran at 105.00 C" in capsys.readouterr().err


def test_corner_run_at_the_wrong_supply_fails(tmp_path, capsys, monkeypatch):
    write_part(tmp_path, ideal_part(vdd=1.8))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    assert part.main(["part.py", str(tmp_path)]) == 1
    assert "not 27.00 C and 1.7000 V" in capsys.readouterr().err


def test_corner_run_at_its_conditions_passes(tmp_path, monkeypatch):
    write_part(tmp_path, ideal_part(temp=-40.0, vdd=1.698))
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    assert part.main(["part.py", str(tmp_path)]) == 0


@pytest.mark.parametrize("corner_o, trim_o", [(0.3e-3, -0.2e-3), (-0.2e-3, 0.3e-3)])
def test_offset_drift_is_signed(tmp_path, capsys, corner_o, trim_o):
    # buffer E is 1 mV high in both runs, so only buffer O's change is drift
    printed = part.run(write_part(tmp_path, ideal_part(offset_e=1e-3, offset_o=corner_o),
                                  trim=ideal_part(offset_e=1e-3, offset_o=trim_o)))
    assert printed["offset_drift_mv"] == pytest.approx(-(corner_o - trim_o) * 1e3, abs=1e-9)


def test_return_within_two_microvolts_passes(tmp_path, capsys):
    write_part(tmp_path, ideal_part(), back_shift=1.5e-6)
    assert part.main(["part.py", str(tmp_path)]) == 0
    assert "settle_shift_uv = 1.5" in capsys.readouterr().out


def test_trim_condition_not_at_27_c_fails(tmp_path, capsys):
    write_part(tmp_path, ideal_part(temp=105.0), trim=ideal_part(temp=105.0))
    assert part.main(["part.py", str(tmp_path)]) == 1
    assert "part_trim.txt ran at 105.00 C and 1.8000 V, not 27.00 C" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    write_part(tmp_path, ideal_part())
    (tmp_path / "part_trim.txt").unlink()
    assert part.main(["part.py", str(tmp_path)]) == 1
    assert "part_trim.txt: no such file" in capsys.readouterr().err


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("e-01", "e-0x", 1), "not a number"),
    (lambda text: text.replace("v(xdac.odd)", "v(xdac.odd2)", 1), "no column v(xdac.odd)"),
    (lambda text: text.rsplit(" ", 1)[0] + "\n", "has 43 fields, 44 expected"),
    (lambda text: text.replace("2.000000000000e-01", "nan", 1), "not finite"),
    (lambda text: "\n".join(text.splitlines()[:5]) + "\n", "4 rows, the deck writes 53"),
    (lambda text: text.replace("\n2.000000000000e-05 0.000000000000e+00",
                               "\n2.000000000000e-05 5.000000000000e-01", 1), "lies between states"),
    (lambda text: text.replace("\n4.000000000000e-05 1.000000000000e+00",
                               "\n4.000000000000e-05 2.000000000000e+00", 1),
     "state 2 read where state 1 belongs"),
    (lambda text: "", "no rows"),
])
def test_garbled_input_fails(tmp_path, capsys, damage, message):
    write_part(tmp_path, ideal_part())
    path = tmp_path / "part_corner.txt"
    path.write_text(damage(path.read_text()))
    assert part.main(["part.py", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_committed_deck_is_the_generator_output():
    import part_deck
    assert (ROOT / "benches" / "part.sp").read_text() == part_deck.deck(part_deck.STATES)
