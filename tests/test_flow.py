import subprocess
import sys
from pathlib import Path

import pytest

from gienotch import flow
from gienotch.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def case(name):
    return (CASES / name).read_text()


def test_drc_count():
    assert flow.drc_violations(case("flow_drc.rpt"), case("flow_route.log")) == 2


def test_drc_clean_report():
    log = "[INFO DRT-0199]   Number of violations = 4.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.drc_violations("", log) == 0


def test_drc_disagrees_with_log():
    log = case("flow_route.log").replace("Number of violations = 2.", "Number of violations = 0.")
    with pytest.raises(FlowError, match="routing log"):
        flow.drc_violations(case("flow_drc.rpt"), log)


def test_drc_garbled():
    report = case("flow_drc.rpt")
    with pytest.raises(FlowError, match="unexpected line"):
        flow.drc_violations(report.replace("violation type:", "violation kind:", 1), case("flow_route.log"))
    with pytest.raises(FlowError, match="sources"):
        flow.drc_violations(report.replace("\tsrcs: net:net401 net:_0533_\n", ""), case("flow_route.log"))
    with pytest.raises(FlowError, match="DRT-0199"):
        flow.drc_violations(report, "[INFO DRT-0180] Post processing.\n")


def test_antenna_after_last_route():
    assert flow.antenna_violations(case("flow_route.log")) == 1


def test_antenna_missing_after_last_route():
    log = case("flow_route.log")
    cut = log.index("[INFO DRT-0199]   Number of violations = 2.")
    with pytest.raises(FlowError, match="ANT-0002"):
        flow.antenna_violations(log[:log.index("\n", cut) + 1])
    with pytest.raises(FlowError, match="DRT-0199"):
        flow.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")


def test_cells_without_fill():
    cells, area = flow.cell_usage(case("flow_report.log"))
    assert cells == 1343
    assert area == pytest.approx(26954.73, abs=0.005)


def test_cells_garbled():
    text = case("flow_report.log")
    with pytest.raises(FlowError, match="add up"):
        flow.cell_usage(text.replace("824   11258.35", "842   11258.35"))
    with pytest.raises(FlowError, match="unexpected line"):
        flow.cell_usage(text.replace("  Inverter                                 41     255.83", "  Inverter  41"))
    with pytest.raises(FlowError, match="no total"):
        flow.cell_usage(text[:text.index("  Total")])
    with pytest.raises(FlowError, match="no cell type table"):
        flow.cell_usage("Design area 26955 um^2 45% utilization.\n")


def test_slack_worst_of_both_checks():
    table = flow.slack_table(case("flow_slack.log"))
    assert table[("slow", "setup")] == pytest.approx(1.25)
    assert table[("slow", "hold")] == pytest.approx(0.3819)
    assert table[("fast", "setup")] == pytest.approx(-0.05)
    assert table[("fast", "hold")] == pytest.approx(0.1288)
    # hold binds at slow and setup at fast
    assert flow.worst_slacks(table) == pytest.approx({"slow": 0.3819, "fast": -0.05})


def test_slack_missing_check():
    text = case("flow_slack.log")
    start = text.index("scene fast hold")
    with pytest.raises(FlowError, match="no hold slack at the fast scene"):
        flow.slack_table(text[:start])
    with pytest.raises(FlowError, match="no setup slack at the slow scene"):
        flow.slack_table(text.replace("scene slow setup", "scene slow recovery"))


def test_slack_garbled():
    text = case("flow_slack.log")
    with pytest.raises(FlowError, match="unexpected line"):
        flow.slack_table(text.replace("sclk                                    0.3819", "No paths found."))
    with pytest.raises(FlowError, match="twice"):
        flow.slack_table(text + "scene slow setup\nsclk 2.0\n")


def run_bench(environment):
    return subprocess.run([sys.executable, "-m", "gienotch.flow"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_bench_needs_its_folder(tmp_path):
    result = run_bench({"PATH": "/usr/bin:/bin", "FLOW_HOME": str(tmp_path)})
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr and not result.stdout


def test_bench_fails_with_the_flow(tmp_path):
    # a stand-in flow that fails, and one that ends without reports
    failing, silent = tmp_path / "failing", tmp_path / "silent"
    for folder, recipe in ((failing, "exit 2"), (silent, "true")):
        folder.mkdir()
        (folder / "Makefile").write_text(f"all:\n\t{recipe}\n")
    for folder, message in ((failing, "make exited"), (silent, "missing")):
        result = run_bench({"PATH": "/usr/bin:/bin", "FLOW_HOME": str(folder), "SIGNOFF_DIR": str(tmp_path / "run")})
        assert result.returncode != 0 and message in result.stderr and not result.stdout


def test_input_paths():
    found = flow.input_paths(case("flow_inputs.log"))
    assert found == {("sdi", "setup"): (49, 0), ("sdi", "hold"): (49, 0), ("cs_n", "setup"): (29, 0),
                     ("cs_n", "hold"): (29, 0), ("rst_n", "setup"): (240, 0)}
    assert flow.unconstrained_inputs(found) == []
    # the slack table reads past the input paths
    assert flow.worst_slacks(flow.slack_table(case("flow_inputs.log"))) == pytest.approx({"slow": 0.3819, "fast": 0.1288})


def test_input_paths_unconstrained():
    text = case("flow_inputs.log").replace("sdi setup paths 49 unconstrained 0", "sdi setup paths 49 unconstrained 49")
    text = text.replace("rst_n setup paths 240 unconstrained 0", "rst_n setup paths 240 unconstrained 3")
    assert flow.unconstrained_inputs(flow.input_paths(text)) == ["49 of 49 setup paths from sdi",
                                                                 "3 of 240 setup paths from rst_n"]


def test_input_paths_removal_of_reset_untimed():
    removal = "input rst_n hold paths 240 unconstrained 240\n"
    text = case("flow_inputs.log").replace("input rst_n setup", removal + "input rst_n setup")
    assert flow.unconstrained_inputs(flow.input_paths(text)) == []


@pytest.mark.parametrize("old, new, message", [
    ("input cs_n hold paths 29 unconstrained 0\n", "", "no count of the hold paths from cs_n"),
    ("input rst_n setup paths 240 unconstrained 0\n", "", "no count of the setup paths from rst_n"),
    ("input cs_n hold paths 29", "input cs_n hold paths 0", "no hold paths from cs_n"),
    ("input sdi hold paths 49 unconstrained 0", "input sdi hold paths 49 unconstrained 50", "more unconstrained"),
    ("input sdi hold paths 49 unconstrained 0", "input sdi hold paths 49 unconstrained none", "unexpected line"),
    ("input sdi hold paths 49 unconstrained 0", "input sdi removal paths 49 unconstrained 0", "unexpected line"),
    ("input sdi hold paths 49 unconstrained 0", "input sdi setup paths 49 unconstrained 0", "twice"),
])
def test_input_paths_garbled(old, new, message):
    text = case("flow_inputs.log")
    assert old in text
    with pytest.raises(FlowError, match=message):
        flow.input_paths(text.replace(old, new))


def finished_run(tmp_path, monkeypatch, netlist, timing):
    """A work folder with the reports of a finished flow, and an openroad that prints the given timing."""
    work = tmp_path / "orfs"
    for folder in ("logs", "reports", "results"):
        (work / folder / flow.STAGE).mkdir(parents=True)
    (work / "logs" / flow.STAGE / "5_2_route.log").write_text(case("flow_route.log"))
    (work / "logs" / flow.STAGE / "6_report.log").write_text(case("flow_report.log"))
    (work / "reports" / flow.STAGE / "5_route_drc.rpt").write_text(case("flow_drc.rpt"))
    (work / "reports" / flow.STAGE / "drt_antennas.log").write_text("")
    (work / "results" / flow.STAGE / "6_final.v").write_text(netlist)
    (tmp_path / "timing.log").write_text(timing)
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "openroad").write_text(f"#!/bin/sh\ncat {tmp_path / 'timing.log'}\n")
    (tools / "openroad").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    return work


def test_judge_clean_run(tmp_path, monkeypatch, capsys):
    work = finished_run(tmp_path, monkeypatch, case("pins_buffered.v"), case("flow_inputs.log"))
    assert flow.judge(work) == 0
    output = capsys.readouterr().out
    assert "slack_slow_ns = 0.3819\n" in output
    assert "pins_not_from_flops = 0\n" in output


def test_judge_pins_from_logic(tmp_path, monkeypatch, capsys):
    work = finished_run(tmp_path, monkeypatch, case("pins_mux.v"), case("flow_inputs.log"))
    with pytest.raises(FlowError, match="2 code pins"):
        flow.judge(work)
    captured = capsys.readouterr()
    assert "pins_not_from_flops = 2\n" in captured.out
    assert "d[0] is driven by X of sg13g2_mux2_1 _14_" in captured.err


def test_judge_unconstrained_input(tmp_path, monkeypatch, capsys):
    timing = case("flow_inputs.log").replace("sdi hold paths 49 unconstrained 0", "sdi hold paths 49 unconstrained 49")
    work = finished_run(tmp_path, monkeypatch, case("pins_from_flops.v"), timing)
    with pytest.raises(FlowError, match="49 of 49 hold paths from sdi"):
        flow.judge(work)
    assert not capsys.readouterr().out


@pytest.mark.parametrize("netlist, message", [(None, "missing netlist"), ("module notch_spi(en);\n", "no endmodule")])
def test_judge_netlist_missing_or_garbled(tmp_path, monkeypatch, capsys, netlist, message):
    work = finished_run(tmp_path, monkeypatch, netlist or "", case("flow_inputs.log"))
    if netlist is None:
        (work / "results" / flow.STAGE / "6_final.v").unlink()
    with pytest.raises(FlowError, match=message):
        flow.judge(work)
    assert not capsys.readouterr().out
