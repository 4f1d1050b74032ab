from dataclasses import dataclass
from typing import Optional, Protocol, Sequence

import numpy as np

SWEEP = np.linspace(4.4e9, 6.8e9, 481)
MIDSCALE = 32
DAC_CODES = range(64)

# a dip shallower than this against both sweep ends is a flat or peaked trace, not a notch
MIN_DIP_DB = 3.0


class TraceError(ValueError):
    pass


class Reader(Protocol):
    def sweep(self, cap_code: int, dac_code: int, enable: bool, frequencies: Sequence[float]) -> np.ndarray: ...

    def point(self, cap_code: int, dac_code: int, enable: bool, frequency: float) -> complex: ...


@dataclass
class Trim:
    cap_code: int
    centre: Optional[float] = None
    working_code: Optional[int] = None
    depth_db: Optional[float] = None
    reason: Optional[str] = None

    @property
    def found(self):
        return self.working_code is not None

    @property
    def delta_estimate(self):
        """1 - G_mid/G_need from the DAC's nominal units (32 fixed, one per code)."""
        if self.working_code is None:
            return None
        return 1 - 64 / (32 + self.working_code)


def check_trace(frequencies, *traces):
    frequencies = np.asarray(frequencies, dtype=float) if frequencies is not None else None
    if frequencies is None or frequencies.ndim != 1 or frequencies.size == 0:
        raise TraceError("the frequency axis is missing or empty")
    if frequencies.size < 3:
        raise TraceError(f"a trace of {frequencies.size} points cannot hold a dip")
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0):
        raise TraceError("the frequency axis is not finite and strictly increasing")
    checked = []
    for number, trace in enumerate(traces):
        if trace is None:
            raise TraceError(f"trace {number} is missing")
        trace = np.asarray(trace, dtype=complex)
        if trace.ndim != 1 or trace.size != frequencies.size:
            raise TraceError(f"trace {number} has {trace.size} points against {frequencies.size} frequencies")
        if not np.all(np.isfinite(trace)):
            raise TraceError(f"trace {number} holds non-finite values")
        if np.any(trace == 0):
            raise TraceError(f"trace {number} holds exact zeros")
        checked.append(trace)
    return frequencies, checked


def parabola_vertex(x, y):
    """Vertex of the parabola through three points, taken about the middle one."""
    left, right = x[0] - x[1], x[2] - x[1]
    rise_left, rise_right = y[0] - y[1], y[2] - y[1]
    determinant = left * right * (right - left)
    if determinant == 0:
        return x[1]
    curvature = (rise_right * left - rise_left * right) / determinant
    slope = (rise_left * right**2 - rise_right * left**2) / determinant
    if curvature <= 0:
        return x[1]
    return float(np.clip(x[1] - slope / (2 * curvature), x[0], x[2]))


def find_centre(frequencies, on, off):
    """Centre of the notch from the en-high and en-low traces at one cap code: (centre, None) or (None, reason)."""
    frequencies, (on, off) = check_trace(frequencies, on, off)
    ratio_db = 20 * np.log10(np.abs(on / off))
    lowest = int(np.argmin(ratio_db))

    if lowest in (0, frequencies.size - 1):
        return None, f"the minimum of on/off lies on the sweep edge at {frequencies[lowest] / 1e9:.3f} GHz"

    dip = min(ratio_db[0], ratio_db[-1]) - ratio_db[lowest]
    if dip < MIN_DIP_DB:
        return None, f"the minimum of on/off is only {dip:.1f} dB below the sweep ends"

    window = slice(lowest - 1, lowest + 2)
    return parabola_vertex(frequencies[window], ratio_db[window]), None


def find_working_code(readings):
    """Code with the smallest output at the centre: (code, None) or (None, reason)."""
    readings = np.asarray(readings, dtype=complex) if readings is not None else None
    if readings is None or readings.ndim != 1 or readings.size != len(DAC_CODES):
        raise TraceError(f"the DAC step needs {len(DAC_CODES)} readings")
    if not np.all(np.isfinite(readings)):
        raise TraceError("the DAC step holds non-finite readings")
    code = int(np.argmin(np.abs(readings)))
    if code in (DAC_CODES[0], DAC_CODES[-1]):
        return None, f"the smallest output lies on the DAC edge at code {code}"
    return code, None


def midscale_centre(reader: Reader, cap_code, frequencies=SWEEP):
    """Centre of one cap code at DAC midscale: (centre, None) or (None, reason)."""
    on = reader.sweep(cap_code, MIDSCALE, True, frequencies)
    off = reader.sweep(cap_code, MIDSCALE, False, frequencies)
    return find_centre(frequencies, on, off)


def trim(reader: Reader, cap_code, frequencies=SWEEP):
    centre, reason = midscale_centre(reader, cap_code, frequencies)
    if centre is None:
        return Trim(cap_code, reason=reason)

    # dac step at the centre
    readings = [reader.point(cap_code, code, True, centre) for code in DAC_CODES]
    code, reason = find_working_code(readings)
    if code is None:
        return Trim(cap_code, centre=centre, reason=reason)

    # depth against notch off
    reference = reader.point(cap_code, MIDSCALE, False, centre)
    if not np.isfinite(reference) or reference == 0:
        raise TraceError("the notch-off reading at the centre is not usable")
    depth = 20 * np.log10(abs(reference) / abs(readings[code]))
    return Trim(cap_code, centre=centre, working_code=code, depth_db=float(depth))
