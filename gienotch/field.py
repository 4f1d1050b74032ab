import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .spice import PROJECT, Condition, Reader, SimulationError

# the production tester trims every part here
ROOM = Condition.of(27, vdd=1.2, vddb=1.2)

# signoff writes the corner's temperature and supplies into its header as these lines
HEADER_LINES = {
    "temperature": re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE),
    "vdd": re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE),
    "vddb": re.compile(r"^\.param\s+vddb\s*=\s*(\S+)\s*$", re.IGNORECASE),
}


def number(text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SimulationError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} is not finite: {text!r}")
    return value


def use_condition(environ=None):
    """Temperature and supplies of the corner that signoff runs, from its environment."""
    environ = os.environ if environ is None else environ
    values = {}
    for key, name in (("SIGNOFF_TEMP", "temperature"), ("SIGNOFF_VDD", "vdd"), ("SIGNOFF_VDDB", "vddb")):
        if not environ.get(key):
            raise SimulationError(f"{key} is not set")
        values[name] = number(environ[key], key)
    return Condition.of(values.pop("temperature"), **values)


def header_values(text):
    """{temperature, vdd, vddb} of a header, each from exactly one line."""
    found = {name: [] for name in HEADER_LINES}
    for line in text.splitlines():
        for name, pattern in HEADER_LINES.items():
            match = pattern.match(line.strip())
            if match:
                found[name].append(number(match.group(1), f"the header's {name}"))
    for name, values in found.items():
        if len(values) != 1:
            raise SimulationError(f"the header sets {name} {len(values)} times, not once")
    return {name: values[0] for name, values in found.items()}


def header_at(text, condition, expected=None):
    """The header with its temperature and supplies set to a condition; expected, if given, must be what it holds."""
    values = header_values(text)
    if expected is not None:
        held = Condition.of(values.pop("temperature"), **values)
        if held != expected:
            raise SimulationError(f"the header holds {held}, not the {expected} that signoff reports")
    params = dict(condition.params)
    if set(params) != {"vdd", "vddb"}:
        raise SimulationError(f"a header condition sets vdd and vddb, not {', '.join(sorted(params)) or 'nothing'}")
    lines = []
    for line in text.splitlines():
        if HEADER_LINES["temperature"].match(line.strip()):
            line = f".temp {condition.temperature:.9g}"
        elif HEADER_LINES["vdd"].match(line.strip()):
            line = f".param vdd={params['vdd']:.9g}"
        elif HEADER_LINES["vddb"].match(line.strip()):
            line = f".param vddb={params['vddb']:.9g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def parse_condition(text):
    """A condition from 'temp=85,vdd=1.08,vddb=1.08'."""
    values = {}
    for part in text.split(","):
        name, equals, value = part.partition("=")
        if not equals or not name.strip() or name.strip() in values:
            raise SimulationError(f"a condition is written as temp=T,name=value,...: {text!r}")
        values[name.strip()] = number(value, f"{name.strip()} in {text!r}")
    if "temp" not in values:
        raise SimulationError(f"the condition {text!r} has no temp")
    return Condition.of(values.pop("temp"), **values)


def condition_text(condition):
    return ",".join([f"temp={condition.temperature:.9g}", *(f"{name}={value:.9g}" for name, value in condition.params)])


def readings(lines, conditions, frequency, ac_names, op_names, codes=None, log=None):
    """One die, loaded at the first condition and moved to each of the others, read at every one in turn."""
    reader = Reader(lines, output=None, log=log, condition=conditions[0])
    found = []
    for condition in conditions:
        reader.move(condition)
        if codes is not None:
            reader.set_codes(*codes)
        ac = reader.ac(np.array([frequency]), ac_names)
        op = reader.op(op_names)
        found.append({
            "condition": condition_text(condition),
            "ac": {name: [float(np.real(ac[name][0])), float(np.imag(ac[name][0]))] for name in ac_names},
            "op": {name: op[name] for name in op_names},
        })
    reader.close()
    return found


def read_in_child(deck, conditions, frequency, ac_names, op_names, codes=None, log=None, timeout=600):
    """readings() in a process of its own, so that every load starts a fresh ngspice."""
    command = [sys.executable, "-m", "gienotch.field", str(deck), *map(condition_text, conditions), "--frequency", f"{frequency:.9g}"]
    command += [item for name in ac_names for item in ("--ac", name)] + [item for name in op_names for item in ("--op", name)]
    if codes is not None:
        command += ["--codes", ",".join(str(int(code)) for code in codes)]
    if log is not None:
        command += ["--log", str(log)]
    try:
        done = subprocess.run(command, cwd=PROJECT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"the readings of {Path(deck).name} took more than {timeout} s") from None
    if done.returncode:
        raise SimulationError(f"the readings of {Path(deck).name} failed: {done.stderr.strip()[-400:]}")
    try:
        found = json.loads(done.stdout)
    except json.JSONDecodeError:
        raise SimulationError(f"the readings of {Path(deck).name} are not JSON: {done.stdout[-200:]!r}") from None
    if len(found) != len(conditions) or [item["condition"] for item in found] != list(map(condition_text, conditions)):
        raise SimulationError(f"the readings of {Path(deck).name} do not follow the conditions asked for")
    return found


def values(reading):
    """The complex ac readings and the real op readings of one condition, by name."""
    return {name: complex(*pair) for name, pair in reading["ac"].items()} | dict(reading["op"])


def gap(moved, fresh):
    """Largest relative difference between two readings of the same names."""
    moved, fresh = values(moved), values(fresh)
    if set(moved) != set(fresh) or not moved:
        raise SimulationError(f"the readings differ in their names: {sorted(moved)} against {sorted(fresh)}")
    gaps = []
    for name, value in fresh.items():
        if value == 0 or not np.isfinite(value) or not np.isfinite(moved[name]):
            raise SimulationError(f"{name} reads {value} fresh and {moved[name]} moved, which cannot be compared")
        gaps.append(abs(moved[name] - value) / abs(value))
    return max(gaps)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m gienotch.field", description="readings of one die at several conditions, as JSON")
    parser.add_argument("deck", help="deck loaded at the first condition")
    parser.add_argument("conditions", nargs="+", help="temp=T,name=value,... in the order read")
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--ac", action="append", default=[], help="a node read in .ac")
    parser.add_argument("--op", action="append", default=[], help="a vector read in .op")
    parser.add_argument("--codes", help="cap code, DAC code and en of the chain, as 16,40,1")
    parser.add_argument("--log")
    options = parser.parse_args(arguments)
    try:
        conditions = [parse_condition(text) for text in options.conditions]
        codes = None
        if options.codes:
            words = options.codes.split(",")
            if len(words) != 3 or not all(re.fullmatch(r"\d+", word) for word in words):
                raise SimulationError(f"--codes takes cap code, DAC code and en: {options.codes!r}")
            codes = (int(words[0]), int(words[1]), bool(int(words[2])))
        if not options.ac or not options.op:
            raise SimulationError("at least one --ac and one --op reading are needed")
        lines = Path(options.deck).read_text().splitlines()
        found = readings(lines, conditions, options.frequency, options.ac, options.op, codes, options.log)
    except (SimulationError, OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(json.dumps(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
