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
