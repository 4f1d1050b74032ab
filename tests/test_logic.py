import sys
from pathlib import Path

import pytest

from gienotch import logic
from gienotch.logic import LogicError

CASES = Path(__file__).parent / "cases"
FAULTY = (CASES / "logic_faulty.log").read_text()
SUMMARY = "logic summary: frames=1101 checks=54710 failures=3 unknown_outputs=1"


def test_summary_of_a_faulty_run():
    assert logic.parse_summary(FAULTY) == {"frames": 1101, "checks": 54710, "failures": 3, "unknown_outputs": 1}


def test_summary_fields_in_any_order():
    swapped = FAULTY.replace(SUMMARY, "logic summary: unknown_outputs=1 failures=3 checks=54710 frames=1101")
    assert logic.parse_summary(swapped) == logic.parse_summary(FAULTY)


@pytest.mark.parametrize("results", [
    {"rtl": {"failures": 3, "unknown_outputs": 0}, "netlist": {"failures": 1, "unknown_outputs": 5}},
    {"netlist": {"failures": 1, "unknown_outputs": 5}, "rtl": {"failures": 3, "unknown_outputs": 0}},
])
def test_counts_add_over_both_runs(results):
    assert logic.combine(results) == (4, 5)


def test_failures_by_case():
    assert logic.failures_by_case(FAULTY) == {"reset in a write": 1, "auto mode": 1, "random": 1}


def test_missing_summary():
    with pytest.raises(LogicError, match="no summary"):
        logic.parse_summary(FAULTY.replace(SUMMARY, ""))


@pytest.mark.parametrize("line, message", [
    ("logic summary: frames=1101 checks=54710 failures=three unknown_outputs=1", "garbled"),
    ("logic summary: frames=1101 checks=54710 failures=-3 unknown_outputs=1", "garbled"),
    ("logic summary: frames=1101 checks=54710 failures=3.0 unknown_outputs=1", "garbled"),
    ("logic summary: frames=1101 checks=54710 failures=3 failures=3 unknown_outputs=1", "garbled"),
    ("logic summary: frames=1101 checks=54710 failures=3 unknown_outputs=1 passes=9", "garbled"),
    ("logic summary: frames=1101 checks=54710 failures=3", "lacks unknown_outputs"),
    ("logic summary: frames=0 checks=54710 failures=3 unknown_outputs=1", "no frames"),
    ("logic summary: frames=1101 checks=54710 failures=2 unknown_outputs=1", "counts 2 failures"),
    ("logic summary: frames=1101 checks=54710 failures=3 unknown_outputs=0", "counts 0 unknown_outputs"),
    (SUMMARY + "\n" + SUMMARY, "2 summary lines"),
])
def test_garbled_summary(line, message):
    with pytest.raises(LogicError, match=message):
        logic.parse_summary(FAULTY.replace(SUMMARY, line))


def test_tool_exit_status(tmp_path):
    with pytest.raises(LogicError, match="exited with 3"):
        logic.run_tool([sys.executable, "-c", "print('half a run'); raise SystemExit(3)"], tmp_path / "tool.log")
    assert (tmp_path / "tool.log").read_text() == "half a run\n"


def test_tool_missing(tmp_path):
    with pytest.raises(LogicError, match="missing tool"):
        logic.run_tool([tmp_path / "iverilog", "-g2012"], tmp_path / "tool.log")


def test_tool_timeout(tmp_path):
    with pytest.raises(LogicError, match="timed out"):
        logic.run_tool([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path / "tool.log", timeout=0.5)


def test_cell_count(tmp_path):
    netlist = tmp_path / "netlist.v"
    netlist.write_text("module notch_spi(a, y);\n  sg13g2_inv_1 _1_ (\n    .A(a),\n    .Y(n)\n  );\n"
                       "  sg13g2_dfrbpq_1 _2_ (.CLK(a), .D(n), .Q(y), .RESET_B(a));\nendmodule\n")
    assert logic.cell_count(netlist) == 2
    netlist.write_text("module notch_spi(a, y);\n  assign y = a;\nendmodule\n")
    with pytest.raises(LogicError, match="no cells"):
        logic.cell_count(netlist)


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_bench_needs_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_needs_its_tools(signoff, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(signoff))
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "missing tool: yosys" in captured.err
    assert "failures =" not in captured.out


def test_bench_needs_the_liberty(signoff, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(signoff))
    assert logic.main() == 1
    assert "missing liberty" in capsys.readouterr().err
    assert not (signoff / "rtl.vvp").exists()


# Icarus runs of the bench, each well under a second

def test_bench_passes_the_rtl(signoff):
    values, _ = logic.simulate("rtl", [logic.RTL], signoff)
    assert values["failures"] == 0
    assert values["unknown_outputs"] == 0
    assert values["frames"] > 1000


def test_bench_catches_stuck_pins(signoff):
    values, output = logic.simulate("stuck", [CASES / "notch_spi_stuck.sv"], signoff)
    assert values["failures"] > 1000
    assert values["unknown_outputs"] == 0
    assert "logic fail [reset] pins after reset: en 0 c 0 d 0, expected en 0 c 0 d 32" in output


@pytest.mark.parametrize("case, message", [
    ("notch_spi_broken.sv", "iverilog exited"),
    ("notch_spi_fatal.sv", "vvp exited with 1"),
    ("notch_spi_finish.sv", "no summary"),
])
def test_bench_run_that_does_not_finish(signoff, case, message):
    with pytest.raises(LogicError, match=message):
        logic.simulate("case", [CASES / case], signoff)
