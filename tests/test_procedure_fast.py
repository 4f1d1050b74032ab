import numpy as np
import pytest

from gienotch.procedure import SWEEP, CountingReader, TraceError, fast_centre, fast_trim, trim
from test_procedure import OFF_LOSS, Notch

STEP = SWEEP[1] - SWEEP[0]
FULL_READINGS = 2 * 481 + 64 + 1


def both(reader, cap_code=0, frequencies=SWEEP):
    full, fast = CountingReader(reader), CountingReader(reader)
    return trim(full, cap_code, frequencies), fast_trim(fast, cap_code, frequencies), full.readings, fast.readings


def assert_same(full, fast):
    assert fast.cap_code == full.cap_code
    assert fast.working_code == full.working_code
    assert fast.reason == full.reason
    if full.centre is None:
        assert fast.centre is None
    else:
        assert fast.centre == pytest.approx(full.centre, abs=1e-4 * STEP)
    if full.depth_db is None:
        assert fast.depth_db is None
    else:
        assert fast.depth_db == pytest.approx(full.depth_db, abs=1e-6)


class Profile(Notch):
    """Notch whose loop resistance against DAC code is given as a function of the code."""

    def __init__(self, centre, profile):
        super().__init__(centre)
        self.profile = profile

    def resistance(self, code):
        return self.profile(code)


class Lopsided(Notch):
    """Notch whose on/off ratio is a V in dB with its own slope on each side, in dB per grid step."""

    def __init__(self, lowest, low_slope, high_slope):
        super().__init__(SWEEP[lowest])
        self.low_slope = low_slope
        self.high_slope = high_slope

    def sweep(self, cap_code, dac_code, enable, frequencies):
        off = super().sweep(cap_code, dac_code, False, frequencies)
        if not enable:
            return off
        steps = (np.asarray(frequencies) - self.centre) / STEP
        ratio_db = -30 + np.where(steps < 0, -self.low_slope * steps, self.high_slope * steps)
        return off * 10 ** (ratio_db / 20)


class Flat(Notch):
    """Notch-on trace a fixed fraction of notch-off, with an optional shallow dip of given depth."""

    def __init__(self, dip_db=0.0):
        super().__init__(5.5e9)
        self.dip_db = dip_db

    def sweep(self, cap_code, dac_code, enable, frequencies):
        off = super().sweep(cap_code, dac_code, False, frequencies)
        if not enable:
            return off
        shape = np.exp(-(((np.asarray(frequencies) - self.centre) / 0.2e9) ** 2))
        return off * 0.5 * 10 ** (-self.dip_db * shape / 20)


class Garbled(Notch):
    """Notch with one fault in the on or off traces, a DAC reading or the notch-off reading."""

    def __init__(self, where, fault):
        super().__init__(5.5e9)
        self.where = where
        self.fault = fault

    def garble(self, value):
        return {"missing": None, "nan": np.nan, "inf": np.inf, "zero": 0.0, "pair": np.array([value, value])}[self.fault]

    def sweep(self, cap_code, dac_code, enable, frequencies):
        trace = super().sweep(cap_code, dac_code, enable, frequencies)
        if self.where != ("on" if enable else "off"):
            return trace
        if self.fault == "missing":
            return None
        if self.fault == "short":
            return trace[:-1]
        trace[len(trace) // 2] = self.garble(0)
        return trace

    def point(self, cap_code, dac_code, enable, frequency):
        value = super().point(cap_code, dac_code, enable, frequency)
        if (self.where == "dac" and enable and dac_code == 40) or (self.where == "reference" and not enable):
            return self.garble(value)
        return value


# agreement with the full procedure

@pytest.mark.parametrize(
    "index", [0, 1, 3, 8, 15, 19, 20, 60, 123, 196, 200, 204, 241, 333, 400, 455, 461, 462, 470, 477, 480]
)
@pytest.mark.parametrize("offset", [-0.4, 0.0, 0.3])
def test_same_as_full_across_the_sweep(index, offset):
    full, fast, _, _ = both(Notch(SWEEP[index] + offset * STEP), 5)
    assert_same(full, fast)
    if 20 <= index <= 455:
        assert fast.centre == pytest.approx(SWEEP[index] + offset * STEP, abs=0.05 * STEP)
        assert fast.working_code == 40


@pytest.mark.parametrize("index, offset", [(4, 0.2), (5, -0.3), (6, 0.0), (474, 0.0), (475, 0.3), (476, -0.2)])
def test_same_as_full_next_to_the_sweep_ends(index, offset):
    # at working code 32 the midscale dip is sharp enough to pass the dip rule four steps from either end
    centre = SWEEP[index] + offset * STEP
    full, fast, _, _ = both(Notch(centre, working=32))
    assert_same(full, fast)
    assert fast.centre == pytest.approx(centre, abs=0.05 * STEP)
    assert fast.working_code == 32


@pytest.mark.parametrize("frequencies", [SWEEP[::3], SWEEP[:300], SWEEP[100:], np.linspace(5.3e9, 5.7e9, 11)])
def test_same_as_full_on_other_axes(frequencies):
    full, fast, _, _ = both(Notch(5.5e9 + 0.3 * STEP), 2, frequencies)
    assert fast.centre is not None
    assert_same(full, fast)


def test_depth_and_delta():
    notch = Notch(5.5e9 + 0.1 * STEP, working=44, residual=1.0)
    result = fast_trim(notch, 16)
    assert result.working_code == 44

    # 1 ohm against 33 ohm at resonance, referred to the notch-off output
    assert result.depth_db == pytest.approx(20 * np.log10(OFF_LOSS * 34), abs=0.02)
    assert result.delta_estimate == pytest.approx(1 - 64 / 76)


# centre search

@pytest.mark.parametrize("lowest, low_slope, high_slope", [(205, 0.1, 10.0), (195, 10.0, 0.1)])
def test_window_widens_towards_the_minimum(lowest, low_slope, high_slope):
    # the coarse minimum is at 200, five steps off, so the first window of 196 to 204 must grow
    notch = Lopsided(lowest, low_slope, high_slope)
    full, fast, _, _ = both(notch)
    assert_same(full, fast)
    assert SWEEP[lowest - 1] < fast.centre < SWEEP[lowest + 1]

    # coarse 61 and window 8 on and off, then 3 more points on and off
    counter = CountingReader(notch)
    assert fast_centre(counter, 0)[0] == fast.centre
    assert counter.readings == 2 * (61 + 8 + 3)


@pytest.mark.parametrize("centre", [4.2e9, 7.1e9, SWEEP[0], SWEEP[-1]])
def test_minimum_on_sweep_edge(centre):
    full, fast, _, _ = both(Notch(centre))
    assert_same(full, fast)
    assert "sweep edge" in fast.reason


@pytest.mark.parametrize("dip_db", [0.0, 1.0, 2.9])
def test_flat_or_shallow_trace_gives_no_centre(dip_db):
    full, fast, _, _ = both(Flat(dip_db))
    assert_same(full, fast)
    assert fast.centre is None and fast.working_code is None
    assert "sweep edge" in fast.reason or "below the sweep ends" in fast.reason


def test_dip_of_just_over_the_limit_is_found():
    full, fast, _, _ = both(Flat(3.1))
    assert_same(full, fast)
    assert fast.centre == pytest.approx(5.5e9, abs=0.05 * STEP)


# DAC search

@pytest.mark.parametrize("working", [1, 2, 3, 7, 13, 24, 31, 32, 33, 39, 40, 41, 50, 56, 60, 61, 62, 10.4, 47.6])
def test_working_code_from_either_side(working):
    notch = Notch(5.5e9 + 0.2 * STEP, working=working)
    full, fast, full_readings, fast_readings = both(notch, 9)
    assert_same(full, fast)
    assert fast.working_code == round(working)
    assert full_readings == FULL_READINGS

    # golden-section search over 64 codes with the neighbours of the minimum
    counter = CountingReader(notch)
    fast_centre(counter, 9)
    assert 8 <= fast_readings - counter.readings - 1 <= 10


@pytest.mark.parametrize("working", [0, 63, -2, 66, 90])
def test_minimum_on_dac_edge(working):
    full, fast, _, _ = both(Notch(5.5e9, working=working))
    assert_same(full, fast)
    assert fast.centre == pytest.approx(5.5e9, abs=0.05 * STEP)
    assert fast.reason == f"the smallest output lies on the DAC edge at code {0 if working < 32 else 63}"
    assert fast.delta_estimate is None


@pytest.mark.parametrize(
    "profile, working",
    [
        # flat below code 42 and above 58, so the first two readings tie and the search turns away from the dip
        (lambda code: 1 + min(abs(code - 50), 8), 50),
        # a second, shallower dip that the search settles in, shown up by a tie or a reversal among its readings
        (lambda code: 1 + min(abs(code - 4), 4 + abs(code - 31)), 4),
        (lambda code: 1 + min(abs(code - 50), 4 + abs(code - 20)), 50),
    ],
)
def test_more_than_one_minimum_reads_every_code(profile, working):
    notch = Profile(5.5e9 + 0.2 * STEP, profile)
    full, fast, _, fast_readings = both(notch)
    assert_same(full, fast)
    assert fast.working_code == working

    counter = CountingReader(notch)
    fast_centre(counter, 0)
    assert fast_readings == counter.readings + 64 + 1


# reading count

def test_reading_count_of_one_known_case():
    full, fast, full_readings, fast_readings = both(Notch(SWEEP[200] + 0.3 * STEP, working=40))
    assert_same(full, fast)
    assert full_readings == FULL_READINGS

    # coarse 61 and window 8 on and off, DAC codes 24 39 48 33 42 37 40 41, one notch-off reading
    assert fast_readings == 2 * (61 + 8) + 8 + 1


def test_counting_reader_by_cap_code():
    counter = CountingReader(Notch(SWEEP[200] + 0.3 * STEP))
    counter.sweep(2, 32, True, SWEEP)
    counter.sweep(5, 32, False, SWEEP[:7])
    counter.point(5, 10, True, 5.5e9)
    counter.point(5, 11, True, 5.5e9)
    assert counter.readings == 481 + 7 + 2
    assert counter.by_cap_code == {2: 481, 5: 9}

    counter.reset()
    assert counter.readings == 0 and counter.by_cap_code == {}
    trim(counter, 0)
    fast_trim(counter, 1)
    assert counter.by_cap_code == {0: FULL_READINGS, 1: 2 * (61 + 8) + 8 + 1}
    assert counter.readings == sum(counter.by_cap_code.values())


# faults

@pytest.mark.parametrize(
    "where, fault",
    [("on", "missing"), ("on", "short"), ("on", "nan"), ("on", "inf"), ("on", "zero"),
     ("off", "missing"), ("off", "short"), ("off", "nan"), ("off", "zero"),
     ("dac", "missing"), ("dac", "nan"), ("dac", "inf"), ("dac", "pair"),
     ("reference", "missing"), ("reference", "nan"), ("reference", "inf"), ("reference", "zero")],
)
def test_bad_reading_stops_the_procedure(where, fault):
    with pytest.raises(TraceError):
        fast_trim(Garbled(where, fault), 0)


@pytest.mark.parametrize(
    "where, fault",
    [("on", "missing"), ("on", "short"), ("on", "nan"), ("off", "zero"),
     ("dac", "missing"), ("dac", "nan"), ("dac", "pair"), ("reference", "nan"), ("reference", "zero")],
)
def test_full_procedure_stops_on_the_same_faults(where, fault):
    with pytest.raises(ValueError):
        trim(Garbled(where, fault), 0)


@pytest.mark.parametrize(
    "frequencies", [None, [], [1e9, 2e9], [1e9, 2e9, 2e9, 3e9], [1e9, 3e9, 2e9, 4e9], [1e9, np.nan, 3e9]]
)
def test_bad_frequency_axis(frequencies):
    with pytest.raises(TraceError):
        fast_trim(Notch(5.5e9), 0, frequencies)


def test_reads_no_code_twice():
    seen = []

    class Logging(Notch):
        def point(self, cap_code, dac_code, enable, frequency):
            seen.append((dac_code, enable))
            return super().point(cap_code, dac_code, enable, frequency)

    for working in (1, 17, 40, 62, 63):
        seen.clear()
        fast_trim(Logging(5.5e9, working=working), 0)
        assert len(seen) == len(set(seen))


class EvenGridOnly(Notch):
    """Reader that refuses an unevenly spaced sweep, as the transistor reader's .ac does."""

    def sweep(self, cap_code, dac_code, enable, frequencies):
        frequencies = np.asarray(frequencies, dtype=float)
        if frequencies.size > 2 and np.ptp(np.diff(frequencies)) > 1e-6 * np.diff(frequencies).mean():
            raise ValueError(".ac reads an evenly spaced, increasing grid only")
        return super().sweep(cap_code, dac_code, enable, frequencies)


@pytest.mark.parametrize("index", [8, 100, 204, 236, 470])
def test_fast_mode_reads_even_grids_only(index):
    reader = EvenGridOnly(SWEEP[index] + 0.3 * STEP)
    full, fast, _, _ = both(reader)
    assert_same(full, fast)


def test_even_runs():
    from gienotch.procedure import even_runs

    assert even_runs([0, 8, 16, 24]) == [[0, 8, 16, 24]]
    assert even_runs([196, 197, 198, 199, 201, 202, 203, 204]) == [[196, 197, 198, 199], [201, 202, 203, 204]]
    assert even_runs([1, 2, 3, 7, 8, 9, 20]) == [[1, 2, 3], [7, 8, 9], [20]]
    assert even_runs([]) == []
