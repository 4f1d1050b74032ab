import numpy as np
import pytest

from gienotch import procedure
from gienotch.procedure import SWEEP, TraceError, find_centre, parabola_vertex

STEP = SWEEP[1] - SWEEP[0]
OFF_LOSS = 0.9


class Notch:
    """Series loop from the cascode source against Z_x, on a baseline with the LNA's slope."""

    def __init__(self, centre, working=40, loss=32.0, residual=1.0, z_x=33.0, slope_db_per_ghz=6.0, midscale_loss=None):
        self.centre = centre
        self.working = working
        self.loss = loss
        self.residual = residual
        self.z_x = z_x
        self.slope = slope_db_per_ghz
        self.midscale_loss = midscale_loss
        self.inductance = 4e-9
        self.capacitance = 1 / ((2 * np.pi * centre) ** 2 * self.inductance)

    def resistance(self, code):
        if code == procedure.MIDSCALE and self.midscale_loss is not None:
            return self.midscale_loss
        return self.residual + self.loss * abs(1 - (32 + code) / (32 + self.working))

    def response(self, cap_code, dac_code, enable, frequencies):
        frequencies = np.asarray(frequencies, dtype=float)
        omega = 2 * np.pi * frequencies
        baseline = 10 ** (self.slope * (frequencies / 1e9 - 4) / 20) * np.exp(-1j * omega * 50e-12)
        if not enable:
            return baseline * OFF_LOSS
        loop = self.resistance(dac_code) + 1j * (omega * self.inductance - 1 / (omega * self.capacitance))
        return baseline * loop / (loop + self.z_x)

    def sweep(self, cap_code, dac_code, enable, frequencies):
        return self.response(cap_code, dac_code, enable, frequencies)

    def point(self, cap_code, dac_code, enable, frequency):
        return self.response(cap_code, dac_code, enable, [frequency])[0]


@pytest.mark.parametrize("offset", [-0.3, 0.3, 0.45, -0.45])
def test_centre_between_grid_points(offset):
    centre = SWEEP[200] + offset * STEP
    result = procedure.trim(Notch(centre), 7)
    assert result.centre == pytest.approx(centre, abs=0.05 * STEP)
    assert result.working_code == 40
    assert result.cap_code == 7


def test_ratio_removes_the_slope():
    centre = SWEEP[240] + 0.2 * STEP
    notch = Notch(centre, slope_db_per_ghz=12.0, midscale_loss=5.0)
    result = procedure.trim(notch, 3)
    assert result.centre == pytest.approx(centre, abs=0.05 * STEP)

    # the raw on trace alone is pulled well off resonance by the same slope
    on = notch.sweep(3, 32, True, SWEEP)
    assert abs(SWEEP[np.argmin(np.abs(on))] - centre) > 2 * STEP


def test_depth_and_delta():
    notch = Notch(5.5e9 + 0.1 * STEP, working=44, residual=1.0)
    result = procedure.trim(notch, 16)
    assert result.working_code == 44

    # 1 ohm against 33 ohm at resonance, referred to the notch-off output
    assert result.depth_db == pytest.approx(20 * np.log10(OFF_LOSS * 34), abs=0.02)
    assert result.delta_estimate == pytest.approx(1 - 64 / 76)


# against Z_x of 33 ohm a loop of -13 ohm still dips by more than 3 dB, -14 ohm dips too little to count
# and -16.5 ohm or less is flat or peaked
@pytest.mark.parametrize(
    "midscale_loss, found",
    [(-4.0, True), (-8.0, True), (-13.0, True), (-14.0, False), (-16.0, False), (-16.5, False), (-17.0, False),
     (-25.0, False), (-45.0, False), (-80.0, False)],
)
def test_over_cancelled_gives_right_centre_or_none(midscale_loss, found):
    centre = SWEEP[260] + 0.3 * STEP
    result = procedure.trim(Notch(centre, midscale_loss=midscale_loss), 1)
    assert (result.centre is not None) == found
    if result.centre is not None:
        assert result.centre == pytest.approx(centre, abs=0.05 * STEP)
    else:
        assert result.reason


def test_peak_gives_no_centre():
    result = procedure.trim(Notch(5.6e9, midscale_loss=-45.0), 1)
    assert result.centre is None and result.working_code is None
    assert "sweep edge" in result.reason or "below the sweep ends" in result.reason


@pytest.mark.parametrize("centre", [4.2e9, 7.1e9])
def test_minimum_on_sweep_edge(centre):
    result = procedure.trim(Notch(centre), 0)
    assert not result.found
    assert "sweep edge" in result.reason


@pytest.mark.parametrize("working", [0, 63, -2, 66])
def test_minimum_on_dac_edge(working):
    result = procedure.trim(Notch(5.5e9, working=working), 0)
    assert result.centre == pytest.approx(5.5e9, abs=0.05 * STEP)
    assert not result.found
    assert "DAC edge" in result.reason
    assert result.delta_estimate is None


def test_working_code_next_to_the_edges():
    assert procedure.trim(Notch(5.5e9, working=1), 0).working_code == 1
    assert procedure.trim(Notch(5.5e9, working=62), 0).working_code == 62


class Broken(Notch):
    def __init__(self, fault):
        super().__init__(5.5e9)
        self.fault = fault

    def sweep(self, cap_code, dac_code, enable, frequencies):
        trace = super().sweep(cap_code, dac_code, enable, frequencies)
        if self.fault == "missing":
            return None
        if self.fault == "empty":
            return np.array([])
        if self.fault == "short":
            return trace[:-1]
        if self.fault == "nan":
            trace[100] = np.nan
        if self.fault == "inf":
            trace[3] = np.inf
        return trace


@pytest.mark.parametrize("fault", ["missing", "empty", "short", "nan", "inf"])
def test_bad_trace_stops_the_procedure(fault):
    with pytest.raises(TraceError):
        procedure.trim(Broken(fault), 0)


def test_bad_frequency_axis():
    on = np.ones(5)
    with pytest.raises(TraceError):
        find_centre([1, 2, 2, 3, 4], on, on)
    with pytest.raises(TraceError):
        find_centre([1, 2, 4, 3, 5], on, on)
    with pytest.raises(TraceError):
        find_centre([], [], [])
    with pytest.raises(TraceError):
        find_centre(None, on, on)


def test_bad_dac_step():
    with pytest.raises(TraceError):
        procedure.find_working_code([1.0] * 63)
    readings = np.ones(64)
    readings[10] = np.nan
    with pytest.raises(TraceError):
        procedure.find_working_code(readings)


def test_parabola_vertex_on_both_sides():
    x = np.array([1.0, 2.0, 3.0])
    assert parabola_vertex(x, (x - 2.3) ** 2) == pytest.approx(2.3)
    assert parabola_vertex(x, (x - 1.6) ** 2) == pytest.approx(1.6)
    uneven = np.array([1.0, 2.0, 4.0])
    assert parabola_vertex(uneven, 3 * (uneven - 2.7) ** 2 + 1) == pytest.approx(2.7)
