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
    checked = [check_readings(trace, frequencies.size, f"trace {number}") for number, trace in enumerate(traces)]
    return frequencies, checked


def check_readings(trace, size, name):
    if trace is None:
        raise TraceError(f"{name} is missing")
    trace = np.asarray(trace, dtype=complex)
    if trace.ndim != 1 or trace.size != size:
        raise TraceError(f"{name} has {trace.size} points against {size} frequencies")
    if not np.all(np.isfinite(trace)):
        raise TraceError(f"{name} holds non-finite values")
    if np.any(trace == 0):
        raise TraceError(f"{name} holds exact zeros")
    return trace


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
    return refine_centre(frequencies, ratio_db, int(np.argmin(ratio_db)))


def refine_centre(frequencies, ratio_db, lowest):
    """Reasons and parabola refinement about the grid minimum, from the ends and the three points round it."""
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


# fast mode

COARSE_STEP = 8
GOLDEN = 0.382


class CountingReader:
    """Reader that counts every point it reads, in total and by cap code."""

    def __init__(self, reader: Reader):
        self.reader = reader
        self.reset()

    def reset(self):
        self.readings = 0
        self.by_cap_code = {}

    def count(self, cap_code, readings):
        self.readings += readings
        self.by_cap_code[cap_code] = self.by_cap_code.get(cap_code, 0) + readings

    def sweep(self, cap_code, dac_code, enable, frequencies):
        self.count(cap_code, len(frequencies))
        return self.reader.sweep(cap_code, dac_code, enable, frequencies)

    def point(self, cap_code, dac_code, enable, frequency):
        self.count(cap_code, 1)
        return self.reader.point(cap_code, dac_code, enable, frequency)


def read_point(reader: Reader, cap_code, dac_code, enable, frequency):
    value = reader.point(cap_code, dac_code, enable, frequency)
    if value is None or np.ndim(value) != 0 or not np.isfinite(value):
        state = "on" if enable else "off"
        raise TraceError(f"the reading at DAC code {dac_code} with the notch {state} is not a finite number")
    return complex(value)


def even_runs(indices):
    """Indices split into runs of equal steps, because a transistor sweep reads an evenly spaced grid only."""
    runs = []
    for index in indices:
        run = runs[-1] if runs else None
        if run and (len(run) == 1 or index - run[-1] == run[1] - run[0]):
            run.append(int(index))
        else:
            runs.append([int(index)])
    return runs


def fast_centre(reader: Reader, cap_code, frequencies=SWEEP):
    """Centre from a coarse sweep at DAC midscale, refined on the fine grid round its minimum.

    Returns (centre, None) or (None, reason) as find_centre does.
    """
    frequencies, _ = check_trace(frequencies)
    last = frequencies.size - 1
    step = max(1, min(COARSE_STEP, last // 2))
    reach = max(1, step // 2)
    ratio_db = np.full(frequencies.size, np.nan)

    def read(indices):
        indices = np.array([index for index in indices if np.isnan(ratio_db[index])], dtype=int)

        for run in map(np.array, even_runs(indices)):
            on = reader.sweep(cap_code, MIDSCALE, True, frequencies[run])
            off = reader.sweep(cap_code, MIDSCALE, False, frequencies[run])
            on = check_readings(on, run.size, "the on trace")
            off = check_readings(off, run.size, "the off trace")
            ratio_db[run] = 20 * np.log10(np.abs(on / off))

    # coarse grid with both ends
    coarse = np.append(np.arange(0, last, step), last)
    read(coarse)
    nearest = int(coarse[np.argmin(ratio_db[coarse])])

    # fine window, widened while its minimum sits on a window edge inside the sweep
    low, high = max(nearest - reach, 0), min(nearest + reach, last)
    while True:
        read(range(low, high + 1))
        lowest = low + int(np.argmin(ratio_db[low:high + 1]))
        if lowest == low and low > 0:
            low = max(low - reach, 0)
        elif lowest == high and high < last:
            high = min(high + reach, last)
        else:
            break

    return refine_centre(frequencies, ratio_db, lowest)


def search_working_code(reader: Reader, cap_code, centre):
    """Code with the smallest output at the centre, found by golden-section search: (code, readings by code)."""
    readings = {}

    def level(code):
        if code not in readings:
            readings[code] = read_point(reader, cap_code, code, True, centre)
        return abs(readings[code])

    # golden-section bracket on the integer codes
    low, high = DAC_CODES[0], DAC_CODES[-1]
    middle = low + round(GOLDEN * (high - low))
    while high - low > 2:
        if middle - low > high - middle:
            probe = middle - max(1, round(GOLDEN * (middle - low)))
        else:
            probe = middle + max(1, round(GOLDEN * (high - middle)))
        if level(probe) < level(middle):
            low, high = (low, middle) if probe < middle else (middle, high)
            middle = probe
        elif probe < middle:
            low = probe
        else:
            high = probe

    # check every reading against a single minimum
    while True:
        code = min(readings, key=lambda each: (abs(readings[each]), each))
        unread = [each for each in (code - 1, code + 1) if each in DAC_CODES and each not in readings]
        if unread:
            for each in unread:
                level(each)
            continue

        codes = sorted(readings)
        broken, gaps = False, []
        for left, right in zip(codes, codes[1:]):
            fall = abs(readings[left]) - abs(readings[right])
            if (right <= code and fall <= 0) or (left >= code and fall >= 0):
                broken = True
                gaps += range(left + 1, right)
        if not broken or len(readings) == len(DAC_CODES):
            return code, readings

        # a tie or reversal between adjacent codes means more than one minimum, so read every code
        for each in gaps or DAC_CODES:
            level(each)


def fast_trim(reader: Reader, cap_code, frequencies=SWEEP):
    centre, reason = fast_centre(reader, cap_code, frequencies)
    if centre is None:
        return Trim(cap_code, reason=reason)

    code, readings = search_working_code(reader, cap_code, centre)
    if code in (DAC_CODES[0], DAC_CODES[-1]):
        return Trim(cap_code, centre=centre, reason=f"the smallest output lies on the DAC edge at code {code}")

    # depth against notch off
    reference = read_point(reader, cap_code, MIDSCALE, False, centre)
    if reference == 0:
        raise TraceError("the notch-off reading at the centre is not usable")
    depth = 20 * np.log10(abs(reference) / abs(readings[code]))
    return Trim(cap_code, centre=centre, working_code=code, depth_db=float(depth))
