import math

import numpy as np
import pytest

from gienotch import plots
from gienotch.plots import CORNERS, PlotError

LOG = """\
ngspice 42 started
cap code 7: centre 5.8712 GHz, working code 39, delta estimate +0.098, depth 34.6 dB
working_code_c7 = 39
cap code 8: no working code, the smallest output lies on the DAC edge at code 63
cap code 9: centre 5.7511 GHz, no working code, no dip below the notch-off trace
misses: cap code 8, cap code 9
"""


def trims(centres, codes):
    return {
        "cap_code": np.arange(len(centres), dtype=float),
        "centre_hz": np.array(centres, dtype=float),
        "working_code": np.array(codes, dtype=float),
        "depth_db": np.full(len(centres), 30.0),
    }


def write_csv(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(",".join(names) + "\n" + "".join(",".join(f"{value:.7g}" for value in row) + "\n" for row in rows))


def sweep_text(centres):
    return "".join(
        f"cap code {code}: centre {centre / 1e9:.4f} GHz, working code 40, delta estimate +0.100, depth 35.0 dB\n"
        for code, centre in enumerate(centres)
    ) + "misses: none\n"


@pytest.fixture
def build(tmp_path):
    """A small BUILD folder with every run the plots read, the notch falling 40 MHz a cap code."""
    root = tmp_path / "build"
    frequency = np.linspace(2e9, 7e9, 11)
    curves = root / "datasheet/curves/spec/curves/tt"
    # columns out of order on purpose, the script reads them by name
    write_csv(curves / "curves_ac.csv", {"s11_on_db": -frequency / 1e9, "frequency_hz": frequency, "s21_on_db": frequency / 1e9,
                                         "s21_off_db": frequency / 1e9 + 1, "s11_off_db": -frequency / 1e9 - 1})
    write_csv(curves / "curves_noise.csv", {"frequency_hz": frequency, "nf_on_db": frequency / 1e9, "nf_off_db": frequency / 1e9 - 0.5})
    write_csv(curves / "curves_notch.csv", {"frequency_hz": frequency, "notch_c0_db": -frequency / 1e9,
                                            "notch_c16_db": -frequency / 1e9 - 5, "notch_c31_db": -frequency / 1e9 - 10})
    centres = 6.2e9 - 40e6 * np.arange(32)
    for corner in CORNERS:
        model = root / f"datasheet/model_{corner}/spec/model/{corner}"
        working = np.full(32, 40.0)
        working[3] = math.nan
        write_csv(model / "model_trims.csv", {"cap_code": np.arange(32), "centre_hz": centres * 1.001, "working_code": working,
                                              "depth_db": np.where(np.isnan(working), np.nan, 35.0), "fast_working_code": working,
                                              "readings": np.full(32, 1027), "fast_readings": np.full(32, 150)})
        write_csv(model / "model_dac.csv", {"dac_code": np.arange(64), "current_a": 0.6e-3 + 18e-6 * np.arange(64)})
        log = root / f"sweep/{corner}/spec/sweep/{corner}/command.log"
        log.parent.mkdir(parents=True)
        log.write_text(sweep_text(centres))
    return root


def test_sweep_log_values():
    found = plots.parse_sweep(LOG.splitlines(), "command.log")
    assert sorted(found) == [7, 8, 9]
    assert found[7][0] == pytest.approx(5.8712e9)
    assert found[7][1] == 39
    assert found[8] == (None, None)
    assert found[9][0] == pytest.approx(5.7511e9)
    assert found[9][1] is None


@pytest.mark.parametrize("line", [
    "cap code 7: centre 5.87x GHz, working code 39, delta estimate +0.098, depth 34.6 dB",
    "cap code 7: centre 5.8712 GHz, working code 39",
    "cap code seven: no working code, none",
])
def test_garbled_log_line_fails(line):
    with pytest.raises(PlotError, match="line 2"):
        plots.parse_sweep(["misses: none", line], "command.log")


def test_repeated_cap_code_fails():
    with pytest.raises(PlotError, match="twice"):
        plots.parse_sweep(LOG.splitlines() + ["cap code 8: no working code, again"], "command.log")


@pytest.mark.parametrize("model, gaps", [((5.05e9, 3.92e9), (1.0, -2.0)), ((4.90e9, 4.04e9), (-2.0, 1.0))])
def test_centre_gaps(model, gaps):
    sweep = {0: (5.0e9, 40), 1: (4.0e9, 41), 2: (None, None)}
    rows = plots.gap_table(sweep, trims(list(model) + [3.5e9], [40, 41, math.nan]))
    assert [row[3] for row in rows[:2]] == pytest.approx(gaps)
    assert rows[2][3] is None and rows[2][5] is None
    code, gap = plots.largest_gap(rows)
    assert gap == pytest.approx(-2.0)
    assert code == gaps.index(-2.0)


def test_no_common_centre_fails():
    rows = plots.gap_table({0: (None, None)}, trims([5e9], [40]))
    with pytest.raises(PlotError, match="no cap code"):
        plots.largest_gap(rows)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "model_dac.csv"
    path.write_text("dac_code,current\n0,0.0006\n")
    with pytest.raises(PlotError, match="model_dac.csv: no column current_a"):
        plots.read_table(path, ["dac_code", "current_a"])


def test_text_and_nan_where_numbers_are_needed_fail(tmp_path):
    path = tmp_path / "curves_noise.csv"
    path.write_text("frequency_hz,nf_on_db\n2e9,1.5\n3e9,high\n")
    with pytest.raises(PlotError, match="line 3: nf_on_db"):
        plots.read_table(path, ["frequency_hz", "nf_on_db"])
    path.write_text("frequency_hz,nf_on_db\n2e9,nan\n")
    with pytest.raises(PlotError, match="not a finite number"):
        plots.read_table(path, ["frequency_hz", "nf_on_db"])
    assert math.isnan(plots.read_table(path, ["frequency_hz", "nf_on_db"], gaps=["nf_on_db"])["nf_on_db"][0])


def test_all_six_plots(build, tmp_path, capsys):
    out = tmp_path / "out"
    assert plots.main([str(build), str(out)]) == 0
    for name in ("gain", "noise", "notch", "centre", "depth", "dac"):
        path = out / f"plot_{name}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 80_000
    text = capsys.readouterr().out
    assert text.count("| Cap code |") == 4
    assert "Largest centre gap at ff_cold: +0.10" in text


def test_short_sweep_log_fails(build, tmp_path, capsys):
    log = build / "sweep/ss_hot/spec/sweep/ss_hot/command.log"
    log.write_text("".join(log.read_text().splitlines(keepends=True)[1:]))
    assert plots.main([str(build), str(tmp_path / "out")]) == 1
    assert "sweep/ss_hot/spec/sweep/ss_hot/command.log: holds 31 cap codes" in capsys.readouterr().err


def test_short_model_table_fails(build, tmp_path, capsys):
    path = build / "datasheet/model_tt/spec/model/tt/model_trims.csv"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    assert plots.main([str(build), str(tmp_path / "out")]) == 1
    assert "model_trims.csv: cap_code holds 31 rows" in capsys.readouterr().err


def test_fractional_working_code_fails(build, tmp_path, capsys):
    path = build / "datasheet/model_ss_cold/spec/model/ss_cold/model_trims.csv"
    path.write_text(path.read_text().replace(",40,", ",40.5,", 1))
    assert plots.main([str(build), str(tmp_path / "out")]) == 1
    assert "model_ss_cold/spec/model/ss_cold/model_trims.csv: a working code is not a DAC code" in capsys.readouterr().err


def test_missing_file_fails(build, tmp_path, capsys):
    (build / "datasheet/curves/spec/curves/tt/curves_notch.csv").unlink()
    assert plots.main([str(build), str(tmp_path / "out")]) == 1
    assert "curves_notch.csv: cannot be read" in capsys.readouterr().err
