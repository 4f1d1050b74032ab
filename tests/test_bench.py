import math
from pathlib import Path

import numpy as np
import pytest

from gienotch import bench, measure, procedure, spice
from gienotch.procedure import TraceError

from test_procedure import Notch

CASES = Path(__file__).parent / "cases"


class Tunable(Notch):
    """The synthetic notch with its centre falling 40 MHz a cap code from 6.2 GHz."""

    def response(self, cap_code, dac_code, enable, frequencies):
        self.centre = 6.2e9 - 40e6 * cap_code
        self.capacitance = 1 / ((2 * math.pi * self.centre) ** 2 * self.inductance)
        return super().response(cap_code, dac_code, enable, frequencies)


@pytest.mark.parametrize("target, code", [(5.51e9, 17), (5.49e9, 18), (5.519e9, 17), (5.521e9, 17), (6.3e9, 0), (4.0e9, 31), (5.57e9, 16)])
def test_nearest_code(target, code):
    assert bench.nearest_code(Tunable(6.2e9), target) == code


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CHAIN", CASES / "chain_rlc.sp")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "cells.spice"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    return tmp_path


def test_trim_bench_on_the_test_notch(signoff, capsys):
    assert bench.main(["trim"]) == 0
    output = capsys.readouterr().out
    values = measure.read_values(output)
    depths = [value for name, value in values if name == "depth_db"]
    assert depths == pytest.approx([20 * math.log10(51)] * 3, abs=0.05)
    assert dict(values)["codes_found"] == 3
    assert dict(values)["working_code_c16"] == 40
    assert dict(values)["fc_c31_ghz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(2e-9 * 0.462e-12)) / 1e9, rel=2e-5)
    assert (signoff / "trim.sp").is_file()


def test_bench_fails_without_netlist(signoff, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff / "none.spice"))
    assert bench.main(["trim"]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_ring_code_is_eight_above():
    assert bench.ring_code(40) == 48
    assert bench.ring_code(55) == 63
    with pytest.raises(procedure.TraceError, match="56 plus 8"):
        bench.ring_code(56)


def test_settle_figure_fails_an_unsettled_ring():
    assert bench.settle_figure(12e-9, 0, 40) == 12e-9
    with pytest.raises(TraceError, match="cap code 16 at dac code 48"):
        bench.settle_figure(None, 16, 48)


def test_trim_table():
    results = [
        procedure.Trim(0, centre=6.2051e9, working_code=33, depth_db=37.94),
        procedure.Trim(16, centre=5.5e9, reason="the smallest output lies on the DAC edge at code 63"),
        procedure.Trim(31, reason="the minimum of on/off lies on the sweep edge at 4.400 GHz"),
    ]
    assert bench.trim_table(results) == [
        "| Cap code | Centre (GHz) | Working code | Depth (dB) |",
        "|---|---|---|---|",
        "| 0 | 6.2051 | 33 | 37.9 |",
        "| 16 | 5.5000 | none | none |",
        "| 31 | none | none | none |",
    ]
    assert bench.trim_table(results[:1], {0: 28.04})[-1] == "| 0 | 6.2051 | 33 | 37.9 | 28.0 |"
    assert bench.trim_table(results[:1], {})[-1] == "| 0 | 6.2051 | 33 | 37.9 | none |"


def test_ring_bench_on_the_test_notch(signoff, capsys):
    assert bench.main(["ring"]) == 0
    values = measure.read_values(capsys.readouterr().out)
    settles = [value for name, value in values if name == "settle_ns"]
    assert len(settles) == 3

    # 5 ohm at code 48 and the 50 ohm source damp the 2 nH loop with 2 L / R = 73 ps; the ring falls to 10 % of
    # its peak that many time constants after the peak, which comes within the kick and a quarter period
    decay = math.log(10) * 2 * 2e-9 / 55 * 1e9
    assert all(decay < settle < decay + 0.07 for settle in settles)


def test_ring_bench_fails_above_code_63(signoff, monkeypatch, capsys):
    monkeypatch.setattr(bench, "RING_OFFSET", 24)
    assert bench.main(["ring"]) == 1
    output = capsys.readouterr()
    assert "settle_ns" not in output.out
    assert "working code 40 plus 24 is above 63" in output.err


def test_ring_bench_fails_without_a_working_code(signoff, monkeypatch, capsys):
    monkeypatch.setattr(procedure, "find_working_code", lambda readings: (None, "the smallest output lies on the DAC edge at code 0"))
    assert bench.main(["ring"]) == 1
    error = capsys.readouterr().err
    assert all(f"cap code {code} has no working code" in error for code in bench.TRIM_CODES)


def test_tones_bench_on_the_test_notch(signoff, capsys):
    assert bench.main(["tones"]) == 0
    output = capsys.readouterr().out
    values = dict(measure.read_values(output))

    # 1 ohm left at the centre against the 50 ohm source, against the open notch
    assert values["rejection_db"] == pytest.approx(20 * math.log10(51), abs=0.3)

    # with the notch off nothing loads the source, so the output is the whole EMF; with it on, 4 GHz sees the loop
    omega = 2 * math.pi * 4e9
    loop = complex(1, omega * 2e-9 - 1 / (omega * 0.432e-12))
    assert values["gain_4g_off_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert values["gain_4g_db"] == pytest.approx(20 * math.log10(2 * abs(loop / (loop + 50))), abs=0.05)
    assert "| 16 | 5.4" in output


@pytest.mark.parametrize("working, guess", [(40, 40), (40, 30), (40, 55), (12, 50), (58, 20), (1, 32), (62, 32)])
def test_local_working_code_walks_to_the_minimum_from_either_side(working, guess):
    notch = Notch(5.5e9, working=working)
    code, readings = bench.local_working_code(notch, 3, 5.5e9, guess)
    assert code == working
    assert readings <= abs(working - guess) + 3


def test_local_working_code_stops_on_the_dac_edge():
    notch = Notch(5.5e9, working=80)
    code, _ = bench.local_working_code(notch, 3, 5.5e9, 40)
    assert code == 63


@pytest.mark.parametrize("model_centre, chain_centre, error", [(5.5e9, 5.0e9, 10.0), (5.0e9, 5.5e9, -100 / 11), (None, 5e9, 100.0), (5e9, None, 100.0)])
def test_centre_error(model_centre, chain_centre, error):
    assert bench.centre_error(model_centre, chain_centre) == pytest.approx(error, rel=1e-12)


def test_fast_gap():
    found = procedure.Trim(0, 5.5e9, 40, 30.0)
    assert bench.fast_gap(found, procedure.Trim(0, 5.5e9, 42, 30.0)) == 2
    assert bench.fast_gap(procedure.Trim(0, 5.5e9, 42, 30.0), found) == 2
    assert bench.fast_gap(found, procedure.Trim(0, reason="edge")) == 64
    assert bench.fast_gap(procedure.Trim(0, reason="edge"), procedure.Trim(0, reason="edge")) == 0


def noise_centre(code):
    return 1 / (2 * math.pi * math.sqrt(2e-9 * (0.4e-12 + 2e-15 * code)))


def noise_figure_db(*ohms):
    return 10 * math.log10(1 + 300.15 / 290 * 50 * sum(1 / value for value in ohms))


@pytest.fixture
def noise_chain(signoff, monkeypatch):
    monkeypatch.setattr(spice, "CHAIN", CASES / "chain_noise.sp")
    return signoff


# the test notch spans 5.63 to 5.24 GHz, so targets inside it stand in for 5.15 GHz: code 17 lies 2.1 MHz above
# 5.4 GHz and code 18 10.3 MHz below it, code 2 0.9 MHz below 5.6 GHz and code 1 13.0 MHz above it
@pytest.mark.parametrize("target, code", [(5.4e9, 17), (5.6e9, 2)])
def test_noise_bench_on_the_noise_chain(noise_chain, monkeypatch, capsys, target, code):
    monkeypatch.setattr(bench, "NOISE_TARGET_HZ", target)
    assert bench.main(["noise"]) == 0
    values = dict(measure.read_values(capsys.readouterr().out))
    assert values["cap_code"] == code
    assert values["fc_ghz"] == pytest.approx(noise_centre(code) / 1e9, rel=2e-5)
    assert values["working_code"] == 40

    # notch on: the load, the tank's 100 ohm and the dac's 400 ohm; notch off: the load alone
    assert values["nf_avg_db"] == pytest.approx(noise_figure_db(200, 100, 400), abs=0.01)
    assert values["nf_off_avg_db"] == pytest.approx(noise_figure_db(200), abs=0.01)
    assert values["noise_tank_pct"] == pytest.approx(400 / 7, abs=0.05)
    assert values["noise_load_pct"] == pytest.approx(200 / 7, abs=0.05)
    assert values["noise_dac_pct"] == pytest.approx(100 / 7, abs=0.05)
    assert values["noise_off_load_pct"] == pytest.approx(100, abs=0.05)
    assert values["noise_off_tank_pct"] == pytest.approx(0, abs=0.05)
    assert values["noise_m1_pct"] == 0
    assert (noise_chain / "noise.sp").is_file()


def test_noise_bench_fails_without_a_working_code(noise_chain, monkeypatch, capsys):
    monkeypatch.setattr(bench, "NOISE_TARGET_HZ", 5.4e9)
    monkeypatch.setattr(procedure, "find_working_code", lambda readings: (None, "the smallest output lies on the DAC edge at code 63"))
    assert bench.main(["noise"]) == 1
    output = capsys.readouterr()
    assert "nf_avg_db" not in output.out
    assert "cap code 17, nearest 5.4 GHz, has no working code" in output.err


def test_noise_bench_fails_without_device_noise(noise_chain, monkeypatch, capsys):
    def bare(reader, output, source, frequencies, vector="inoise_spectrum"):
        return np.full(frequencies.size, 1e-9), [("onoise_total", 1e-5), ("inoise_total", 2e-5)]

    monkeypatch.setattr(spice.Reader, "noise_parts", bare)
    assert bench.main(["noise"]) == 1
    output = capsys.readouterr()
    assert "noise_tank_pct" not in output.out
    assert "no device contributions" in output.err
