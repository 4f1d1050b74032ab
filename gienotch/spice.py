import ctypes
import ctypes.util
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PROJECT = Path(__file__).resolve().parent.parent
CHAIN = PROJECT / "benches" / "chain.sp"

CAP_SOURCES = ["vc0u", "vc1u", "vc2u", "vc3u", "vc4u"]
DAC_SOURCES = ["vd0u", "vd1u", "vd2u", "vd3u", "vd4u", "vd5u"]
ENABLE_SOURCE = "venu"

# ngspice reports most failures as text only, so every command's output is screened
FAILURE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
    r"no such command|no such vector|Unable to open|^Undefined parameter|^Too (few|many) parameters"
)

# relative tolerance of a repeated reading; a new mismatch draw moves it by percent
REPEAT_TOLERANCE = 1e-4

# ngspice names the temperature of every analysis it starts
ANALYSIS_TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class SimulationError(RuntimeError):
    pass


class RepeatError(SimulationError):
    pass


def library_path(name="ngspice"):
    """The shared library to load: NGSPICE_LIBRARY if set, else what the system's loader finds."""
    override = os.environ.get("NGSPICE_LIBRARY")
    if override:
        return override
    found = ctypes.util.find_library(name)
    if not found:
        raise SimulationError(
            f"the system's loader finds no lib{name}; install ngspice's shared library or set NGSPICE_LIBRARY to its path"
        )
    return found


def load_library(path):
    try:
        return ctypes.CDLL(path)
    except OSError as error:
        raise SimulationError(f"cannot load the ngspice library {path}: {error}") from None


def deck_lines(header, netlist, chain=None, sources=("vsrc emf 0 dc 0 ac 1",), title="gienotch chain", params=None):
    chain = Path(chain or CHAIN).resolve()
    lines = [f"* {title}", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    for name, value in (params or {}).items():
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise SimulationError(f"the deck parameter {name} is not a finite number: {value!r}")
        lines.append(f".param {name}={value:.9g}")

    # relative includes in the chain are taken from its own folder
    for line in chain.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            target = Path(match.group(1).strip("\"'"))
            if not target.is_absolute():
                target = (chain.parent / target).resolve()
            if not target.exists():
                raise FileNotFoundError(f"{chain} includes {target}, which does not exist")
            line = f".include {target}"
        if re.match(r"\s*\.end\s*$", line, re.IGNORECASE):
            continue
        lines.append(line)

    lines.extend(sources)
    lines.append(".end")
    return lines


def environment_deck(sources=("vsrc emf 0 dc 0 ac 1",), title="gienotch chain", chain=None, params=None, header=None):
    """The chain on signoff's netlist, with signoff's header or another one made from it."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise SimulationError(f"{name} is not set")
        if not Path(os.environ[name]).is_file():
            raise SimulationError(f"{name} names {os.environ[name]}, which does not exist")
    return deck_lines(
        header or os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], chain=chain, sources=sources, title=title, params=params
    )


def pin_levels(cap_code=None, dac_code=None, enable=None):
    """Levels of the unit sources behind the code and enable pins, for the codes given."""
    levels = {}
    if enable is not None:
        levels[ENABLE_SOURCE] = int(bool(enable))
    if cap_code is not None:
        levels.update({name: (cap_code >> bit) & 1 for bit, name in enumerate(CAP_SOURCES)})
    if dac_code is not None:
        levels.update({name: (dac_code >> bit) & 1 for bit, name in enumerate(DAC_SOURCES)})
    return levels


KIT_MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")
KIT_CAPACITORS = ("cap_cmim",)


def subcircuits(text):
    """{name: (ports, elements)} of the .subckt blocks of a netlist, each element as (name, nodes, model)."""
    lines = []
    for line in text.lower().splitlines():
        line = re.sub(r"\s(\$|;).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, stack = {}, []
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise SimulationError(f"a .subckt line with no name: {line}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            stack.append((words[1], ports, []))
        elif words[0] == ".ends":
            if not stack:
                raise SimulationError(f".ends with no .subckt: {line}")
            name, ports, elements = stack.pop()
            found[name] = (ports, elements)
        elif stack and not words[0].startswith("."):
            plain = [word for word in re.split(r"\s+", re.sub(r"\s*=\s*", "=", line)) if "=" not in word]
            if words[0].startswith("x"):
                if len(plain) < 3:
                    raise SimulationError(f"an instance with no subcircuit: {line}")
                stack[-1][2].append((plain[0], plain[1:-1], plain[-1]))
            else:
                stack[-1][2].append((plain[0], plain[1:3], None))
    if stack:
        raise SimulationError(f"the subcircuit {stack[-1][0]} has no .ends")
    return found


def output_currents(text, cell, path):
    """ngspice vectors of the NMOS currents on a subcircuit's first port, under its instance path.

    A device counts with either end on the port, because an extracted netlist names either end of a symmetric
    switch its drain, and PSP reports ids in the direction in which the channel conducts, whatever the terminal
    order. Any other element that could carry DC current on that port is refused, because its current would be
    missed.
    """
    cells = subcircuits(text)
    cell, path = cell.lower(), path.lower()
    if cell not in cells:
        raise SimulationError(f"the netlist has no subcircuit {cell}")
    ports, _ = cells[cell]
    if not ports:
        raise SimulationError(f"the subcircuit {cell} has no ports")
    names = _channels(cells, cell, ports[0], path, (cell,))
    if not names:
        raise SimulationError(f"no NMOS channel of {cell} sits on its output {ports[0]}")
    return names


def _channels(cells, cell, net, path, trail):
    names = []
    for name, nodes, model in cells[cell][1]:
        if net not in nodes:
            continue
        where = f"{path}.{name}"
        if model is None:
            if name.startswith("c"):
                continue
            raise SimulationError(f"{where} is on the output {net}, and its current cannot be read")
        if KIT_MOS.fullmatch(model):
            if len(nodes) != 4:
                raise SimulationError(f"{where} has {len(nodes)} nodes, not drain, gate, source and bulk")
            drain, _, source, _ = nodes
            if drain == source or net not in (drain, source):
                continue
            if model.endswith("pmos"):
                raise SimulationError(f"{where} ({model}) has its {'drain' if drain == net else 'source'} on the output {net}")
            names.append(f"@n.{where}.n{model}[ids]")
        elif model in cells:
            if model in trail:
                raise SimulationError(f"the subcircuit {model} instantiates itself")
            ports = cells[model][0]
            if len(ports) != len(nodes):
                raise SimulationError(f"{where} has {len(nodes)} nodes against the {len(ports)} ports of {model}")
            for port, node in zip(ports, nodes):
                if node == net:
                    names += _channels(cells, model, port, where, trail + (model,))
        elif model not in KIT_CAPACITORS:
            raise SimulationError(f"{where} ({model}) is on the output {net}, and its current cannot be read")
    return names


def init_commands():
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        return []
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"SPICE_USERINIT_DIR has no .spiceinit: {path}")
    commands = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("*"):
            commands.append(line)
    return commands


@dataclass(frozen=True)
class Condition:
    """Circuit temperature in Celsius and the deck parameters set with it, as (name, value) pairs."""

    temperature: float
    params: tuple = ()

    @classmethod
    def of(cls, temperature, **params):
        values = {"temperature": temperature, **params}
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
                raise SimulationError(f"the condition's {name} is not a finite number: {value!r}")
        return cls(float(temperature), tuple(sorted((name.lower(), float(value)) for name, value in params.items())))

    def __str__(self):
        return ", ".join([f"{self.temperature:g} C", *(f"{name} {value:g} V" for name, value in self.params)])


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.POINTER(_Complex)),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Engine:
    """The one libngspice instance of this process."""

    _instance = None

    @classmethod
    def get(cls):
        if cls._instance is None:
            cls._instance = cls()
        return cls._instance

    def __init__(self):
        self.output = []
        self.exited = None
        self.loaded = False
        self.lib = load_library(library_path())
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]

        # keep the callbacks referenced, or ctypes frees them under ngspice
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(self._status), _EXIT(self._exit))

        # the shared library ignores SPICE_USERINIT_DIR, so its .spiceinit is replayed by hand
        self.lib.ngSpice_Init(*self._callbacks, None, None, None, None)
        self.init_log = self.run_all(init_commands())

    def _print(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    @staticmethod
    def failures(lines):
        return [line.split(" ", 1)[-1] for line in lines if FAILURE.search(line.split(" ", 1)[-1])]

    def command(self, text):
        self.output.clear()
        result = self.lib.ngSpice_Command(text.encode())
        lines = list(self.output)
        errors = self.failures(lines)
        if result != 0 or errors or self.exited is not None:
            detail = "; ".join(dict.fromkeys(errors[-3:])) or "ngspice stopped"
            raise SimulationError(f"'{text}' failed: {detail}")
        return lines

    def run_all(self, commands):
        log = []
        for text in commands:
            log.extend(self.command(text))
        return log

    def load(self, lines):
        self.output.clear()
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        result = self.lib.ngSpice_Circ(array)
        output = list(self.output)
        errors = self.failures(output)
        if result != 0 or errors:
            raise SimulationError("the deck did not load: " + ("; ".join(errors[-3:]) or "ngspice refused it"))
        return output

    def current_plot(self):
        return self.lib.ngSpice_CurPlot().decode()

    def plots(self):
        self.lib.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        names, array = [], self.lib.ngSpice_AllPlots()
        while array and array[len(names)]:
            names.append(array[len(names)].decode())
        return names

    def vectors(self, plot):
        names, array = [], self.lib.ngSpice_AllVecs(plot.encode())
        while array and array[len(names)]:
            names.append(array[len(names)].decode())
        return names

    def vector(self, plot, name):
        info = self.lib.ngGet_Vec_Info(f"{plot}.{name}".encode())
        if not info:
            raise SimulationError(f"plot {plot} has no vector {name}")
        info = info.contents
        if info.length <= 0:
            raise SimulationError(f"vector {name} in plot {plot} is empty")
        if info.compdata:
            data = np.ctypeslib.as_array(ctypes.cast(info.compdata, ctypes.POINTER(ctypes.c_double)), shape=(info.length, 2))
            return data[:, 0] + 1j * data[:, 1]
        return np.ctypeslib.as_array(info.realdata, shape=(info.length,)).copy()


class Reader:
    """Readings of one die, with every code change made by alter on the chain's unit sources.

    condition is the temperature and parameters that the deck was loaded at, where the caller knows them. Once it is
    known, every analysis must report that temperature.
    """

    def __init__(self, lines, output="v(bufout)", log=None, condition=None):
        self.engine = _Engine.get()
        self.output = output
        self.log = Path(log) if log else None
        self.condition = condition
        self.state = None
        self.first = None
        self.fallbacks = 0
        if self.engine.loaded:
            self.engine.command("destroy all")
            self.engine.command("remcirc")
            self.engine.loaded = False
        self._write_log(self.engine.load(lines))
        self.engine.loaded = True
        self.saved = []
        if output:
            self.save(output)

    @staticmethod
    def _node(name):
        name = name.strip()
        match = re.fullmatch(r"v\((.+)\)", name, re.IGNORECASE)
        if match:
            return match.group(1)
        match = re.fullmatch(r"i\((.+)\)", name, re.IGNORECASE)
        if match:
            return match.group(1) + "#branch"
        return name

    def _write_log(self, lines):
        if self.log:
            with self.log.open("a") as handle:
                handle.writelines(line + "\n" for line in lines)

    def _run(self, text):
        self.engine.command("destroy all")
        self._write_log([f"> {text}"])
        output = self.engine.command(text)
        self._write_log(output)
        self._screen(text, output)
        plot = self.engine.current_plot()
        if plot == "const":
            raise SimulationError(f"'{text}' made no plot")
        return plot

    def _screen(self, text, output):
        """An analysis's output checked for its temperature, and its transient fallbacks counted."""
        self._check_temperature(text, output)
        if any("transient op" in line.lower() for line in output):
            self.fallbacks += 1

    def _check_temperature(self, text, output):
        if self.condition is None:
            return
        reported = []
        for line in output:
            match = ANALYSIS_TEMPERATURE.search(line)
            if match:
                try:
                    reported.append(float(match.group(1)))
                except ValueError:
                    raise SimulationError(f"'{text}' reported an unreadable temperature: {line.strip()}") from None
        expected = self.condition.temperature
        if not reported or any(abs(value - expected) > 1e-6 for value in reported):
            found = ", ".join(f"{value:g} C" for value in reported) or "no temperature"
            raise SimulationError(f"'{text}' reported {found}, not the {expected:g} C that the reader was set to")

    def move(self, condition):
        """Set another temperature and deck parameters on the same die."""
        if condition == self.condition:
            return
        params = dict(self.condition.params if self.condition else ()) | dict(condition.params)

        # alterparam takes effect only through reset, which parses the deck again with the same seed and so the same
        # mismatch draw. reset also undoes every alter, drops the save list and restores the deck's own .temp, so the
        # temperature is set after it, and the codes and saves are applied again before the next reading
        for name, value in condition.params:
            self.engine.command(f"alterparam {name}={value:.9g}")
        self._write_log([f"> reset to {condition}"])
        self.engine.command("reset")
        self.engine.command(f"option temp={condition.temperature:.9g}")
        self.state = None
        self.saved = []
        self.condition = Condition(condition.temperature, tuple(sorted(params.items())))

    def save(self, *names):
        new = [node for node in dict.fromkeys(map(self._node, names)) if node not in self.saved]
        if new:
            self.saved += new
            self.engine.command("save " + " ".join(self.saved))

    def set_codes(self, cap_code, dac_code, enable):
        if not 0 <= cap_code < 32 or not 0 <= dac_code < 64:
            raise ValueError(f"code out of range: cap {cap_code}, dac {dac_code}")
        state = (cap_code, dac_code, bool(enable))
        if state == self.state:
            return
        for name, value in pin_levels(cap_code, dac_code, enable).items():
            self.engine.command(f"alter {name} dc = {value}")
        self.state = state

    def sweep(self, cap_code, dac_code, enable, frequencies):
        frequencies = np.asarray(frequencies, dtype=float)
        if frequencies.ndim != 1 or frequencies.size == 0:
            raise ValueError("a sweep needs at least one frequency")
        if frequencies.size > 1:
            steps = np.diff(frequencies)
            if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
                raise ValueError(".ac reads an evenly spaced, increasing grid only")
        values = self._ac(cap_code, dac_code, enable, frequencies)
        if self.first is None:
            self.first = (cap_code, dac_code, enable, frequencies, values, self.condition)
        return values

    def point(self, cap_code, dac_code, enable, frequency):
        return self.sweep(cap_code, dac_code, enable, [frequency])[0]

    def _ac(self, cap_code, dac_code, enable, frequencies):
        self.set_codes(cap_code, dac_code, enable)
        return np.asarray(self.ac(frequencies, [self.output])[self.output], dtype=complex)

    def operating_point(self, cap_code, dac_code, enable, names):
        self.set_codes(cap_code, dac_code, enable)
        return self.op(names)

    def transient(self, cap_code, dac_code, enable, step, stop, names, max_step=None, method=None):
        self.set_codes(cap_code, dac_code, enable)
        self.save(*names)
        if method:
            self.engine.command(f"option method={method}")
        command = f"tran {step:.6e} {stop:.6e}"
        if max_step:
            command += f" 0 {max_step:.6e}"
        plot = self._run(command)
        time = self.engine.vector(plot, "time").real
        if time.size < 2 or time[-1] < stop * (1 - 1e-6):
            raise SimulationError(f"transient stopped at {time[-1] if time.size else 0:.4g} s of {stop:.4g} s")
        result = {"time": time}
        for name in names:
            values = self.engine.vector(plot, name).real
            if values.size != time.size or not np.all(np.isfinite(values)):
                raise SimulationError(f"transient gave no usable {name}")
            result[name] = values
        return result

    def ac(self, frequencies, names):
        self.save(*names)
        plot = self._run(f"ac lin {frequencies.size} {frequencies[0]:.9e} {frequencies[-1]:.9e}")
        scale = self.engine.vector(plot, "frequency").real
        if scale.size != frequencies.size or not np.allclose(scale, frequencies, rtol=1e-9, atol=0):
            raise SimulationError(f"{plot} holds {scale.size} points, not {frequencies.size}")
        return {name: self._finite(self.engine.vector(plot, self._node(name)), name) for name in names}

    def op(self, names):
        self.save(*names)
        plot = self._run("op")
        result = {}
        for name in names:
            value = self._finite(self.engine.vector(plot, self._node(name)), name)
            if value.size != 1:
                raise SimulationError(f"operating point gave {value.size} values of {name}")
            result[name] = float(value.real[0])
        return result

    def _noise(self, output, source, frequencies, summary=""):
        # a save list leaves the noise analysis nothing to write, so it is lifted for this run
        self.engine.command("destroy all")
        self.engine.command("save all")
        self.saved = []
        text = f"noise {output} {source} lin {frequencies.size} {frequencies[0]:.9e} {frequencies[-1]:.9e}{summary}"
        self._write_log([f"> {text}"])
        output = self.engine.command(text)
        self._write_log(output)
        self._screen(text, output)

    def _spectrum(self, vector, frequencies):
        for plot in self.engine.plots():
            try:
                spectrum = self.engine.vector(plot, vector)
            except SimulationError:
                continue
            scale = self.engine.vector(plot, "frequency").real
            if scale.size != frequencies.size or not np.allclose(scale, frequencies, rtol=1e-9, atol=0):
                raise SimulationError(f"{plot} holds {scale.size} points, not the {frequencies.size} asked for")

            # ngspice reads an output node that is not in the circuit as a silent zero
            spectrum = self._finite(spectrum, vector).real
            if not np.all(spectrum > 0):
                raise SimulationError(f"{vector} is not positive at every frequency, so the output was not read")
            return spectrum
        raise SimulationError(f"the noise run left no {vector}")

    def noise(self, output, source, frequencies, vector="onoise_spectrum"):
        self._noise(output, source, frequencies)
        return self._spectrum(vector, frequencies)

    def noise_parts(self, output, source, frequencies, vector="inoise_spectrum"):
        """A noise spectrum, and the output noise of every device integrated over the sweep as (name, value) pairs."""
        # ngspice names each device's noise only when it is given a summary interval
        self._noise(output, source, frequencies, summary=" 1")
        spectrum = self._spectrum(vector, frequencies)
        for plot in self.engine.plots():
            names = self.engine.vectors(plot)
            if "onoise_total" not in names:
                continue
            # the input-referred integrals can be not-a-number with the notch off at ss_hot, and nothing reads them
            pairs = []
            for name in names:
                if not name.lower().startswith("onoise"):
                    continue
                value = self._finite(self.engine.vector(plot, name), name)
                if value.size != 1 or np.iscomplexobj(value):
                    raise SimulationError(f"the integrated noise {name} is not one real number")
                pairs.append((name, float(value[0])))
            return spectrum, pairs
        raise SimulationError("the noise run left no integrated noise")

    def _finite(self, values, name):
        values = np.asarray(values)
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"{name} holds non-finite values")
        return values

    def alter(self, text):
        self.engine.command(f"alter {text}")

    def check_repeat(self):
        """Take the first reading again where it was taken, to show that the mismatch draw has not changed."""
        if self.first is None:
            raise SimulationError("there is no first reading to repeat")
        cap_code, dac_code, enable, frequencies, values, condition = self.first
        if condition != self.condition:
            if condition is None:
                raise SimulationError(f"the first reading was taken before the reader knew its condition, so it cannot be repeated at {self.condition}")
            self.move(condition)
        again = self._ac(cap_code, dac_code, enable, frequencies)
        error = np.max(np.abs(again - values)) / np.max(np.abs(values))
        if not error <= REPEAT_TOLERANCE:
            raise RepeatError(
                f"the first reading (cap code {cap_code}, dac {dac_code}, en {int(enable)}) "
                f"did not repeat: relative change {error:.2e}"
            )
        return error

    def close(self):
        if self.engine.loaded:
            self.engine.command("destroy all")
            self.engine.command("remcirc")
            self.engine.loaded = False


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m gienotch.spice NETLIST CELL INSTANCE", file=sys.stderr)
        return 2
    netlist, cell, path = arguments
    try:
        names = output_currents(Path(netlist).read_text(), cell, path)
    except (SimulationError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(" ".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
