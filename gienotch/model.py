import math
from dataclasses import dataclass

import numpy as np

from . import procedure

BOLTZMANN = 1.380649e-23
NOISE_TEMPERATURE = 290.0
SOURCE_OHMS = 50.0
CAP_CODES = 32
DAC_CODES = 64


class ModelError(ValueError):
    pass


def _grid(name, frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2:
        raise ModelError(f"{name}: the frequency grid needs at least two points")
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0):
        raise ModelError(f"{name}: the frequency grid is not finite and increasing")
    return frequencies


def _figure(name, values, shape, positive=False):
    if values is None:
        raise ModelError(f"{name} is missing")
    values = np.asarray(values)
    if values.shape != shape:
        raise ModelError(f"{name} has shape {values.shape}, not {shape}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds non-finite values")
    if positive and not np.all(np.real(values) > 0):
        raise ModelError(f"{name} holds values that are not positive")
    return values


def _interpolate(grid, values, frequencies):
    """Linear interpolation along the last axis; a frequency off the grid is refused."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if np.any(frequencies < grid[0] * (1 - 1e-9)) or np.any(frequencies > grid[-1] * (1 + 1e-9)):
        raise ModelError(f"a frequency lies outside the block grid {grid[0] / 1e9:.3f} to {grid[-1] / 1e9:.3f} GHz")
    flat = values.reshape(-1, grid.size)
    real = np.array([np.interp(frequencies, grid, row.real) for row in flat])
    imaginary = np.array([np.interp(frequencies, grid, row.imag) for row in flat]) if np.iscomplexobj(values) else 0
    return (real + 1j * imaginary).reshape(values.shape[:-1] + (frequencies.size,))


@dataclass
class Coil:
    """Series inductance and quality factor of one coil against frequency."""

    frequencies: np.ndarray
    inductance: np.ndarray
    quality: np.ndarray

    def __post_init__(self):
        self.frequencies = _grid("coil", self.frequencies)
        shape = self.frequencies.shape
        self.inductance = _figure("coil inductance", self.inductance, shape, positive=True).astype(float)
        self.quality = _figure("coil quality factor", self.quality, shape, positive=True).astype(float)

    @classmethod
    def from_impedance(cls, frequencies, impedance):
        omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
        impedance = np.asarray(impedance, dtype=complex)
        return cls(frequencies, impedance.imag / omega, impedance.imag / impedance.real)

    def impedance(self, frequencies):
        omega = 2 * np.pi * np.atleast_1d(frequencies)
        inductance = _interpolate(self.frequencies, self.inductance, frequencies).real
        quality = _interpolate(self.frequencies, self.quality, frequencies).real
        return omega * inductance / quality + 1j * omega * inductance


@dataclass
class Tank:
    """Two-port admittance of the tank between a and b, each to ground.

    bank[c] holds the tank at cap code c with the tail at the DAC's midscale current; pair[d] holds the change
    at cap code `pair_cap` when the tail carries the current of DAC code d instead. The bank and the pair sit in
    parallel on the same ports, so their admittances add.
    """

    frequencies: np.ndarray
    bank: np.ndarray
    pair: np.ndarray
    off: np.ndarray
    wire_a: float
    wire_b: float

    def __post_init__(self):
        self.frequencies = _grid("tank", self.frequencies)
        points = self.frequencies.size
        self.bank = _figure("tank admittance per cap code", self.bank, (CAP_CODES, 2, 2, points)).astype(complex)
        self.pair = _figure("pair admittance per dac code", self.pair, (DAC_CODES, 2, 2, points)).astype(complex)
        self.off = _figure("tank admittance with the notch off", self.off, (2, 2, points)).astype(complex)
        for name in ("wire_a", "wire_b"):
            value = getattr(self, name)
            if value is None or not math.isfinite(value) or value < 0:
                raise ModelError(f"the tank's {name} capacitance is not a finite, non-negative number")

    def admittance(self, frequencies, cap_code, dac_code, enable):
        if enable:
            matrix = self.bank[cap_code] + self.pair[dac_code]
        else:
            matrix = self.off
        matrix = _interpolate(self.frequencies, matrix, frequencies)
        omega = 2 * np.pi * np.atleast_1d(frequencies)
        matrix[0, 0] += 1j * omega * self.wire_a
        matrix[1, 1] += 1j * omega * self.wire_b
        return matrix

    def series(self, frequencies, cap_code, dac_code):
        """Series capacitance and conductance between a and b: Y_ab = -Y_12."""
        omega = 2 * np.pi * np.atleast_1d(frequencies)
        series = -_interpolate(self.frequencies, self.bank[cap_code] + self.pair[dac_code], frequencies)[0, 1]
        return series.imag / omega, series.real


def pair_against_current(read_currents, read_admittances, currents):
    """Pair admittance at every code, linear in tail current between the codes that were read."""
    read_currents = np.asarray(read_currents, dtype=float)
    order = np.argsort(read_currents)
    if read_currents.ndim != 1 or read_currents.size < 2 or np.any(np.diff(read_currents[order]) <= 0):
        raise ModelError("the pair needs at least two readings at distinct tail currents")
    read_admittances = np.asarray(read_admittances)[order]
    currents = np.asarray(currents, dtype=float)
    if np.any(currents < read_currents[order][0] * (1 - 1e-9)) or np.any(currents > read_currents[order][-1] * (1 + 1e-9)):
        raise ModelError("a dac current lies outside the currents at which the pair was read")
    flat = read_admittances.reshape(read_currents.size, -1)
    columns = [np.interp(currents, read_currents[order], column.real) + 1j * np.interp(currents, read_currents[order], column.imag) for column in flat.T]
    return np.array(columns).T.reshape((currents.size,) + read_admittances.shape[1:])


@dataclass
class Lna:
    """The LNA and its loads as a two-port at the cascode source x.

    v_out = gain * emf + injection * i_x and v_x = x_gain * emf + z_x * i_x, so a notch of impedance Z_n at x
    leaves v_out / emf = gain - injection * x_gain / (Z_n + z_x).
    """

    frequencies: np.ndarray
    gain: np.ndarray
    injection: np.ndarray
    x_gain: np.ndarray
    z_x: np.ndarray

    def __post_init__(self):
        self.frequencies = _grid("lna", self.frequencies)
        shape = self.frequencies.shape
        for name in ("gain", "injection", "x_gain", "z_x"):
            setattr(self, name, _figure(f"lna {name}", getattr(self, name), shape).astype(complex))

    def output(self, frequencies, z_notch):
        gain, injection, x_gain, z_x = (
            _interpolate(self.frequencies, getattr(self, name), frequencies) for name in ("gain", "injection", "x_gain", "z_x")
        )
        return gain - injection * x_gain / (z_notch + z_x)

    def into_x(self, frequencies, z_notch):
        """Share of a current at x that reaches the cascode when the notch Z_n sits beside z_x."""
        z_x = _interpolate(self.frequencies, self.z_x, frequencies)
        return z_notch / (z_notch + z_x)


@dataclass
class Dac:
    currents: np.ndarray

    def __post_init__(self):
        self.currents = _figure("dac currents", self.currents, (DAC_CODES,), positive=True).astype(float)


@dataclass
class LnaNoise:
    """The LNA's output noise with x open (open) and with x ended, as two correlated sources.

    With a noiseless end at x the output noise is v_o + c v_x, c = -injection / (Z + z_x), so its density is
    open + |c|^2 x + 2 Re(conj(c) cross), with cross the cross-spectrum of v_o and v_x.
    """

    frequencies: np.ndarray
    open: np.ndarray
    x: np.ndarray
    cross: np.ndarray

    def __post_init__(self):
        self.frequencies = _grid("lna noise", self.frequencies)
        shape = self.frequencies.shape
        self.open = _figure("lna open noise", self.open, shape, positive=True).astype(float)
        self.x = _figure("lna noise at x", self.x, shape).astype(float)
        self.cross = _figure("lna noise cross-spectrum", self.cross, shape).astype(complex)

    def density(self, lna, z_end):
        injection = _interpolate(lna.frequencies, lna.injection, self.frequencies)
        z_x = _interpolate(lna.frequencies, lna.z_x, self.frequencies)
        c = -injection / (z_end + z_x)
        return self.open + np.abs(c) ** 2 * self.x + 2 * np.real(np.conj(c) * self.cross)


def lna_noise(lna, frequencies, ends, spectra):
    """Solve the LNA's noise terms from output noise densities (V/sqrt(Hz)) with known noiseless ends at x."""
    frequencies = _grid("lna noise", frequencies)
    ends = [np.broadcast_to(np.asarray(end, dtype=complex), frequencies.shape) for end in ends]
    spectra = [_figure("lna noise spectrum", spectrum, frequencies.shape, positive=True) for spectrum in spectra]
    if len(ends) != len(spectra) or len(ends) < 4:
        raise ModelError("the LNA's noise needs at least four ends at x, each with its spectrum")
    injection = _interpolate(lna.frequencies, lna.injection, frequencies)
    z_x = _interpolate(lna.frequencies, lna.z_x, frequencies)
    terms = np.zeros((4, frequencies.size), dtype=float)
    for point in range(frequencies.size):
        rows, densities = [], []
        for end, spectrum in zip(ends, spectra):
            c = -injection[point] / (end[point] + z_x[point]) if np.isfinite(end[point]) else 0
            rows.append([1, abs(c) ** 2, 2 * c.real, 2 * c.imag])
            densities.append(spectrum[point] ** 2)
        terms[:, point] = np.linalg.lstsq(np.array(rows), np.array(densities), rcond=None)[0]
    return LnaNoise(frequencies, terms[0], terms[1], terms[2] + 1j * terms[3])


@dataclass
class Noise:
    """In-band noise: the LNA's noise terms, and the whole notch's open-circuit noise and impedance at x."""

    lna: LnaNoise
    notch_open: np.ndarray
    notch_impedance: np.ndarray
    cap_code: int
    dac_code: int

    def __post_init__(self):
        if not isinstance(self.lna, LnaNoise):
            raise ModelError("the LNA's noise terms are missing")
        self.frequencies = self.lna.frequencies
        shape = self.frequencies.shape
        self.notch_open = _figure("notch open-circuit noise", self.notch_open, shape, positive=True).astype(float)
        self.notch_impedance = _figure("notch impedance", self.notch_impedance, shape).astype(complex)


class Model:
    """Notch at the cascode source: L1, the tank and L2 in series to the decoupled supply, against Z_x."""

    def __init__(self, l1: Coil, l2: Coil, tank: Tank, dac: Dac, lna: Lna, lna_off: Lna = None, noise: Noise = None):
        """lna carries the notch's dc draw on x, lna_off none, as with en low."""
        self.l1, self.l2, self.tank, self.dac, self.lna, self.noise = l1, l2, tank, dac, lna, noise
        self.lna_off = lna_off or lna

    def notch_impedance(self, frequencies, cap_code, dac_code, enable):
        """Z_n = Z_L1 + 1 / (Y11 - Y12 Y21 / (Y22 + 1/Z_L2)), the tank's port b returned through L2."""
        y = self.tank.admittance(frequencies, cap_code, dac_code, enable)
        y_in = y[0, 0] - y[0, 1] * y[1, 0] / (y[1, 1] + 1 / self.l2.impedance(frequencies))
        return self.l1.impedance(frequencies) + 1 / y_in

    def output(self, frequencies, cap_code, dac_code, enable):
        lna = self.lna if enable else self.lna_off
        return lna.output(frequencies, self.notch_impedance(frequencies, cap_code, dac_code, enable))

    def residual(self, frequency, cap_code, dac_code):
        """Real part of the loop at a frequency, and the same over |Z_x|."""
        z_notch = self.notch_impedance(frequency, cap_code, dac_code, True)[0]
        z_x = _interpolate(self.lna.frequencies, self.lna.z_x, frequency)[0]
        return z_notch.real, z_notch.real / abs(z_x)

    def resonance(self, cap_code, dac_code, frequency):
        """Series resonance 1 / (2 pi sqrt((L1 + L2) C_ab)) with the coils and the bank read at one frequency."""
        capacitance, _ = self.tank.series(frequency, cap_code, dac_code)
        inductance = (self.l1.impedance(frequency).imag + self.l2.impedance(frequency).imag) / (2 * np.pi * frequency)
        return float(1 / (2 * np.pi * np.sqrt(inductance[0] * capacitance[0])))

    def noise_factors(self, cap_code, dac_code):
        """Noise factor added by the LNA and by the notch over the noise grid, referred to a 290 K source."""
        if self.noise is None:
            raise ModelError("the model has no noise figures")
        if (cap_code, dac_code) != (self.noise.cap_code, self.noise.dac_code):
            raise ModelError(
                f"the notch's noise was read at cap code {self.noise.cap_code}, dac code {self.noise.dac_code}, "
                f"not at {cap_code}, {dac_code}"
            )
        frequencies = self.noise.frequencies
        source = 4 * BOLTZMANN * NOISE_TEMPERATURE * SOURCE_OHMS
        z_notch = self.notch_impedance(frequencies, cap_code, dac_code, True)
        gain = np.abs(self.lna.output(frequencies, z_notch)) ** 2
        injection = _interpolate(self.lna.frequencies, self.lna.injection, frequencies)

        lna = self.noise.lna.density(self.lna, z_notch) / (gain * source)
        short_circuit = self.noise.notch_open**2 / np.abs(self.noise.notch_impedance) ** 2
        notch = np.abs(injection * self.lna.into_x(frequencies, z_notch)) ** 2 * short_circuit / (gain * source)
        return lna, notch


class Reader:
    """The model behind the tester's reader interface, so the procedure runs on it unchanged."""

    def __init__(self, model: Model):
        self.model = model

    def sweep(self, cap_code, dac_code, enable, frequencies):
        return np.asarray(self.model.output(np.asarray(frequencies, dtype=float), cap_code, dac_code, enable))

    def point(self, cap_code, dac_code, enable, frequency):
        return complex(self.model.output(np.array([frequency]), cap_code, dac_code, enable)[0])


@dataclass
class Prediction:
    """Trims of every cap code, and for every pair of codes: the centre with the DAC at that code and the depth
    there (own_depths), and at the cap code's trim centre the tester's reading (outputs) and the depth (depths)."""

    trims: list
    centres: np.ndarray
    own_depths: np.ndarray
    depths: np.ndarray
    outputs: np.ndarray

    @property
    def codes_found(self):
        return sum(trim.found for trim in self.trims)


def predict(model: Model, frequencies=procedure.SWEEP, trims=None):
    """Procedure on every cap code, unless its trims are given, and the centre, depth and output of every pair of codes."""
    reader = Reader(model)
    if trims is None:
        trims = [procedure.trim(reader, cap_code, frequencies) for cap_code in range(CAP_CODES)]
    if [trim.cap_code for trim in trims] != list(range(CAP_CODES)):
        raise ModelError("the trims given are not those of cap codes 0 to 31 in order")
    off = reader.sweep(0, procedure.MIDSCALE, False, frequencies)

    shape = (CAP_CODES, DAC_CODES)
    centres, own_depths, depths, outputs = (np.full(shape, np.nan) for _ in range(4))
    for cap_code, trim in enumerate(trims):
        for dac_code in range(DAC_CODES):
            centre, _ = procedure.find_centre(frequencies, reader.sweep(cap_code, dac_code, True, frequencies), off)
            if centre is not None:
                centres[cap_code, dac_code] = centre
                ratio = reader.point(cap_code, dac_code, True, centre) / reader.point(cap_code, dac_code, False, centre)
                own_depths[cap_code, dac_code] = -20 * np.log10(abs(ratio))
        if trim.centre is not None:
            reference = abs(reader.point(cap_code, procedure.MIDSCALE, False, trim.centre))
            on = np.array([abs(reader.point(cap_code, dac_code, True, trim.centre)) for dac_code in range(DAC_CODES)])
            outputs[cap_code] = on
            depths[cap_code] = 20 * np.log10(reference / on)
    return Prediction(trims, centres, own_depths, depths, outputs)
