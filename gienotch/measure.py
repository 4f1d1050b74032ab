import math
import re
from collections import deque
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0


class MeasureError(ValueError):
    pass


class Block:
    """One wrdata block: the scale column and its vectors, complex where ngspice wrote two columns."""

    def __init__(self, names, columns):
        self.names = names
        self.columns = columns

    def _key(self, name):
        name = name.lower()
        for key in self.columns:
            if key.lower() == name:
                return key
        bare = re.fullmatch(r"v\((.+)\)", name)
        for key in self.columns:
            low = key.lower()
            if bare and low == bare.group(1):
                return key
            if re.fullmatch(r"v\((.+)\)", low) and low[2:-1] == name:
                return key
        return None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise MeasureError(f"no vector {name}; the block holds {', '.join(self.names)}")
        return self.columns[key]

    @property
    def scale(self):
        return self.columns[self.names[0]]


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def _block(header, rows, source):
    if not rows:
        raise MeasureError(f"{source}: a header with no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{source}: rows of unequal length")
    if len(header) != width:
        raise MeasureError(f"{source}: {len(header)} names against {width} columns")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{source}: non-finite values")

    # a complex vector fills two adjacent columns under the same name
    names, columns, index = [], {}, 0
    while index < width:
        name = header[index]
        if name in columns:
            raise MeasureError(f"{source}: vector {name} appears twice")
        if index > 0 and index + 1 < width and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
        names.append(name)
    return Block(names, columns)


def read_wrdata(path):
    """Blocks of an ngspice wrdata file written with wr_vecnames and wr_singlescale, appended or not."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    blocks, header, rows = [], None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        values = [_number(field) for field in fields]
        if all(value is not None for value in values):
            if header is None:
                raise MeasureError(f"{path}:{number}: data before any header line")
            rows.append(values)
        elif all(value is None for value in values):
            if header is not None:
                blocks.append(_block(header, rows, f"{path} block {len(blocks) + 1}"))
            header, rows = fields, []
        else:
            raise MeasureError(f"{path}:{number}: garbled line")
    if header is None:
        raise MeasureError(f"{path} holds no data")
    blocks.append(_block(header, rows, f"{path} block {len(blocks) + 1}"))
    return blocks


VALUE_LINE = re.compile(
    r"^\s*([^=\s][^=]*?)\s*=\s*([-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf(?:inity)?))\s*(?:$|\s)",
    re.IGNORECASE,
)


def read_values(text):
    """(name, value) pairs of the 'name = number' lines in a text; other lines are skipped."""
    pairs = []
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise MeasureError(f"non-finite value in: {line.strip()}")
            pairs.append((match.group(1), value))
    return pairs


def single_value(pairs, name):
    found = {value for key, value in pairs if key == name}
    if not found:
        raise MeasureError(f"no value for {name}")
    if len(found) > 1:
        raise MeasureError(f"{name} has {len(found)} different values")
    return found.pop()


def db20(value):
    return 20 * np.log10(np.abs(value))


def s_parameters(emf, rfin, bufout):
    """S11 and S21 against a 50 ohm source (emf behind rsrc) and the buffer's 50 ohm load."""
    emf = np.asarray(emf, dtype=complex)
    if np.any(emf == 0):
        raise MeasureError("the source EMF is zero")
    return 2 * np.asarray(rfin) / emf - 1, 2 * np.asarray(bufout) / emf


def _check_axis(frequencies, values, low, high):
    frequencies = np.asarray(frequencies, dtype=float).real
    values = np.asarray(values)
    if frequencies.size < 2 or frequencies.size != values.size:
        raise MeasureError("the trace is empty or ragged")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the frequency axis is not increasing")
    tolerance = 1e-6 * high
    if frequencies[0] > low + tolerance or frequencies[-1] < high - tolerance:
        raise MeasureError(
            f"the trace covers {frequencies[0] / 1e9:.3f} to {frequencies[-1] / 1e9:.3f} GHz, "
            f"not {low / 1e9:.3f} to {high / 1e9:.3f} GHz"
        )
    return frequencies, values


def at_frequency(frequencies, values, frequency):
    frequencies, values = _check_axis(frequencies, values, frequency, frequency)
    return float(np.interp(frequency, frequencies, values))


def band_max(frequencies, values, low, high):
    frequencies, values = _check_axis(frequencies, values, low, high)
    inside = (frequencies > low) & (frequencies < high)
    edges = np.interp([low, high], frequencies, values)
    return float(max(np.max(edges), np.max(values[inside], initial=-np.inf)))


def band_mean(frequencies, values, low, high):
    """Mean over frequency in the band, trapezoidal, with the band edges interpolated."""
    frequencies, values = _check_axis(frequencies, values, low, high)
    inside = (frequencies > low) & (frequencies < high)
    axis = np.concatenate([[low], frequencies[inside], [high]])
    samples = np.interp(axis, frequencies, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(axis)) / 2 / (high - low))


def noise_factor(inoise):
    """Noise factor from the input-referred noise density (V/sqrt(Hz)) at the EMF of a noiseless source."""
    return 1 + np.asarray(inoise, dtype=float) ** 2 / (4 * BOLTZMANN * T0 * SOURCE_OHMS)


def mean_noise_figure_db(frequencies, inoise, low=3.1e9, high=4.8e9):
    inoise = np.asarray(inoise)
    if np.iscomplexobj(inoise) or np.any(inoise <= 0):
        raise MeasureError("input noise must be real and positive")
    return 10 * math.log10(band_mean(frequencies, noise_factor(inoise), low, high))


# the drawn tank is flat once extracted, so its pair, switches and resistors are one group
NOISE_GROUPS = ("tank", "dac", "ref", "coils", "m1", "m2", "bleed", "lg", "load")


def noise_group(device):
    """Group of one device's noise, from its instance path."""
    path = device.lower().split(".")
    if "xnotch" in path:
        below = path[path.index("xnotch") + 1:]
        if below and below[0] in ("xl1", "xl2"):
            return "coils"
        if below and below[0] in ("xdac", "xref", "xtank"):
            return below[0][1:]
    if "xlna" in path:
        below = path[path.index("xlna") + 1:]
        if below and below[0] in ("xm1", "xm2"):
            return below[0][1:]
        if below and below[0] == "xrbl":
            return "bleed"
        if below and below[0] == "xlg":
            return "lg"
        if below and below[0] in ("xld", "xrl"):
            return "load"
    return None


# the sources' powers must add up to the total within this fraction, or the listing is incomplete
NOISE_SUM_TOLERANCE = 0.01


def noise_shares(pairs):
    """Grouped output noise power in percent of the total, from ngspice's integrated noise values."""
    total, entries = None, {}
    for name, value in pairs:
        # ngspice ends the name of an OSDI device's total with a space
        name = name.strip()
        low = name.lower()
        if low == "onoise_total":
            total = value
        elif low.startswith("onoise_total_"):
            entries.setdefault(name[len("onoise_total_"):], value)
    if total is None or total <= 0:
        raise MeasureError("no positive onoise_total")
    if not entries:
        raise MeasureError("no device contributions")

    # ngspice lists each device as DEVICE and each of its noise sources as DEVICE_SOURCE. The sources are summed
    # rather than the device totals, because an OSDI device's integrated total reads a few percent above the
    # integral of its own spectrum. An extracted block lists thousands of devices, so prefixes are looked up.
    devices = set()
    for name in entries:
        devices.update(name[:index] for index, character in enumerate(name) if character == "_" and name[:index] in entries)
    sources = {name: value for name, value in entries.items() if name not in devices}

    shares = dict.fromkeys(NOISE_GROUPS, 0.0)
    power = 0.0
    for name, value in sources.items():
        if value < 0:
            raise MeasureError(f"negative noise from {name}")
        power += value**2
        group = noise_group(name)
        if group:
            shares[group] += 100 * value**2 / total**2
    if abs(power / total**2 - 1) > NOISE_SUM_TOLERANCE:
        raise MeasureError(f"the noise sources add up to {100 * power / total**2:.1f} % of onoise_total")
    return shares


def dac_figures(currents):
    """Smallest step in LSBs, span I(63)/I(0), and the change of the repeated code 0 in LSBs."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (65,):
        raise MeasureError(f"expected 65 DAC currents (codes 0 to 63, then 0), got {currents.size}")
    if not np.all(np.isfinite(currents)):
        raise MeasureError("non-finite DAC current")
    lsb = currents[32] / 64
    if lsb == 0 or currents[0] == 0:
        raise MeasureError("zero DAC current at code 0 or 32")
    steps = np.diff(currents[:64]) / lsb
    return {
        "step_min_lsb": float(np.min(steps)),
        "span_ratio": float(currents[63] / currents[0]),
        "repeat_lsb": float(abs(currents[64] - currents[0]) / abs(lsb)),
    }


def tail_ratio(operating, end):
    if not operating or not math.isfinite(operating) or not math.isfinite(end):
        raise MeasureError("the operating-point tail current is zero or not finite")
    return end / operating


def transient(time, signal):
    """A transient's time and signal as arrays, refused if empty, ragged, unordered or not finite."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 3 or time.size != signal.size or np.any(np.diff(time) <= 0):
        raise MeasureError("the transient is empty, ragged or not increasing in time")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("the transient holds non-finite values")
    return time, signal


def settle_time(time, signal, kick, fraction=0.1, quiet=2e-9):
    """Time after the kick until |signal - baseline| stays below fraction of its peak; None if it never does."""
    time, signal = transient(time, signal)
    before = time < kick
    if not np.any(before) or not np.any(~before):
        raise MeasureError("the kick is not inside the run")

    baseline = signal[before][-1]
    after = time >= kick
    deviation = np.abs(signal[after] - baseline)
    times = time[after]
    peak = deviation.max()
    if peak == 0:
        raise MeasureError("the kick left no response")

    threshold = fraction * peak
    above = np.nonzero(deviation >= threshold)[0]
    last = above[-1]

    # a ringing trace dips below the threshold between its peaks, so a fall within the
    # last quiet interval of the run is not taken as settled
    if last == deviation.size - 1 or times[-1] - times[last] < quiet:
        return None

    # interpolate the final fall through the threshold
    step = (deviation[last] - threshold) / (deviation[last] - deviation[last + 1])
    crossing = times[last] + step * (times[last + 1] - times[last])
    return crossing - kick


def ring_settle_time(time, on, off_time, off, kick, fraction=0.1, quiet=2e-9):
    """settle_time of the notch's own ring: the en-high run less the en-low run, on the en-high time axis."""
    time, on = transient(time, on)
    off_time, off = transient(off_time, off)
    if off_time[0] > time[0] or off_time[-1] < time[-1]:
        raise MeasureError("the en-low run does not cover the en-high run")
    return settle_time(time, on - np.interp(time, off_time, off), kick, fraction, quiet)


def tone_amplitudes(time, signal, frequencies, start, stop):
    """Amplitudes at the given frequencies by a least-squares fit of DC, cosine and sine over a window."""
    time, signal = transient(time, signal)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("the fit window is not inside the run")

    # resample evenly so that dense time steps around edges carry no extra weight
    inside = time[(time >= start) & (time <= stop)]
    step = np.median(np.diff(inside)) if inside.size > 2 else (stop - start) / 1000
    grid = np.arange(start, stop, step)
    samples = np.interp(grid, time, signal)
    if grid.size < 2 * len(frequencies) + 2:
        raise MeasureError("too few samples in the fit window")
    if max(frequencies) * 2 * step > 1:
        raise MeasureError("time step too coarse for the highest tone")

    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        columns.append(np.cos(2 * np.pi * frequency * grid))
        columns.append(np.sin(2 * np.pi * frequency * grid))
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return [float(np.hypot(solution[1 + 2 * k], solution[2 + 2 * k])) for k in range(len(frequencies))]


def dbm_to_peak(dbm, ohms=SOURCE_OHMS):
    """Peak EMF of a source with the given available power behind its own resistance."""
    return math.sqrt(8 * ohms * 1e-3 * 10 ** (dbm / 10))


def rejection_db(blocker_off, blocker_on):
    """Blocker amplitude with the notch off over the same with the notch on, in dB."""
    if not blocker_off > 0 or not blocker_on > 0:
        raise MeasureError("a blocker amplitude is not positive")
    return 20 * math.log10(blocker_off / blocker_on)


def gain_db(tone, emf_peak):
    """Voltage gain from the available source voltage (half the EMF into a match) to the output tone, in dB."""
    if not tone > 0 or not emf_peak > 0:
        raise MeasureError("the tone or the EMF is not positive")
    return 20 * math.log10(2 * tone / emf_peak)


def supply_power(current, volts):
    """Power that a supply source delivers. ngspice counts a source's current from its positive node through it, so a
    source that delivers power reads a negative current."""
    return -current * volts


def rising_edge(time, signal):
    """Time at which a trace that starts low and ends high crosses half way, which it must do once."""
    time, signal = transient(time, signal)
    low, high = signal[0], signal[-1]
    if not high - low > 0.5 * (signal.max() - signal.min()):
        raise MeasureError("the trace does not rise from its start to its end")
    half = (low + high) / 2
    crossings = np.nonzero(np.diff((signal > half).astype(int)))[0]
    if crossings.size != 1:
        raise MeasureError(f"the trace crosses half way {crossings.size} times, not once")
    index = crossings[0]
    share = (half - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def largest_swing(time, signal, start, window):
    """Largest peak-to-peak of a trace within any span of the given length from start on.

    A span much longer than the period of a ring and much shorter than the bias settling counts the ring and
    leaves out the slow shift of the operating point.
    """
    time, signal = transient(time, signal)
    if not time[0] <= start or not start + window <= time[-1]:
        raise MeasureError("the span after the start does not fit inside the run")
    keep = time >= start
    times, values = time[keep].tolist(), signal[keep].tolist()

    # sliding maximum and minimum over the span ending at each sample
    highs, lows, first, largest = deque(), deque(), 0, 0.0
    for index, value in enumerate(values):
        while highs and values[highs[-1]] <= value:
            highs.pop()
        highs.append(index)
        while lows and values[lows[-1]] >= value:
            lows.pop()
        lows.append(index)
        while times[index] - times[first] > window:
            first += 1
        while highs[0] < first:
            highs.popleft()
        while lows[0] < first:
            lows.popleft()
        largest = max(largest, values[highs[0]] - values[lows[0]])
    return largest


def band_settle_time(time, signal, start, final, tolerance=0.01, quiet=0.0):
    """Time after start until a trace stays within tolerance (a fraction of final) of final.

    None if the trace ends outside the band or entered it less than quiet before the end, because a
    trace that still swings can pass through the band at its last samples.
    """
    time, signal = transient(time, signal)
    if not math.isfinite(final) or final == 0:
        raise MeasureError("the final value is zero or not finite")
    if not time[0] <= start < time[-1]:
        raise MeasureError("the start is not inside the run")
    after = time >= start
    times = time[after]
    excess = np.abs(signal[after] - final) - tolerance * abs(final)
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == excess.size - 1 or times[-1] - times[last] < quiet:
        return None
    share = excess[last] / (excess[last] - excess[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - start)


def pin_codes(time, levels, start, stop, vdd, margin=0.1):
    """en, cap code and DAC code held on the pins over a window, refused if a pin leaves its level.

    levels maps en, c0 to c4 and d0 to d5 to their traces. Each sample in the window must lie within
    margin times vdd of ground or of vdd, and each pin must hold one level over the window.
    """
    names = ["en"] + [f"c{bit}" for bit in range(5)] + [f"d{bit}" for bit in range(6)]
    if not vdd > 0:
        raise MeasureError("the supply is not positive")
    bits = {}
    for name in names:
        if name not in levels:
            raise MeasureError(f"the pin {name} has no trace")
        trace_time, trace = transient(time, levels[name])
        if not trace_time[0] <= start <= stop <= trace_time[-1]:
            raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
        inside = (trace_time >= start) & (trace_time <= stop)
        shares = np.concatenate([np.interp([start, stop], trace_time, trace), trace[inside]]) / vdd
        low, high = np.abs(shares) <= margin, np.abs(shares - 1) <= margin
        if np.all(low):
            bits[name] = 0
        elif np.all(high):
            bits[name] = 1
        else:
            worst = shares[~(low | high)] if np.any(~(low | high)) else shares
            raise MeasureError(f"the pin {name} leaves its level in the window (at {worst[0]:.0%} of the supply)")
    cap = sum(bits[f"c{bit}"] << bit for bit in range(5))
    dac = sum(bits[f"d{bit}"] << bit for bit in range(6))
    return bits["en"], cap, dac


def notch_settle_time(time, signal, tone_hz, blocker_hz, change, notch_off, rejection_db=25.0, window=1e-9, hop=0.25e-9):
    """Time after a code change until the blocker stays rejection_db under its notch-off amplitude.

    The blocker's amplitude is fitted with the tone over windows of the given length, stepped by hop from the
    change to the end of the run. Returns the settle time, None if the last window is still above the level,
    and the rejection in the last window.
    """
    time, signal = transient(time, signal)
    if not notch_off > 0 or not math.isfinite(notch_off):
        raise MeasureError("the notch-off amplitude is not a positive number")
    if not time[0] <= change or not change + window <= time[-1]:
        raise MeasureError("the change does not lie a window or more before the end of the run")
    level = notch_off / 10 ** (rejection_db / 20)

    count = math.floor((time[-1] - window - change) / hop * (1 + 1e-12))
    starts = change + hop * np.arange(count + 1)
    amplitudes = np.array([tone_amplitudes(time, signal, [tone_hz, blocker_hz], start, start + window)[1] for start in starts])
    if not np.all(amplitudes > 0):
        raise MeasureError("a window holds no blocker")
    final_db = 20 * math.log10(notch_off / amplitudes[-1])
    above = np.nonzero(amplitudes > level)[0]
    if above.size == 0:
        return window, final_db
    if above[-1] == amplitudes.size - 1:
        return None, final_db
    return float(starts[above[-1]] + hop + window - change), final_db
