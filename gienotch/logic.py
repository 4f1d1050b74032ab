import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "designs" / "src" / "notch_spi" / "notch_spi.sv"
BENCH = (ROOT / "benches" / "logic" / "notch_spi_tb.sv", ROOT / "benches" / "logic" / "notch_spi_model.sv")
TOP = "notch_spi"
TESTBENCH = "notch_spi_tb"
LIBERTY = "sg13g2_stdcell_slow_1p08V_125C.lib"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
TOOLS = ("yosys", "iverilog", "vvp")

# only a hung tool comes near this, since the whole bench runs in a few seconds
TIMEOUT = 600

SUMMARY = "logic summary:"
FIELDS = ("frames", "checks", "failures", "unknown_outputs")
FAILURE = "logic fail "
UNKNOWN = "logic unknown "
SHOWN_FAILURES = 5

# the kit's plain flops have an active-low reset and neither set nor enable, so the enables are
# legalized into muxes and the preset flops into reset flops between inverters
SYNTHESIS = """\
read_liberty -lib {liberty}
read_slang {rtl} --top {top}
hierarchy -check -top {top}
synth -top {top} -flatten
dfflegalize -cell $_DFF_PN0_ 01 -cell $_DFF_NN0_ 01
dfflibmap -liberty {liberty}
abc -liberty {liberty}
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
select -assert-none t:$*
stat -liberty {liberty}
write_verilog -noattr -noexpr -nohex -nodec {netlist}
"""

INSTANCE = re.compile(r"^\s*sg13g2_\w+\s+\S+\s*\(", re.MULTILINE)


class LogicError(Exception):
    pass


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise LogicError("SIGNOFF_DIR is not set")
    if not Path(path).is_dir():
        raise LogicError(f"SIGNOFF_DIR {path} is not a folder")
    return Path(path)


def parse_summary(text):
    """Counts of the bench's summary line, cross-checked against the lines it printed per failure."""
    lines = [line for line in text.splitlines() if line.startswith(SUMMARY)]
    if not lines:
        raise LogicError("the simulation printed no summary line")
    if len(lines) > 1:
        raise LogicError(f"the simulation printed {len(lines)} summary lines")

    values = {}
    for pair in lines[0][len(SUMMARY):].split():
        match = re.fullmatch(r"([a-z_]+)=(\d+)", pair)
        if not match or match[1] not in FIELDS or match[1] in values:
            raise LogicError(f"garbled summary line: {lines[0]!r}")
        values[match[1]] = int(match[2])
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise LogicError(f"summary line lacks {', '.join(missing)}: {lines[0]!r}")
    if values["frames"] == 0 or values["checks"] == 0:
        raise LogicError(f"the simulation ran no frames or no checks: {lines[0]!r}")

    for prefix, name in ((FAILURE, "failures"), (UNKNOWN, "unknown_outputs")):
        printed = sum(line.startswith(prefix) for line in text.splitlines())
        if printed != values[name]:
            raise LogicError(f"summary line counts {values[name]} {name}, while {printed} were printed")
    return values


def combine(results):
    """Sums of the failure and unknown-output counts over the runs."""
    return (sum(values["failures"] for values in results.values()),
            sum(values["unknown_outputs"] for values in results.values()))


def run_tool(command, log, timeout=TIMEOUT):
    """Output of a tool, kept in log; a missing tool, a non-zero exit or a time-out raises."""
    command = [str(part) for part in command]
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except FileNotFoundError:
        raise LogicError(f"missing tool: {command[0]}") from None
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        Path(log).write_text(output if isinstance(output, str) else output.decode(errors="replace"))
        raise LogicError(f"{command[0]} timed out after {timeout} s, see {log}") from None
    Path(log).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-10:])
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}:\n{tail}")
    return result.stdout


def cell_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set")
    models = [Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog" / name for name in CELL_MODELS]
    for model in models:
        if not model.is_file():
            raise LogicError(f"missing cell models: {model}")
    return models


def liberty():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise LogicError("FLOW_HOME is not set")
    path = Path(home) / "platforms" / "ihp-sg13g2" / "lib" / LIBERTY
    if not path.is_file():
        raise LogicError(f"missing liberty: {path}")
    return path


def synthesize(directory, library, rtl=RTL):
    netlist = directory / f"{TOP}_gates.v"
    script = directory / "synth.ys"
    script.write_text(SYNTHESIS.format(liberty=library, rtl=rtl, top=TOP, netlist=netlist))
    run_tool(["yosys", "-s", script], directory / "synth.log")
    if not netlist.is_file():
        raise LogicError(f"yosys wrote no netlist, see {directory / 'synth.log'}")
    return netlist


def cell_count(netlist):
    count = len(INSTANCE.findall(Path(netlist).read_text()))
    if count == 0:
        raise LogicError(f"{netlist} holds no cells of the kit")
    return count


def simulate(label, sources, directory, timeout=TIMEOUT):
    """Compiles the bench on the given design sources, runs it, and returns its counts and output."""
    program = directory / f"{label}.vvp"
    run_tool(["iverilog", "-g2012", "-o", program, "-s", TESTBENCH, *BENCH, *sources], directory / f"{label}_compile.log", timeout)
    output = run_tool(["vvp", "-n", program], directory / f"{label}.log", timeout)
    return parse_summary(output), output


def failures_by_case(output):
    counts = {}
    for line in output.splitlines():
        match = re.match(rf"{FAILURE}\[([^]]*)\]", line)
        if match:
            counts[match[1]] = counts.get(match[1], 0) + 1
    return counts


def report(label, values, output):
    print(f"{label}: {values['frames']} frames, {values['checks']} checks, {values['failures']} failures, "
          f"{values['unknown_outputs']} unknown outputs after reset", flush=True)
    counts = failures_by_case(output)
    if counts:
        print(f"{label}: failures by case: " + ", ".join(f"{name} {count}" for name, count in counts.items()), flush=True)
    shown = [line for line in output.splitlines() if line.startswith((FAILURE, UNKNOWN))][:SHOWN_FAILURES]
    for line in shown:
        print(f"{label}: {line}", flush=True)


def main():
    results = {}
    try:
        directory = folder()
        for tool in TOOLS:
            if shutil.which(tool) is None:
                raise LogicError(f"missing tool: {tool}")
        models = cell_models()
        library = liberty()

        values, output = simulate("rtl", [RTL], directory)
        report("rtl", values, output)
        results["rtl"] = values

        netlist = synthesize(directory, library)
        print(f"netlist: {cell_count(netlist)} cells, mapped on {LIBERTY}", flush=True)
        values, output = simulate("netlist", [*models, netlist], directory)
        report("netlist", values, output)
        results["netlist"] = values
    except (LogicError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    failures, unknown_outputs = combine(results)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
