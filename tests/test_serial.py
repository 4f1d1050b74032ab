import math

import numpy as np
import pytest

from gienotch import measure, serial


def test_frame_word():
    assert serial.frame_word(False, serial.TABLE + 16, 42) == 0x302A
    assert serial.frame_word(True, serial.IDENTIFICATION, 0) == 0xFF00
    assert serial.frame_word(False, serial.CONTROL, serial.EN | serial.AUTO) == 0x0003
    for address, data in ((0x80, 0), (0, 0x100), (-1, 0)):
        with pytest.raises(serial.FrameError):
            serial.frame_word(False, address, data)


def sampled_bits(master):
    """Bits on sdi at each rising sclk edge while cs_n is low, with their times."""
    bits, times = [], []
    previous = master.rows[0][1]
    for time, levels in master.rows[1:]:
        if levels["sclk"] == 1 and previous["sclk"] == 0 and levels["cs_n"] == 0:
            bits.append(levels["sdi"])
            times.append(time)
        previous = levels
    return bits, times


def test_master_sends_msb_first_and_commits_on_the_sixteenth_edge():
    master = serial.Master()
    master.release_reset(20e-9)
    master.wait(20e-9)
    begin = master.now
    commit = master.write(serial.TABLE + 16, 42)
    bits, times = sampled_bits(master)
    assert bits == [(0x302A >> bit) & 1 for bit in range(15, -1, -1)]
    assert times[-1] == pytest.approx(commit)
    assert commit == pytest.approx(begin + 31 * serial.HALF_PERIOD)
    # cs_n rises one half period after the last falling edge
    assert master.now == pytest.approx(commit + 2 * serial.HALF_PERIOD)
    assert master.levels["cs_n"] == 1


def test_master_changes_sdi_only_on_falling_edges():
    master = serial.Master()
    master.release_reset(20e-9)
    master.wait(20e-9)
    master.write(serial.CAP_CODE, 0x15)
    previous = master.rows[0][1]
    for _, levels in master.rows[1:]:
        if levels["sdi"] != previous["sdi"]:
            falling = previous["sclk"] == 1 and levels["sclk"] == 0
            frame_start = previous["cs_n"] == 1 and levels["cs_n"] == 0
            assert falling or frame_start
        previous = levels


def test_master_rows_for_d_source():
    master = serial.Master()
    master.release_reset(20e-9)
    lines = master.source_lines()
    assert lines == ["0.000000e+00 0s 1s 0s 0s", "2.000000e-08 1s 1s 0s 0s"]
    times = [float(line.split()[0]) for line in serial.Master().source_lines()]
    assert times == [0.0]


def test_master_refuses_rows_out_of_order():
    master = serial.Master()
    master.release_reset(20e-9)
    master.rows.append((10e-9, dict(master.levels)))
    with pytest.raises(serial.FrameError):
        master.source_lines()
    with pytest.raises(serial.FrameError):
        serial.Master().wait(-1e-9)
    with pytest.raises(serial.FrameError):
        serial.Master(half_period=0)


def pin_traces(en, cap, dac, vdd, time):
    levels = {"en": np.full(time.size, en * vdd)}
    levels.update({f"c{bit}": np.full(time.size, ((cap >> bit) & 1) * vdd) for bit in range(5)})
    levels.update({f"d{bit}": np.full(time.size, ((dac >> bit) & 1) * vdd) for bit in range(6)})
    return levels


def test_pin_codes():
    time = np.linspace(0, 1e-9, 11)
    assert measure.pin_codes(time, pin_traces(1, 16, 41, 1.2, time), 0.2e-9, 0.8e-9, 1.2) == (1, 16, 41)
    assert measure.pin_codes(time, pin_traces(0, 1, 32, 1.08, time), 0.2e-9, 0.8e-9, 1.08) == (0, 1, 32)
    assert measure.pin_codes(time, pin_traces(1, 31, 1, 1.32, time), 0, 1e-9, 1.32) == (1, 31, 1)


def test_pin_codes_refuses_a_pin_off_its_levels():
    time = np.linspace(0, 1e-9, 11)
    # a pin moving inside the window
    levels = pin_traces(1, 16, 41, 1.2, time)
    levels["d3"] = np.linspace(0, 1.2, 11)
    with pytest.raises(measure.MeasureError):
        measure.pin_codes(time, levels, 0.2e-9, 0.8e-9, 1.2)
    # a pin that steps cleanly inside the window
    levels["d3"] = np.where(time < 0.5e-9, 0.0, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.pin_codes(time, levels, 0.2e-9, 0.8e-9, 1.2)
    # pins above the supply or below ground
    for wrong in (1.2 * 1.2, -0.3):
        levels = pin_traces(1, 16, 41, 1.2, time)
        levels["c2"] = np.full(time.size, wrong)
        with pytest.raises(measure.MeasureError):
            measure.pin_codes(time, levels, 0.2e-9, 0.8e-9, 1.2)
    # a high level read against a lower supply
    with pytest.raises(measure.MeasureError):
        measure.pin_codes(time, pin_traces(1, 16, 41, 1.32, time), 0.2e-9, 0.8e-9, 1.08)


def test_pin_codes_refuses_a_missing_pin_and_a_bad_window():
    time = np.linspace(0, 1e-9, 11)
    levels = pin_traces(1, 16, 41, 1.2, time)
    del levels["c4"]
    with pytest.raises(measure.MeasureError):
        measure.pin_codes(time, levels, 0.2e-9, 0.8e-9, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.pin_codes(time, pin_traces(1, 16, 41, 1.2, time), 0.5e-9, 2e-9, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.pin_codes(time, pin_traces(1, 16, 41, 1.2, time), 0.2e-9, 0.8e-9, float("nan"))


TONE, BLOCKER = 4e9, 5.4e9


def decaying_blocker(before, final, tau, change=10e-9, stop=70e-9, step=2e-12):
    time = np.arange(0, stop, step)
    amplitude = np.where(time < change, before, final + (before - final) * np.exp(-(time - change) / tau))
    signal = 0.01 * np.sin(2 * np.pi * TONE * time) + amplitude * np.sin(2 * np.pi * BLOCKER * time + 0.3)
    return time, signal, change


def expected_settle(before, final, tau, notch_off, rejection_db=25.0):
    level = notch_off / 10 ** (rejection_db / 20)
    return -tau * math.log((level - final) / (before - final))


@pytest.mark.parametrize("tau", [2e-9, 5e-9])
def test_notch_settle_time_known_decay(tau):
    time, signal, change = decaying_blocker(0.1, 0.001, tau)
    settle, final_db = measure.notch_settle_time(time, signal, TONE, BLOCKER, change, 0.1)
    expected = expected_settle(0.1, 0.001, tau, 0.1)
    # windows of 1 ns stepped by 0.25 ns place the crossing late by up to 1.25 ns
    assert expected <= settle <= expected + 1.3e-9
    assert final_db == pytest.approx(40, abs=0.5)


def test_notch_settle_time_against_a_lower_notch_off_level():
    # the old notch already held the blocker 6 dB down, so the level is set by the notch-off amplitude
    time, signal, change = decaying_blocker(0.05, 0.001, 3e-9)
    settle, final_db = measure.notch_settle_time(time, signal, TONE, BLOCKER, change, 0.1)
    expected = expected_settle(0.05, 0.001, 3e-9, 0.1)
    assert expected <= settle <= expected + 1.3e-9
    assert final_db == pytest.approx(40, abs=0.5)


def test_notch_settle_time_never_settles():
    time, signal, change = decaying_blocker(0.1, 0.01, 3e-9)
    settle, final_db = measure.notch_settle_time(time, signal, TONE, BLOCKER, change, 0.1)
    assert settle is None
    assert final_db == pytest.approx(20, abs=0.5)


def test_notch_settle_time_refuses_bad_input():
    time, signal, change = decaying_blocker(0.1, 0.001, 3e-9)
    for notch_off in (0.0, -0.1, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.notch_settle_time(time, signal, TONE, BLOCKER, change, notch_off)
    with pytest.raises(measure.MeasureError):
        measure.notch_settle_time(time, signal, TONE, BLOCKER, time[-1] - 0.5e-9, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.notch_settle_time(time[:2], signal[:2], TONE, BLOCKER, change, 0.1)


def test_cancel_time_is_a_whole_number_of_periods():
    from gienotch import bench

    start, frequency = 740e-9, 5.2500123e9
    stop = bench._cancel_time(start, frequency, 7e-9)
    periods = (stop - start) * frequency
    assert periods == pytest.approx(round(periods), abs=1e-6)
    assert abs(stop - start - 7e-9) <= 0.5 / frequency


def test_burst_plan_cancels_exactly_and_follows_the_frames():
    from gienotch import bench

    lines = []

    class Recorder:
        def alter(self, text):
            lines.append(text)

    master, bursts, enable, change = bench.serial_schedule({16: 41, 31: 45})
    assert bursts["off"] < bursts["off 31"] < enable < bursts["on"] < bursts["change"] < change
    assert bursts["on"] - enable == pytest.approx(bench.SERIAL_ENABLE_SETTLE)
    assert change - bursts["change"] == pytest.approx(bench.CHANGE_LEAD)

    centres = {16: 5.2500123456789e9, 31: 4.72e9}
    bench.set_bursts(Recorder(), bursts, centres)
    values = {}
    for line in lines:
        name = line.split("[")[0].lstrip("@")
        numbers = [float(text) for text in line.split("=")[1].strip(" []").split()]
        values[name] = numbers
    assert set(values) == set(bench.BURST_SOURCES)

    # each cancelling source has the same frequency, the opposite amplitude, and starts whole periods later
    for name in ("vt1", "vb1", "vc1", "vt2", "vb2"):
        _, amplitude, frequency, start = values[name]
        _, cancel_amplitude, cancel_frequency, cancel_start = values[name + "x"]
        assert cancel_amplitude == -amplitude and cancel_frequency == frequency
        periods = (cancel_start - start) * frequency
        assert periods == pytest.approx(round(periods), abs=1e-6)
    assert values["vb1"][2] == centres[16] and values["vc1"][2] == values["vb3"][2] == centres[31]
