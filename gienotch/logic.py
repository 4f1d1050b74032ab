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

# code pins and their widths
CODE_PINS = {"en": 1, "c": 5, "d": 6}

KIT_FLOPS = {"sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2", "sg13g2_sdfbbp_1",
             "sg13g2_sdfrbp_1", "sg13g2_sdfrbp_2", "sg13g2_sdfrbpq_1", "sg13g2_sdfrbpq_2"}
FLOP_OUTPUTS = ("Q", "Q_N")

# cells a code pin may pass through on its way from a flop, as their input and output pins. The
# delay cells are there because hold repair inserts them as buffers.
PASSING = {**{f"sg13g2_buf_{size}": ("A", "X") for size in (1, 2, 4, 8, 16)},
           **{f"sg13g2_dlygate4sd{step}_1": ("A", "X") for step in (1, 2, 3)},
           **{f"sg13g2_inv_{size}": ("A", "Y") for size in (1, 2, 4, 8, 16)}}

# every pin of the kit's cells that drives its net, including tri-state outputs and the bus holder
DRIVING_PINS = {"X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO", "SH"}

DECLARATIONS = ("input", "output", "inout", "wire")
TOKEN = re.compile(r"\\(?P<escaped>\S+)|(?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)"
                    r"|(?P<name>[A-Za-z_][\w$]*)|(?P<number>\d+)|(?P<mark>[()\[\]{},;.:=#])")
SPACE = re.compile(r"\s*")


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


def tokens(text):
    """Tokens of a structural netlist as (kind, text), without comments and attributes."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*|\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    found, position = [], SPACE.match(text).end()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"unreadable netlist text: {text[position:position + 40]!r}")
        kind, word = match.lastgroup, match[match.lastgroup]
        # an escaped name that needs no escape is the same net as the plain name
        if kind == "escaped":
            kind, word = "name", word if re.fullmatch(r"[A-Za-z_][\w$]*", word) else "\\" + word
        found.append((kind, word))
        position = SPACE.match(text, match.end()).end()
    return found


def constant_bits(word):
    """Bits of a sized or unsized constant, most significant first, as (None, value)."""
    size, _, rest = word.partition("'")
    base, digits = rest.lstrip("sS")[0].lower(), rest.lstrip("sS")[1:].replace("_", "").lower()
    if base == "d":
        if not digits.isdigit():
            raise LogicError(f"unreadable constant {word!r}")
        digits, base = format(int(digits), "b"), "b"
    step = {"b": 1, "o": 3, "h": 4}[base]
    bits = []
    for digit in digits:
        if digit in "xz?":
            bits += [digit.replace("?", "z")] * step
        elif int(digit, 16) >= 1 << step:
            raise LogicError(f"unreadable constant {word!r}")
        else:
            bits += list(format(int(digit, 16), f"0{step}b"))
    width = int(size) if size else max(len(bits), 32)
    bits = ["0"] * (width - len(bits)) + bits[-width:]
    return [(None, bit) for bit in bits]


def bit_name(bit):
    name, index = bit
    if name is None:
        return f"the constant {index}"
    return name if index is None else f"{name}[{index}]"


class Statement:
    """Cursor over the tokens of one statement of a netlist."""

    def __init__(self, words, ranges):
        self.words, self.position, self.ranges = words, 0, ranges

    def text(self):
        return " ".join(word for _, word in self.words)[:80]

    def fail(self):
        raise LogicError(f"unreadable netlist statement: {self.text()!r}")

    def peek(self, ahead=0):
        index = self.position + ahead
        return self.words[index] if index < len(self.words) else (None, None)

    def take(self, kind=None, word=None):
        found = self.peek()
        if found[0] is None or kind and found[0] != kind or word and found[1] != word:
            self.fail()
        self.position += 1
        return found[1]

    def done(self):
        return self.position == len(self.words)

    def span(self):
        """A range [first:last] as the two numbers, in the order written."""
        self.take("mark", "[")
        first = int(self.take("number"))
        self.take("mark", ":")
        last = int(self.take("number"))
        self.take("mark", "]")
        return first, last

    def bits(self):
        """Bits of an expression, most significant first."""
        kind, word = self.peek()
        if kind == "constant":
            self.position += 1
            return constant_bits(word)
        if word == "{":
            self.position += 1
            if self.peek()[0] == "number" and self.peek(1)[1] == "{":
                count = int(self.take("number"))
                bits = self.bits()
                self.take("mark", "}")
                return bits * count
            bits = self.bits()
            while self.peek()[1] == ",":
                self.position += 1
                bits += self.bits()
            self.take("mark", "}")
            return bits
        name = self.take("name")
        declared = self.ranges.get(name)
        if self.peek()[1] == "[":
            if declared is None:
                self.fail()
            if self.peek(2)[1] == "]":
                self.take("mark", "[")
                first = last = int(self.take("number"))
                self.take("mark", "]")
            else:
                first, last = self.span()
            if not all(min(declared) <= index <= max(declared) for index in (first, last)):
                raise LogicError(f"{name}[{first}:{last}] is outside its declared range in {self.text()!r}")
        elif declared is None:
            return [(name, None)]
        else:
            first, last = declared
        step = 1 if last >= first else -1
        return [(name, index) for index in range(first, last + step, step)]


def module_statements(text, top=TOP):
    """Token lists of the statements of the top module, the header first."""
    words = tokens(text)
    start = next((index for index in range(len(words) - 1)
                  if words[index] == ("name", "module") and words[index + 1] == ("name", top)), None)
    if start is None:
        raise LogicError(f"the netlist holds no module {top}")
    statements, current, depth = [], [], 0
    for kind, word in words[start:]:
        if (kind, word) == ("name", "endmodule"):
            if current:
                raise LogicError(f"module {top} ends inside a statement: {' '.join(part for _, part in current)[:80]!r}")
            return statements
        if word == ";" and depth == 0:
            statements.append(current)
            current = []
            continue
        depth += {"(": 1, ")": -1}.get(word, 0) if kind == "mark" else 0
        current.append((kind, word))
    raise LogicError(f"module {top} has no endmodule")


def netlist_drivers(text, top=TOP):
    """Drivers of each net bit of a flat gate netlist, and the bits of its outputs."""
    statements = module_statements(text, top)
    ranges, directions = {}, {}

    # declarations first, since a net may be used ahead of them
    for words in statements[1:]:
        if words and words[0][1] in DECLARATIONS:
            statement = Statement(words, ranges)
            direction = statement.take("name")
            declared = statement.span() if statement.peek()[1] == "[" else None
            while True:
                name = statement.take("name")
                if name in ranges and ranges[name] != declared:
                    raise LogicError(f"{name} is declared twice with different ranges")
                ranges[name] = declared
                if direction != "wire":
                    directions[name] = direction
                if statement.done():
                    break
                statement.take("mark", ",")

    drivers = {}
    for name, direction in directions.items():
        if direction != "output":
            for bit in Statement([("name", name)], ranges).bits():
                drivers.setdefault(bit, []).append(("input",))

    for words in statements[1:]:
        if not words or words[0][1] in DECLARATIONS:
            continue
        statement = Statement(words, ranges)
        if words[0] == ("name", "assign"):
            statement.take()
            targets = statement.bits()
            statement.take("mark", "=")
            sources = statement.bits()
            if not statement.done() or len(targets) != len(sources):
                raise LogicError(f"unreadable or unequal assignment: {statement.text()!r}")
            for target, source in zip(targets, sources):
                drivers.setdefault(target, []).append(("assign", source))
            continue

        cell = statement.take("name")
        instance = statement.take("name")
        if not cell.startswith("sg13g2_"):
            raise LogicError(f"{instance} is a {cell}, not a cell of the kit")
        statement.take("mark", "(")
        connections = {}
        while statement.peek()[1] != ")":
            if connections:
                statement.take("mark", ",")
            statement.take("mark", ".")
            pin = statement.take("name")
            statement.take("mark", "(")
            bits = [] if statement.peek()[1] == ")" else statement.bits()
            statement.take("mark", ")")
            if pin in connections or len(bits) > 1:
                raise LogicError(f"pin {pin} of {instance} is connected twice or to a bus")
            connections[pin] = bits
        statement.take("mark", ")")
        if not statement.done():
            statement.fail()
        for pin, bits in connections.items():
            if pin in DRIVING_PINS and bits:
                drivers.setdefault(bits[0], []).append(("cell", cell, instance, pin, connections))

    outputs = {name: Statement([("name", name)], ranges).bits()
               for name, direction in directions.items() if direction == "output"}
    return drivers, outputs


def pin_source(drivers, bit):
    """None where the bit comes from a kit flop through buffers and inverters alone, else what drives it."""
    seen = set()
    while bit not in seen:
        seen.add(bit)
        if bit[0] is None:
            return bit_name(bit)
        found = drivers.get(bit, [])
        if not found:
            return f"nothing on {bit_name(bit)}"
        if len(found) > 1:
            return f"{len(found)} drivers on {bit_name(bit)}"
        if found[0][0] == "input":
            return f"the input {bit_name(bit)}"
        if found[0][0] == "assign":
            bit = found[0][1]
            continue
        _, cell, instance, pin, connections = found[0]
        if cell in KIT_FLOPS and pin in FLOP_OUTPUTS:
            return None
        through = PASSING.get(cell)
        if not through or pin != through[1] or not connections.get(through[0]):
            return f"{pin} of {cell} {instance}"
        bit = connections[through[0]][0]
    return f"a loop through {bit_name(bit)}"


def pins_not_from_flops(path):
    """Code pins that no kit flop drives through buffers and inverters alone, each with what drives it."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"missing netlist: {path}")
    drivers, outputs = netlist_drivers(path.read_text(errors="replace"))
    stray = {}
    for name, width in CODE_PINS.items():
        expected = [(name, None)] if width == 1 else [(name, index) for index in range(width)]
        if sorted(outputs.get(name, []), key=str) != sorted(expected, key=str):
            raise LogicError(f"{path} has no output {name} of {width} bits")
        for bit in expected:
            source = pin_source(drivers, bit)
            if source:
                stray[bit_name(bit)] = source
    return stray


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

        stray = pins_not_from_flops(netlist)
        if stray:
            listed = ", ".join(f"{pin} by {source}" for pin, source in stray.items())
            print(f"netlist: code pins not driven from flops: {listed}", flush=True)
        else:
            print("netlist: en, c and d are driven from flops", flush=True)
    except (LogicError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    failures, unknown_outputs = combine(results)
    failures += len(stray)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
