import math
from pathlib import Path

import pytest

from gienotch import bench, field, measure, procedure, spice
from gienotch.procedure import TraceError
from gienotch.spice import Condition, SimulationError

CASES = Path(__file__).parent / "cases"

# the test notch: 2 nH with 0.4 pF plus 2 fF a cap code
INDUCTANCE = 2e-9


def centre(cap_code):
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * (0.4e-12 + 2e-15 * cap_code)))


def loop_ohms(celsius, vdd, dac_code=40):
    """Loop resistance of notch_field at its centre: the tc resistor, the dac term read against 1.2 V, and the two 1 mohm switches."""
    return 1 + (celsius - 27) / 58 + 0.5 * abs(dac_code * vdd / 1.2 - 40) + 2e-3


def depth_db(ohms):
    return 20 * math.log10((ohms + 50) / ohms)


@pytest.fixture
def corner(tmp_path, monkeypatch):
    """A signoff-like run folder on the test chain; call it with the corner's temperature and supplies."""
    monkeypatch.setattr(spice, "CHAIN", CASES / "chain_field.sp")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)

    def at(celsius, vdd, vddb=None, header=None):
        vddb = vdd if vddb is None else vddb
        use = Condition.of(celsius, vdd=vdd, vddb=vddb)
        text = field.header_at((CASES / "header.spice").read_text(), use) if header is None else header
        (tmp_path / "header.spice").write_text(text)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "cells.spice"))
        monkeypatch.setenv("SIGNOFF_TEMP", f"{celsius:g}")
        monkeypatch.setenv("SIGNOFF_VDD", f"{vdd:g}")
        monkeypatch.setenv("SIGNOFF_VDDB", f"{vddb:g}")
        return tmp_path

    return at


@pytest.mark.parametrize(
    "celsius, vdd, drift",
    [(27, 1.2, 0), (85, 1.2, 0), (-20, 1.2, 0), (27, 1.08, 4), (27, 1.32, -4), (85, 1.08, 4), (-20, 1.32, -4)],
)
def test_field_bench_on_the_test_notch(corner, capsys, celsius, vdd, drift):
    folder = corner(celsius, vdd)
    assert bench.main(["field"]) == 0
    output = capsys.readouterr().out
    values = measure.read_values(output)
    named = dict(values)

    # the trim sees room alone, whatever the corner
    assert named["codes_found"] == 3
    for code in bench.TRIM_CODES:
        assert named[f"working_code_c{code}"] == 40
        assert named[f"fc_c{code}_ghz"] == pytest.approx(centre(code) / 1e9, rel=2e-5)

    expected = depth_db(loop_ohms(celsius, vdd))
    depths = [value for name, value in values if name == "depth_db"]
    assert depths == pytest.approx([expected] * 3, abs=0.02)
    assert [named[f"depth_c{code}_db"] for code in bench.TRIM_CODES] == pytest.approx([expected] * 3, abs=0.02)
    assert [named[f"code_drift_c{code}"] for code in bench.TRIM_CODES] == [drift] * 3
    assert named["code_drift"] == abs(drift)
    assert f"| 16 | {centre(16) / 1e9:.4f} | 40 | {40 + drift} | {drift:+d} |" in output

    # the trim ran on a room header, checked against the corner's own
    room = field.header_values((folder / "field_header.spice").read_text())
    assert room == {"temperature": 27, "vdd": 1.2, "vddb": 1.2}


def test_field_bench_fails_a_missing_room_code_after_the_others(corner, monkeypatch, capsys):
    corner(85, 1.08)
    trim = procedure.fast_trim

    def without_16(reader, cap_code, *arguments):
        if cap_code == 16:
            return procedure.Trim(16, reason="the smallest output lies on the DAC edge at code 63")
        return trim(reader, cap_code, *arguments)

    monkeypatch.setattr(procedure, "fast_trim", without_16)
    assert bench.main(["field"]) == 1
    output = capsys.readouterr()
    named = dict(measure.read_values(output.out))
    assert named["codes_found"] == 2
    assert "depth_c16_db" not in named
    assert named["depth_c0_db"] == pytest.approx(depth_db(loop_ohms(85, 1.08)), abs=0.02)
    assert named["depth_c31_db"] == pytest.approx(depth_db(loop_ohms(85, 1.08)), abs=0.02)
    assert "cap code 16 has no working code at room" in output.err


@pytest.mark.parametrize("name, value", [("SIGNOFF_TEMP", None), ("SIGNOFF_VDD", "1.o8"), ("SIGNOFF_VDDB", "nan")])
def test_field_bench_fails_without_a_use_condition(corner, monkeypatch, capsys, name, value):
    corner(85, 1.08)
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    assert bench.main(["field"]) == 1
    assert name in capsys.readouterr().err


def test_field_bench_fails_on_a_header_of_another_corner(corner, monkeypatch, capsys):
    corner(85, 1.08)
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    assert bench.main(["field"]) == 1
    assert "not the -20 C" in capsys.readouterr().err


@pytest.mark.parametrize(
    "header, message",
    [
        ("* header\n.temp 85\n.param vdd=1.08\n", "vddb 0 times"),
        ("* header\n.temp 85\n.temp 27\n.param vdd=1.08\n.param vddb=1.08\n", "temperature 2 times"),
        ("* header\n.temp hot\n.param vdd=1.08\n.param vddb=1.08\n", "not a number"),
    ],
)
def test_field_bench_fails_on_a_garbled_header(corner, capsys, header, message):
    corner(85, 1.08, header=header)
    assert bench.main(["field"]) == 1
    assert message in capsys.readouterr().err


def test_header_at_keeps_every_other_line():
    text = "* ss_hot\n.lib models.lib mos_ss\n.option seed=3 reltol=1e-4\n.temp 85\n.param vdd=1.08\n.param vddb=1.32\n.param vb_cas_v=1.2\n"
    moved = field.header_at(text, field.ROOM, expected=Condition.of(85, vdd=1.08, vddb=1.32))
    assert moved.splitlines() == [
        "* ss_hot", ".lib models.lib mos_ss", ".option seed=3 reltol=1e-4", ".temp 27", ".param vdd=1.2", ".param vddb=1.2", ".param vb_cas_v=1.2"
    ]
    with pytest.raises(SimulationError, match="not the 85 C, vdd 1.08 V, vddb 1.08 V"):
        field.header_at(text, field.ROOM, expected=Condition.of(85, vdd=1.08, vddb=1.08))
    with pytest.raises(SimulationError, match="vdd and vddb"):
        field.header_at(text, Condition.of(27, vdd=1.2))


def test_use_condition():
    environ = {"SIGNOFF_TEMP": "85", "SIGNOFF_VDD": "1.08", "SIGNOFF_VDDB": "1.32"}
    assert field.use_condition(environ) == Condition.of(85, vdd=1.08, vddb=1.32)
    assert field.use_condition(environ) != Condition.of(85, vdd=1.32, vddb=1.08)
    with pytest.raises(SimulationError, match="SIGNOFF_VDDB"):
        field.use_condition({"SIGNOFF_TEMP": "85", "SIGNOFF_VDD": "1.08"})


def test_condition_text_round_trip():
    condition = Condition.of(-20, vdd=1.32, vddb=1.08)
    assert field.condition_text(condition) == "temp=-20,vdd=1.32,vddb=1.08"
    assert field.parse_condition("vddb=1.08,temp=-20,vdd=1.32") == condition
    for text in ["vdd=1.2", "temp=27,vdd", "temp=27,temp=85", "temp=warm"]:
        with pytest.raises(SimulationError):
            field.parse_condition(text)


@pytest.mark.parametrize("value", [float("nan"), "85", True, None])
def test_condition_refuses_a_non_number(value):
    with pytest.raises(SimulationError):
        Condition.of(value, vdd=1.2)
    with pytest.raises(SimulationError):
        Condition.of(27, vdd=value)


@pytest.mark.parametrize("drifts, largest", [([3, -5], 5), ([-5, 3], 5), ([2, -1], 2), ([-1, 2], 2), ([0, 0, 0], 0)])
def test_largest_drift_in_either_order(drifts, largest):
    assert bench.largest_drift(drifts) == largest
    assert bench.largest_drift(reversed(drifts)) == largest


def test_largest_drift_needs_a_drift():
    with pytest.raises(TraceError):
        bench.largest_drift([])


def test_field_depth():
    assert bench.field_depth(0.1, 1.0) == pytest.approx(20)
    assert bench.field_depth(1.0 + 1j, 0.02 + 0.02j) == pytest.approx(20 * math.log10(0.02), rel=1e-12)
    with pytest.raises(TraceError):
        bench.field_depth(0, 1)


def test_field_table():
    results = [
        procedure.Trim(0, centre=6.2051e9, working_code=33, depth_db=37.94),
        procedure.Trim(16, centre=5.5e9, reason="the smallest output lies on the DAC edge at code 63"),
        procedure.Trim(31, centre=4.9e9, working_code=43, depth_db=36.0),
    ]
    assert bench.field_table(results, {0: (30, 21.04), 31: (45, 19.96)}) == [
        "| Cap code | Centre at room (GHz) | Working code at room | Code at use | Drift | Depth at use (dB) |",
        "|---|---|---|---|---|---|",
        "| 0 | 6.2051 | 33 | 30 | -3 | 21.0 |",
        "| 16 | 5.5000 | none | none | none | none |",
        "| 31 | 4.9000 | 43 | 45 | +2 | 20.0 |",
    ]


def test_move_check_on_the_test_notch(corner, capsys):
    corner(27, 1.2)
    assert bench.main(["move"]) == 0
    output = capsys.readouterr().out
    values = measure.read_values(output)
    gaps = [value for name, value in values if name == "gap"]
    shifts = [value for name, value in values if name == "shift"]
    assert len(gaps) == len(shifts) == len(bench.MOVES)
    assert max(gaps) < 1e-9
    assert dict(values)["return_gap"] < 1e-12

    # at cap code 16, code 40 and 5.4 GHz the loop is off its centre, and the output moves with its resistance
    for condition, shift in zip(bench.MOVES, shifts):
        assert shift > 1e-3, condition

    # rdrain draws 0.9 mA at 1.08 V
    assert "| 85 C, vdd 1.08 V, vddb 1.08 V |" in output
    row = next(line for line in output.splitlines() if line.startswith("| 85 C, vdd 1.08 V"))
    assert row.split(" | ")[3:5] == ["0.900000", "0.900000"]


def test_readings_in_a_child_fail_on_a_broken_deck(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nvsup vdd 0 {nowhere}\n.end\n")
    with pytest.raises(SimulationError, match="broken.sp"):
        field.read_in_child(deck, [Condition.of(27, vdd=1.2)], 1e9, ["v(vdd)"], ["i(vsup)"])
    with pytest.raises(SimulationError, match="more than"):
        field.read_in_child(deck, [Condition.of(27, vdd=1.2)], 1e9, ["v(vdd)"], ["i(vsup)"], timeout=1e-3)


def test_gap_of_two_readings():
    first = {"condition": "temp=27", "ac": {"v(out)": [0.6, 0.8]}, "op": {"i(vsup)": -2e-3}}
    second = {"condition": "temp=27", "ac": {"v(out)": [0.6, 0.8 + 1e-3]}, "op": {"i(vsup)": -2.004e-3}}
    assert field.gap(first, second) == pytest.approx(2e-3 / 1.002, rel=1e-9)
    assert field.gap(second, first) == pytest.approx(2e-3, rel=1e-9)
    with pytest.raises(SimulationError, match="names"):
        field.gap(first, {**second, "op": {}})
