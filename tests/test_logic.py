import re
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


def test_bench_catches_sdo_on_rising_edges(signoff):
    rtl = logic.RTL.read_text()
    launch = "always_ff @(negedge sclk or negedge frame_rst_n)"
    assert launch in rtl
    (signoff / "rising.sv").write_text(rtl.replace(launch, launch.replace("negedge sclk", "posedge sclk")))
    values, output = logic.simulate("rising", [signoff / "rising.sv"], signoff)
    assert values["failures"] > 0
    assert re.search(r"logic fail \[.*\] sdo after rising edge \d+ is", output)


def test_bench_catches_a_count_that_wraps(signoff):
    rtl = logic.RTL.read_text()
    hold = "end else if (count != FRAME_DONE) begin"
    assert hold in rtl
    (signoff / "wrap.sv").write_text(rtl.replace(hold, "end else begin"))
    values, output = logic.simulate("wrap", [signoff / "wrap.sv"], signoff)
    assert values["failures"] > 0
    assert "long frames" in logic.failures_by_case(output)


# code pins traced back to their flops

def test_pins_straight_from_flops():
    assert logic.pins_not_from_flops(CASES / "pins_from_flops.v") == {}


def test_pins_through_buffers_and_an_inverter():
    assert logic.pins_not_from_flops(CASES / "pins_buffered.v") == {}


def test_pins_from_a_mux_and_an_aoi():
    assert logic.pins_not_from_flops(CASES / "pins_mux.v") == {"d[0]": "X of sg13g2_mux2_1 _14_",
                                                                "d[1]": "Y of sg13g2_a21oi_1 _15_"}


def variant(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("case, old, new, stray", [
    ("pins_from_flops.v", "sg13g2_dfrbpq_1 _01_", "sg13g2_dlhq_1 _01_", {"en": "Q of sg13g2_dlhq_1 _01_"}),
    ("pins_from_flops.v", "assign c = cap_code;", "assign c = {cap_code[4:1], sdi};", {"c[0]": "the input sdi"}),
    ("pins_from_flops.v", "assign c = cap_code;", "assign c = {cap_code[4:1], 1'b1};", {"c[0]": "the constant 1"}),
    ("pins_from_flops.v", ".Q(d[5])", ".Q()", {"d[5]": "nothing on d[5]"}),
    ("pins_from_flops.v", "assign c = cap_code;", "assign c = cap_code;\n  assign d[3] = en;",
     {"d[3]": "2 drivers on d[3]"}),
    ("pins_buffered.v", "(.A(net4),", "(.A(\\d_inverted[5] ),", {"d[5]": "a loop through \\d_inverted[5]"}),
    ("pins_buffered.v", "sg13g2_buf_1 output1", "sg13g2_and2_1 output1", {"en": "X of sg13g2_and2_1 output1"}),
])
def test_pins_not_from_flops(tmp_path, case, old, new, stray):
    assert logic.pins_not_from_flops(variant(tmp_path, case, old, new)) == stray


def test_pins_from_the_inverted_output(tmp_path):
    flop = "sg13g2_dfrbpq_1 \\d[5]$_DFFE_PN0P_  (.RESET_B(rst_n), .D(d[4]), .Q(net4)"
    netlist = variant(tmp_path, "pins_buffered.v", flop, flop.replace("dfrbpq", "dfrbp").replace(".Q(net4)", ".Q(), .Q_N(net4)"))
    assert logic.pins_not_from_flops(netlist) == {}


@pytest.mark.parametrize("case, old, new, message", [
    ("pins_from_flops.v", "endmodule", "", "no endmodule"),
    ("pins_from_flops.v", "assign c = cap_code;\n", "assign c = cap_code\n", "unreadable or unequal"),
    ("pins_from_flops.v", ".Q(en)", ".Q(en>", "unreadable netlist text"),
    ("pins_from_flops.v", "module notch_spi(", "module notch(", "no module notch_spi"),
    ("pins_from_flops.v", "output [5:0] d;", "output [4:0] d;", "different ranges"),
    ("pins_from_flops.v", "assign c = cap_code;", "assign c = cap_code[3:0];", "unequal"),
    ("pins_from_flops.v", ".D(c[4])", ".D(cap_code[7])", "outside its declared range"),
    ("pins_from_flops.v", ".D(d[0])", ".D(d[1:0])", "bus"),
    ("pins_from_flops.v", "output en;\n  wire en;\n", "", "no output en"),
    ("pins_buffered.v", "sg13g2_buf_1 output1", "buffer output1", "not a cell of the kit"),
    ("pins_buffered.v", "sg13g2_buf_1 output1 (.A(net3),", "sg13g2_buf_1 output1 (net3,", "unreadable netlist statement"),
])
def test_garbled_netlist(tmp_path, case, old, new, message):
    with pytest.raises(LogicError, match=message):
        logic.pins_not_from_flops(variant(tmp_path, case, old, new))


def test_missing_netlist(tmp_path):
    with pytest.raises(LogicError, match="missing netlist"):
        logic.pins_not_from_flops(tmp_path / "notch_spi_gates.v")


def test_bench_counts_stray_pins_as_failures(signoff, monkeypatch, capsys):
    clean = {"frames": 1119, "checks": 75550, "failures": 0, "unknown_outputs": 0}
    monkeypatch.setattr(logic.shutil, "which", lambda tool: tool)
    monkeypatch.setattr(logic, "cell_models", lambda: [])
    monkeypatch.setattr(logic, "liberty", lambda: signoff / "cells.lib")
    monkeypatch.setattr(logic, "simulate", lambda label, sources, directory: (clean, ""))
    monkeypatch.setattr(logic, "synthesize", lambda directory, library: CASES / "pins_mux.v")
    assert logic.main() == 0
    output = capsys.readouterr().out
    assert "code pins not driven from flops: d[0] by X of sg13g2_mux2_1 _14_, d[1] by Y of sg13g2_a21oi_1 _15_" in output
    assert "failures = 2\n" in output
