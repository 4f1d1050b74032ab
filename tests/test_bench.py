import math
from pathlib import Path

import pytest

from gienotch import bench, measure, procedure, spice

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
