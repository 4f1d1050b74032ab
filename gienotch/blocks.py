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

# operating points that converged only by the transient fallback, by block
FALLBACKS = {}

# noiseless ends at x for the LNA's noise (ohm, farad): open, short, resistor and capacitor
TERMINATIONS = ((1e-3, 1e-21), (1e-3, 100e-12), (20.0, 100e-12), (1e-3, 0.3e-12))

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
        log = Path(folder) / f"model_{name}.log"
        log.write_text("")
        super().__init__(lines, output=None, log=log)
        self.name = name
        self.sources = {}

    def set_sources(self, **values):
        for name, value in values.items():
            if self.sources.get(name) != value:
                self.engine.command(f"alter {name} dc = {value:.9g}")
                self.sources[name] = value

    def close(self):
        if self.fallbacks:
            FALLBACKS[self.name] = FALLBACKS.get(self.name, 0) + self.fallbacks
        super().close()

    def set_values(self, **values):
        for name, value in values.items():
            self.engine.command(f"alter {name} = {value:.9g}")

    def set_ac(self, **values):
        for name, value in values.items():
            self.engine.command(f"alter @{name}[acmag] = {value:.9g}")

    def set_cap(self, code):
        self.set_sources(**spice.pin_levels(cap_code=code))

    def set_dac(self, code):
        self.set_sources(**spice.pin_levels(dac_code=code))

    def set_enable(self, enable):
        self.set_sources(**spice.pin_levels(enable=enable))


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


def lna_params(parts, current_into_x):
    """Wire estimates, the dc current into x, and an open end at x."""
    params = {"cwire_x": parts["cwire_x"], "cwire_out": parts["cwire_out"], "i_x": current_into_x}
    params.update(zip(("r_term", "c_term"), TERMINATIONS[0]))
    return params


def lna_x_level(folder, parts, draw=0.5e-3):
    """Level of x with nothing drawn, and its drop per ampere drawn, from two operating points."""
    block = Block("lna", lna_params(parts, 0.0), folder)
    level = block.op(["v(x)"])["v(x)"]
    block.set_sources(iinj=-draw)
    drop = (level - block.op(["v(x)"])["v(x)"]) / draw
    block.close()
    if not 0 < drop < 1e4:
        raise SimulationError(f"lna: x drops {drop:.4g} ohm per ampere drawn, which is not a bias network")
    return level, drop


def lna_two_port(block):
    """The emf alone, then a unit current into x alone."""
    names = ["v(bufout)", "v(x)"]
    block.set_ac(vsrc=1, iinj=0)
    emf = block.ac(GRID, names)
    block.set_ac(vsrc=0, iinj=1)
    injected = block.ac(GRID, names)
    block.set_ac(vsrc=1, iinj=0)
    return model.Lna(GRID, emf["v(bufout)"], injected["v(bufout)"], emf["v(x)"], injected["v(x)"])


def measure_lna(folder, parts, drawn, notes):
    """Two-port at x with the notch's dc draw on it and with none, and the output noise against four ends at x."""
    block = Block("lna", lna_params(parts, -drawn), folder)
    lna = lna_two_port(block)
    level = block.op(["v(x)"])["v(x)"]

    spectra = []
    for resistance, capacitance in TERMINATIONS:
        block.set_values(rterm=resistance, cterm=capacitance)
        spectra.append(block.noise("v(bufout)", "vsrc", BAND))
    block.set_values(**dict(zip(("rterm", "cterm"), TERMINATIONS[0])))
    terminations = [resistance + 1 / (2j * np.pi * BAND * capacitance) for resistance, capacitance in TERMINATIONS]
    noise = model.lna_noise(lna, BAND, terminations, spectra)

    block.set_sources(iinj=0.0)
    lna_off = lna_two_port(block)
    block.close()
    notes.append(f"lna: v(x) {level:.4f} V with {drawn * 1e3:.4f} mA drawn, |Z_x| {abs(lna.z_x[np.argmin(abs(GRID - 5.5e9))]):.1f} ohm at 5.5 GHz")
    return lna, lna_off, noise


def tank_matrix(block):
    block.set_ac(va=1, vb=0)
    from_a = block.ac(GRID, ["i(va)", "i(vb)"])
    block.set_ac(va=0, vb=1)
    from_b = block.ac(GRID, ["i(va)", "i(vb)"])
    return -np.array([[from_a["i(va)"], from_b["i(va)"]], [from_a["i(vb)"], from_b["i(vb)"]]])


# the pair is read at every eighth code and at the top, and taken against tail current in between
PAIR_CODES = tuple(range(0, model.DAC_CODES, 8)) + (model.DAC_CODES - 1,)


def measure_tank(folder, parts, level, drop, notes, pair_cap=16):
    """Tank as its dac loads it at one cap code, the dac's current for every code, and the bank for every cap code."""
    params = {"v_a": level, "cwire_tail": parts["cwire_tail"], "cwire_iref": parts["cwire_iref"]}
    block = Block("tank", params, folder)
    block.set_enable(True)
    block.set_cap(pair_cap)

    # port a sits where x settles with the pair's draw on it
    block.set_dac(procedure.MIDSCALE)
    for _ in range(3):
        drawn = -block.op(["i(va)"])["i(va)"]
        block.set_sources(va=level - drop * drawn)
    v_a = block.sources["va"]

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

    # pair against tail current at one cap code
    block.set_dac(procedure.MIDSCALE)
    middle = tank_matrix(block)
    pair = []
    for code in PAIR_CODES:
        block.set_dac(code)
        pair.append(tank_matrix(block) - middle)
    pair = model.pair_against_current(dac.currents[list(PAIR_CODES)], np.array(pair), dac.currents)

    block.set_enable(False)
    off = tank_matrix(block)
    block.close()

    # the bank's change with cap code, read with an ideal sink at the midscale current, because the
    # dac's operating point costs four times the tank's own; the bank does not touch the tail
    params = {"v_a": v_a, "cwire_tail": parts["cwire_tail"], "i_tail": dac.currents[procedure.MIDSCALE]}
    block = Block("bank", params, folder)
    block.set_enable(True)
    steps = []
    for code in range(model.CAP_CODES):
        block.set_cap(code)
        steps.append(tank_matrix(block))
    block.close()
    bank = [middle + step - steps[pair_cap] for step in steps]

    tank = model.Tank(GRID, np.array(bank), pair, off, parts["cwire_a"], parts["cwire_b"])
    return tank, dac, draws[procedure.MIDSCALE], v_a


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
