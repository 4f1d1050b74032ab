import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from gienotch import logic

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "ihp-sg13g2" / "notch_spi"
STAGE = Path("ihp-sg13g2") / "notch_spi" / "base"
NUM_CORES = 2
SCENES = ("slow", "fast")
CHECKS = ("setup", "hold")
# the removal of rst_n is untimed by design
INPUT_CHECKS = (("sdi", "setup"), ("sdi", "hold"), ("cs_n", "setup"), ("cs_n", "hold"), ("rst_n", "setup"))

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def drc_violations(report, route_log):
    """Count the entries of the detailed router's DRC report, checked against its last iteration."""
    kinds = {"violation type": 0, "srcs": 0, "bbox": 0}
    for line in report.splitlines():
        if not line.strip():
            continue
        match = re.match(r"\s*(violation type|srcs|bbox)\s*[:=]", line)
        if not match:
            raise FlowError(f"unexpected line in the DRC report: {line.strip()!r}")
        kinds[match.group(1)] += 1
    count = kinds["violation type"]
    if kinds["srcs"] != count or kinds["bbox"] != count:
        raise FlowError(f"the DRC report has {count} violations but {kinds['srcs']} sources and {kinds['bbox']} boxes")

    finals = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", route_log, re.MULTILINE)
    if not finals:
        raise FlowError("the routing log has no count of violations (DRT-0199)")
    if int(finals[-1]) != count:
        raise FlowError(f"the DRC report lists {count} violations, the routing log's last iteration {finals[-1]}")
    return count


def antenna_violations(route_log):
    """Net violations of the antenna check that follows the last routing iteration."""
    last_route = None
    for match in re.finditer(r"^\[INFO DRT-0199\].*$", route_log, re.MULTILINE):
        last_route = match.end()
    if last_route is None:
        raise FlowError("the routing log has no count of violations (DRT-0199)")
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", route_log[last_route:], re.MULTILINE)
    if not found:
        raise FlowError("the routing log has no antenna check after the last routing iteration (ANT-0002)")
    return int(found[-1])


def cell_usage(report_log):
    """Cells and their area without fillers, from the final report's cell type table."""
    lines = report_log.splitlines()
    starts = [number for number, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise FlowError("the final report has no cell type table")

    rows, total = {}, None
    for line in lines[starts[-1] + 1:]:
        match = re.match(r"^\s+(\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$", line)
        if not match:
            raise FlowError(f"unexpected line in the cell type table: {line.strip()!r}")
        name, count, area = match.group(1), int(match.group(2)), float(match.group(3))
        if name == "Total":
            total = (count, area)
            break
        rows[name] = (count, area)
    if total is None:
        raise FlowError("the cell type table has no total")
    if not rows:
        raise FlowError("the cell type table has no rows")

    if sum(count for count, _ in rows.values()) != total[0]:
        raise FlowError("the cell type table's counts do not add up to its total")
    if abs(sum(area for _, area in rows.values()) - total[1]) > 0.01 * len(rows):
        raise FlowError("the cell type table's areas do not add up to its total")

    fill_count, fill_area = rows.get("Fill cell", (0, 0.0))
    return total[0] - fill_count, total[1] - fill_area


def slack_table(text):
    """Worst slack of each scene and check, from final_slack.tcl's output."""
    found, section = {}, None
    for line in text.splitlines():
        marker = re.match(r"^scene (\S+) (\S+)\s*$", line)
        if marker:
            section = (marker.group(1), marker.group(2))
            if section in found:
                raise FlowError(f"scene {section[0]} {section[1]} appears twice")
            found[section] = []
            continue
        if section is None or not line.strip() or line.startswith("---") or re.match(r"^Group\s+Slack\s*$", line):
            continue
        row = re.match(rf"^(\S.*?)\s+({NUMBER})\s*$", line)
        if not row:
            raise FlowError(f"unexpected line in the {section[0]} {section[1]} slack: {line.strip()!r}")
        found[section].append(float(row.group(2)))

    table = {}
    for scene in SCENES:
        for check in CHECKS:
            if not found.get((scene, check)):
                raise FlowError(f"no {check} slack at the {scene} scene")
            table[(scene, check)] = min(found[(scene, check)])
    return table


def input_paths(text):
    """Paths and unconstrained paths from each input and check, from final_slack.tcl's output."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("input "):
            continue
        match = re.fullmatch(r"input (\S+) (setup|hold) paths (\d+) unconstrained (\d+)\s*", line)
        if not match:
            raise FlowError(f"unexpected line in the input paths: {line.strip()!r}")
        key = (match.group(1), match.group(2))
        if key in found:
            raise FlowError(f"the {key[1]} paths from {key[0]} appear twice")
        found[key] = (int(match.group(3)), int(match.group(4)))

    for port, check in INPUT_CHECKS:
        if (port, check) not in found:
            raise FlowError(f"no count of the {check} paths from {port}")
        total, unconstrained = found[(port, check)]
        # an input delay given for one of min and max alone leaves the other with no path at all
        if total == 0:
            raise FlowError(f"no {check} paths from {port}")
        if unconstrained > total:
            raise FlowError(f"more unconstrained than all {check} paths from {port}")
    return found


def unconstrained_inputs(found):
    """The required inputs and checks that have unconstrained paths, in words."""
    return [f"{found[key][1]} of {found[key][0]} {key[1]} paths from {key[0]}" for key in INPUT_CHECKS if found[key][1]]


def worst_slacks(table):
    return {scene: min(table[(scene, check)] for check in CHECKS) for scene in SCENES}


def run(command, log, environment=None):
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=ROOT, env=environment, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"{command[0]} exited with {status}, see {log}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    if not folder:
        raise FlowError("SIGNOFF_DIR is not set")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # a fresh work folder, because the flow's make rules do not follow a changed configuration
    work = Path(folder).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    run(["make", "-C", flow_home, f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={NUM_CORES}"], work / "flow.log")
    return judge(work)


def judge(work):
    """Prints the figures of the finished flow run in work."""
    # routed block
    logs = work / "logs" / STAGE
    route_log = read(logs / "5_2_route.log")
    drc = drc_violations(read(work / "reports" / STAGE / "5_route_drc.rpt"), route_log)
    # the final antenna check writes this report, and its count goes to the routing log
    read(work / "reports" / STAGE / "drt_antennas.log")
    antenna = antenna_violations(route_log)
    cells, area = cell_usage(read(logs / "6_report.log"))
    try:
        stray = logic.pins_not_from_flops(work / "results" / STAGE / "6_final.v")
    except logic.LogicError as error:
        raise FlowError(str(error)) from None

    # slack at each corner
    environment = dict(os.environ, NOTCH_SPI_RUN=str(work))
    run(["openroad", "-no_init", "-threads", str(NUM_CORES), "-exit", str(DESIGN / "final_slack.tcl")],
        work / "final_slack.log", environment)
    timing = read(work / "final_slack.log")
    unconstrained = unconstrained_inputs(input_paths(timing))
    if unconstrained:
        raise FlowError("unconstrained paths: " + ", ".join(unconstrained))
    table = slack_table(timing)
    slack = worst_slacks(table)

    details = ", ".join(f"{scene} {check} {value:.4f} ns" for (scene, check), value in table.items())
    print(f"drc {drc}, antenna {antenna}; {details}", file=sys.stderr)
    for pin, source in stray.items():
        print(f"{pin} is driven by {source}, not from a flop", file=sys.stderr)
    print(f"violations = {drc + antenna}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.2f}")
    print(f"pins_not_from_flops = {len(stray)}")
    # no locked row holds this figure, so the exit status carries it as well
    if stray:
        raise FlowError(f"{len(stray)} code pins are not driven from flops")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        sys.exit(f"flow: {error}")
