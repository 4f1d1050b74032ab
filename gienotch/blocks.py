import re
from pathlib import Path

import numpy as np

from . import model, procedure, spice
from .spice import SimulationError

PROJECT = spice.PROJECT
DECKS = PROJECT / "benches" / "model"

# block grid over the band and the tester's sweep, and the band for noise
GRID = np.linspace(3.0e9, 7.0e9, 101)
BAND = np.linspace(3.1e9, 4.8e9, 18)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise SimulationError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def element_values(path, cell, names):
    """Value, or l= parameter, of named elements inside one subcircuit of a circuit file."""
    found, inside = {}, False
    for line in Path(path).read_text().lower().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0] in names:
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0]] = spice_number(parameters["l"] if "l" in parameters else words[3])
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{path} has no {', '.join(missing)} in {cell}")
    return found


class Block(spice.Reader):
    """One block deck from benches/model, loaded through the signoff header and netlist."""

    def __init__(self, name, params, folder):
        lines = spice.environment_deck(sources=(), title=f"gienotch model block {name}", chain=DECKS / f"{name}.sp", params=params)
        (Path(folder) / f"model_{name}.sp").write_text("\n".join(lines) + "\n")
        self.engine = spice._Engine.get()
        self.log = Path(folder) / "ngspice.log"
        self.name = name
        self.sources = {}
        self.saved = []
        self.fallbacks = 0
        if self.engine.loaded:
            self.engine.command("destroy all")
            self.engine.command("remcirc")
            self.engine.loaded = False
        self._write_log([f"* block {name}"] + self.engine.load(lines))
        self.engine.loaded = True

    def set_sources(self, **values):
        for name, value in values.items():
            if self.sources.get(name) != value:
                self.engine.command(f"alter {name} dc = {value:.9g}")
                self.sources[name] = value

    def set_ac(self, **values):
        for name, value in values.items():
            self.engine.command(f"alter @{name}[acmag] = {value:.9g}")

    def set_cap(self, code):
        self.set_sources(**{source: (code >> bit) & 1 for bit, source in enumerate(spice.CAP_SOURCES)})

    def set_dac(self, code):
        self.set_sources(**{source: (code >> bit) & 1 for bit, source in enumerate(spice.DAC_SOURCES)})

    def set_enable(self, enable):
        self.set_sources(**{spice.ENABLE_SOURCE: int(bool(enable))})


def circuit_values():
    notch = element_values(
        PROJECT / "circuits" / "notch.sp", "notch", ["xl1", "xl2", "cwire_a", "cwire_b", "cwire_tail", "cwire_iref"]
    )
    top = element_values(PROJECT / "circuits" / "gienotch.sp", "gienotch", ["cwire_x", "cwire_out"])
    return {**notch, **top}


def measure_coil(folder, inductance):
    block = Block("coil", {"coil_l": inductance}, folder)
    run = block.ac(GRID, ["i(vp)"])
    block.close()
    return model.Coil.from_impedance(GRID, -1 / run["i(vp)"])


def lna_x_level(folder, parts, draw=0.5e-3):
    """Level of x with nothing drawn, and its drop per ampere drawn, from two operating points."""
    block = Block("lna", {"cwire_x": parts["cwire_x"], "cwire_out": parts["cwire_out"], "i_x": 0.0}, folder)
    level = block.op(["v(x)"])["v(x)"]
    block.set_sources(iinj=-draw)
    drop = (level - block.op(["v(x)"])["v(x)"]) / draw
    block.close()
    if not 0 < drop < 1e4:
        raise SimulationError(f"lna: x drops {drop:.4g} ohm per ampere drawn, which is not a bias network")
    return level, drop


def measure_lna(folder, parts, drawn, notes):
    """Two-port at x with the notch's dc draw on it: the emf alone, then a unit current into x alone."""
    block = Block("lna", {"cwire_x": parts["cwire_x"], "cwire_out": parts["cwire_out"], "i_x": -drawn}, folder)
    names = ["v(bufout)", "v(x)"]
    block.set_ac(vsrc=1, iinj=0)
    emf = block.ac(GRID, names)
    block.set_ac(vsrc=0, iinj=1)
    injected = block.ac(GRID, names)
    lna = model.Lna(GRID, emf["v(bufout)"], injected["v(bufout)"], emf["v(x)"], injected["v(x)"])

    block.set_ac(vsrc=1, iinj=0)
    noise = block.noise("v(bufout)", "vsrc", BAND)
    level = block.op(["v(x)"])["v(x)"]
    block.close()
    notes.append(f"lna: v(x) {level:.4f} V with {drawn * 1e3:.4f} mA drawn, |Z_x| {abs(lna.z_x[np.argmin(abs(GRID - 5.5e9))]):.1f} ohm at 5.5 GHz")
    return lna, noise


def tank_matrix(block):
    block.set_ac(va=1, vb=0)
    from_a = block.ac(GRID, ["i(va)", "i(vb)"])
    block.set_ac(va=0, vb=1)
    from_b = block.ac(GRID, ["i(va)", "i(vb)"])
    return -np.array([[from_a["i(va)"], from_b["i(va)"]], [from_a["i(vb)"], from_b["i(vb)"]]])


# the pair is read at every fourth code and at the top, and taken against tail current in between
PAIR_CODES = tuple(range(0, model.DAC_CODES, 4)) + (model.DAC_CODES - 1,)


def measure_tank(folder, parts, level, drop, notes, pair_cap=16):
    """Tank as its dac loads it: the dac's current for every code, the bank for every cap code, the pair against current."""
    params = {"v_a": level, "cwire_tail": parts["cwire_tail"], "cwire_iref": parts["cwire_iref"]}
    block = Block("tank", params, folder)
    block.set_enable(True)
    block.set_cap(pair_cap)

    # port a sits where x settles with the pair's draw on it
    block.set_dac(procedure.MIDSCALE)
    for _ in range(3):
        drawn = -block.op(["i(va)"])["i(va)"]
        block.set_sources(va=level - drop * drawn)

    currents, draws = [], []
    for code in list(range(model.DAC_CODES)) + [0]:
        block.set_dac(code)
        values = block.op(["i(vtail)", "i(va)"])
        currents.append(values["i(vtail)"])
        draws.append(-values["i(va)"])
    if not np.isclose(currents[-1], currents[0], rtol=spice.REPEAT_TOLERANCE, atol=1e-12):
        raise SimulationError(f"tank: dac code 0 read {currents[0]:.6e} A and then {currents[-1]:.6e} A")
    dac = model.Dac(np.array(currents[:-1]))
    notes.append(f"dac: {dac.currents[0] * 1e3:.4f} mA at code 0, {dac.currents[-1] * 1e3:.4f} mA at code 63")

    block.set_dac(procedure.MIDSCALE)
    bank = []
    for code in range(model.CAP_CODES):
        block.set_cap(code)
        bank.append(tank_matrix(block))

    block.set_cap(pair_cap)
    pair = []
    for code in PAIR_CODES:
        block.set_dac(code)
        pair.append(tank_matrix(block) - bank[pair_cap])
    pair = model.pair_against_current(dac.currents[list(PAIR_CODES)], np.array(pair), dac.currents)

    block.set_enable(False)
    off = tank_matrix(block)
    block.close()
    tank = model.Tank(GRID, np.array(bank), pair, off, parts["cwire_a"], parts["cwire_b"])
    return tank, dac, draws[procedure.MIDSCALE], block.sources["va"]


def measure_notch_noise(folder, v_x, cap_code, dac_code):
    """The whole notch at x: its impedance and open-circuit noise in the band, and its impedance over the grid."""
    block = Block("notch", {"v_x": v_x}, folder)
    block.set_cap(cap_code)
    block.set_dac(dac_code)
    block.set_enable(True)
    impedance = block.ac(BAND, ["v(x)"])["v(x)"]
    whole = block.ac(GRID, ["v(x)"])["v(x)"]
    noise = block.noise("v(x)", "iinj", BAND)
    block.close()
    return impedance, noise, whole
