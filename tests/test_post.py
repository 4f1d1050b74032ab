import math

import numpy as np
import pytest

from gienotch import measure, post
from gienotch.procedure import SWEEP

from test_procedure import Notch

from cases import enable_traces as cases


def write_blocks(path, blocks, append=False):
    """Write blocks as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    with path.open("a" if append else "w") as handle:
        for scale_name, scale, vectors in blocks:
            names, columns = [scale_name], [np.asarray(scale, dtype=float)]
            for name, values in vectors.items():
                values = np.asarray(values)
                if np.iscomplexobj(values):
                    names += [name, name]
                    columns += [values.real, values.imag]
                else:
                    names.append(name)
                    columns.append(values)
            handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
            for row in np.column_stack(columns):
                handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def run(monkeypatch, folder, bench, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main([bench])
    output = capsys.readouterr()
    return status, dict(measure.read_values(output.out)), output.err


def test_ac(tmp_path, monkeypatch, capsys):
    frequency = np.linspace(3.1e9, 4.8e9, 18)
    emf = np.full(frequency.size, 1 + 0j)
    reflection = np.linspace(0.2, 0.4, frequency.size)
    rfin = (1 + reflection) / 2
    bufout = 2.5 * np.exp(-1j * frequency / 1e9) * np.ones(frequency.size)
    write_blocks(tmp_path / "ac.txt", [("frequency", frequency, {"v(emf)": emf, "v(rfin)": rfin, "v(bufout)": bufout})])

    status, figures, _ = run(monkeypatch, tmp_path, "ac", capsys)
    assert status == 0
    assert figures["s21_4g_db"] == pytest.approx(20 * math.log10(5), abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-4)
    assert figures["s11_3g1_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-4)
    assert figures["s11_4g8_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-4)


def test_ac_missing_and_garbled(tmp_path, monkeypatch, capsys):
    status, figures, error = run(monkeypatch, tmp_path, "ac", capsys)
    assert status == 1 and not figures and "missing" in error
    (tmp_path / "ac.txt").write_text(" frequency v(emf) v(emf)\n 3e9 1 0\n 4e9 1\n")
    status, figures, _ = run(monkeypatch, tmp_path, "ac", capsys)
    assert status == 1 and not figures


def centre_files(folder, centres, repeat=None, off_count=1):
    on, off = [], []
    for code, centre in enumerate(centres):
        notch = Notch(centre)
        on.append(("frequency", SWEEP, {"v(bufout)": notch.sweep(code, 32, True, SWEEP)}))
        off.append(("frequency", SWEEP, {"v(bufout)": notch.sweep(code, 32, False, SWEEP)}))
    repeat = centres[0] if repeat is None else repeat
    on.append(("frequency", SWEEP, {"v(bufout)": Notch(repeat).sweep(0, 32, True, SWEEP)}))
    write_blocks(folder / "centre_on.txt", on)
    write_blocks(folder / "centre_off.txt", off[:off_count])


CENTRES = np.linspace(6.2e9, 4.8e9, 32) + np.where(np.arange(32) == 20, 20e6, 0)


def test_centre(tmp_path, monkeypatch, capsys):
    centre_files(tmp_path, CENTRES)
    status, figures, _ = run(monkeypatch, tmp_path, "centre", capsys)
    assert status == 0
    step = 1.4e9 / 31
    assert figures["fc_low_ghz"] == pytest.approx(4.8, abs=1e-4)
    assert figures["fc_high_ghz"] == pytest.approx(6.2, abs=1e-4)
    assert figures["fc_step_max_mhz"] == pytest.approx((step + 20e6) / 1e6, abs=0.1)
    assert figures["fc_low_margin_mhz"] == pytest.approx(350, abs=0.1)
    assert figures["fc_high_margin_mhz"] == pytest.approx(350, abs=0.1)


def test_centre_step_in_both_directions(tmp_path, monkeypatch, capsys):
    centres = np.linspace(6.2e9, 4.8e9, 32) - np.where(np.arange(32) == 20, 20e6, 0)
    centre_files(tmp_path, centres)
    _, figures, _ = run(monkeypatch, tmp_path, "centre", capsys)
    assert figures["fc_step_max_mhz"] == pytest.approx((1.4e9 / 31 + 20e6) / 1e6, abs=0.1)


@pytest.mark.parametrize(
    "order",
    [np.arange(32), np.arange(32)[::-1], np.r_[np.arange(10, 32), np.arange(10)], np.r_[np.arange(0, 32, 2), np.arange(31, 0, -2)]],
)
def test_centre_extremes_in_any_order(tmp_path, monkeypatch, capsys, order):
    centres = np.linspace(4.9e9, 6.1e9, 32)[order]
    centre_files(tmp_path, centres)
    status, figures, _ = run(monkeypatch, tmp_path, "centre", capsys)
    assert status == 0
    assert figures["fc_low_ghz"] == pytest.approx(4.9, abs=1e-4)
    assert figures["fc_high_ghz"] == pytest.approx(6.1, abs=1e-4)
    assert figures["fc_low_margin_mhz"] == pytest.approx(250, abs=0.1)
    assert figures["fc_high_margin_mhz"] == pytest.approx(250, abs=0.1)
    assert figures["fc_step_max_mhz"] == pytest.approx(np.max(np.abs(np.diff(centres))) / 1e6, abs=0.1)


def test_centre_repeat_moved(tmp_path, monkeypatch, capsys):
    centre_files(tmp_path, CENTRES, repeat=CENTRES[0] + 1e6)
    status, figures, error = run(monkeypatch, tmp_path, "centre", capsys)
    assert status == 1 and not figures and "moved" in error


def test_centre_missing_code(tmp_path, monkeypatch, capsys):
    centres = CENTRES.copy()
    centres[31] = 4.3e9
    centre_files(tmp_path, centres)
    status, figures, error = run(monkeypatch, tmp_path, "centre", capsys)
    assert status == 1 and not figures and "cap code 31" in error


def test_centre_wrong_block_count(tmp_path, monkeypatch, capsys):
    centre_files(tmp_path, CENTRES, off_count=2)
    status, _, error = run(monkeypatch, tmp_path, "centre", capsys)
    assert status == 1 and "2 blocks" in error


def test_dac(tmp_path, monkeypatch, capsys):
    currents = np.concatenate([(32 + np.arange(64)) * -15e-6, [-32 * 15e-6]])
    currents[40] += 0.5 * 15e-6
    write_blocks(tmp_path / "dac.txt", [("code", post.DAC_SEQUENCE, {"itail": currents})])
    status, figures, _ = run(monkeypatch, tmp_path, "dac", capsys)
    assert status == 0
    assert figures["step_min_lsb"] == pytest.approx(0.5)
    assert figures["span_ratio"] == pytest.approx(95 / 32)


def test_dac_appended(tmp_path, monkeypatch, capsys):
    currents = np.concatenate([(32 + np.arange(64)) * 15e-6, [32 * 15e-6 + 0.2 * 15e-6]])
    for step, (code, current) in enumerate(zip(post.DAC_SEQUENCE, currents)):
        write_blocks(tmp_path / "dac.txt", [("d0u", [code % 2], {"code": [code], "itail": [current]})], append=step > 0)
    status, figures, error = run(monkeypatch, tmp_path, "dac", capsys)
    assert status == 1 and "0.2" in error


@pytest.mark.parametrize("fault", ["missing", "swapped", "short", "no code"])
def test_dac_garbled_codes(tmp_path, monkeypatch, capsys, fault):
    codes = np.array(post.DAC_SEQUENCE, dtype=float)
    currents = (32 + codes) * 15e-6
    vectors = {"code": codes, "itail": currents}
    if fault == "missing":
        vectors = {"code": np.delete(codes, 7), "itail": np.delete(currents, 7)}
    if fault == "swapped":
        codes[[5, 6]] = codes[[6, 5]]
    if fault == "short":
        vectors = {"code": codes[:64], "itail": currents[:64]}
    if fault == "no code":
        del vectors["code"]
    write_blocks(tmp_path / "dac.txt", [("d0u", codes[: vectors["itail"].size] % 2, vectors)])
    status, figures, error = run(monkeypatch, tmp_path, "dac", capsys)
    assert status == 1 and not figures and "code" in error


def test_startup(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("Circuit: startup\ntail_op_ua          =  4.000000e+02\ntail_end_ua = 3.920000e+02\n")
    status, figures, _ = run(monkeypatch, tmp_path, "startup", capsys)
    assert status == 0
    assert figures["tail_ratio"] == pytest.approx(0.98)


def test_startup_missing_value(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("tail_op_ua = 4.0e+02\n")
    status, _, error = run(monkeypatch, tmp_path, "startup", capsys)
    assert status == 1 and "tail_end_ua" in error


def ring_files(folder, taus, stop=25e-9):
    """Kick at 1 ns: a feedthrough of 1.0 decaying in 0.1 ns, plus a 6 GHz ring of 0.2 with each time constant."""
    time = np.linspace(0, stop, 5001)
    after = np.clip(time - 1e-9, 0, None)
    feedthrough = np.where(time >= 1e-9, np.exp(-after / 0.1e-9), 0.0)
    write_blocks(folder / "ring63_off.txt", [("time", time, {"v(bufout)": feedthrough})])
    for code, tau in zip((0, 16, 31), taus):
        ring = np.where(time >= 1e-9, 0.2 * np.exp(-after / tau) * np.sin(2 * np.pi * 6e9 * after), 0.0)
        write_blocks(folder / f"ring63_c{code}.txt", [("time", time, {"v(bufout)": feedthrough + ring})])


@pytest.mark.parametrize("taus", [(2e-9, 5e-9, 1e-9), (1e-9, 2e-9, 5e-9)])
def test_ring63_takes_the_slowest_ring(tmp_path, monkeypatch, capsys, taus):
    ring_files(tmp_path, taus)
    status, figures, _ = run(monkeypatch, tmp_path, "ring63", capsys)
    assert status == 0
    # the envelope falls below 10% of its peak after tau ln 10, within a quarter period
    for code, tau in zip((0, 16, 31), taus):
        assert figures[f"settle_c{code}_ns"] == pytest.approx(tau * math.log(10) * 1e9, abs=0.05)
    assert figures["settle_ns"] == pytest.approx(5 * math.log(10), abs=0.05)


def test_ring63_unsettled_fails(tmp_path, monkeypatch, capsys):
    ring_files(tmp_path, (2e-9, 30e-9, 1e-9))
    status, figures, error = run(monkeypatch, tmp_path, "ring63", capsys)
    assert status == 1 and not figures and "cap code 16" in error


@pytest.mark.parametrize("tau", [math.inf, -20e-9])
def test_ring63_constant_or_growing_ring_fails(tmp_path, monkeypatch, capsys, tau):
    # a 40 ns run in which the ring at cap code 0 keeps its amplitude, or grows with 20 ns
    ring_files(tmp_path, (2e-9, 5e-9, 1e-9), stop=41e-9)
    time = np.linspace(0, 41e-9, 8201)
    after = np.clip(time - 1e-9, 0, None)
    feedthrough = np.where(time >= 1e-9, np.exp(-after / 0.1e-9), 0.0)
    ring = np.where(time >= 1e-9, 0.2 * np.exp(-after / tau) * np.sin(2 * np.pi * 6.36e9 * after), 0.0)
    write_blocks(tmp_path / "ring63_c0.txt", [("time", time, {"v(bufout)": feedthrough + ring})])
    status, figures, error = run(monkeypatch, tmp_path, "ring63", capsys)
    assert status == 1 and not figures and "cap code 0" in error


def test_ring63_missing_trace(tmp_path, monkeypatch, capsys):
    ring_files(tmp_path, (2e-9, 5e-9, 1e-9))
    (tmp_path / "ring63_c31.txt").unlink()
    status, figures, error = run(monkeypatch, tmp_path, "ring63", capsys)
    assert status == 1 and not figures and "missing" in error


def enable_files(folder, start=130e-9, log=None, parts=("start", "settle"), **trace):
    """An enable run as the deck writes it: the first 130 ns on its own, then the whole run."""
    columns = cases.enable_trace(**trace)
    time = columns.pop("time")
    first = time <= start
    bank = {name: columns[name] for name in ("v(en)", "v(xdut.xnotch.a)", "v(xdut.xnotch.b)")}
    if "start" in parts:
        write_blocks(folder / "enable_start.txt", [("time", time[first], {name: values[first] for name, values in bank.items()})])
    if "settle" in parts:
        write_blocks(folder / "enable_settle.txt", [("time", time, columns)])
    (folder / "run.log").write_text(cases.run_log() if log is None else log)

def test_enable_quiet(tmp_path, monkeypatch, capsys):
    # no ring: the swing is the steepest 1 ns of a 20 mV shift with 30 ns, here between the samples at 0.5 and
    # 1.5 ns after the shift begins, and the tail settles as it was made to
    enable_files(tmp_path, current=cases.approach(50e-9), bank_step=0.02)
    status, figures, error = run(monkeypatch, tmp_path, "enable", capsys)
    assert status == 0, error
    assert figures["swing_mv"] == pytest.approx(20 * (math.exp(-0.5 / 30) - math.exp(-1.5 / 30)), rel=1e-3)
    assert figures["tail_settle_ns"] == pytest.approx(cases.settle_of(50e-9) * 1e9, abs=0.5)
    assert figures["tail_voltage_settle_ns"] == pytest.approx(cases.settle_of(50e-9) * 1e9, abs=0.5)
    assert figures["tail_peak_ratio"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("tau", [50e-9, 100e-9])
def test_enable_tail_overshoot(tmp_path, monkeypatch, capsys, tau):
    # the current starts at four times its operating point and falls back
    enable_files(tmp_path, current=cases.approach(tau, overshoot=3.0))
    status, figures, error = run(monkeypatch, tmp_path, "enable", capsys)
    assert status == 0, error
    assert figures["tail_settle_ns"] == pytest.approx(cases.settle_of(tau, overshoot=3.0) * 1e9, abs=0.5)
    assert figures["tail_peak_ratio"] == pytest.approx(4.0, rel=1e-3)


@pytest.mark.parametrize("window", [(50e-9, 60e-9, 100e-9), (200e-9, 210e-9, 250e-9)])
def test_enable_burst(tmp_path, monkeypatch, capsys, window):
    # a 6 GHz burst of 0.4 V amplitude, in the fine start or later in the coarse run, is 800 mV peak to peak
    rise, top, fall = window
    enable_files(tmp_path, envelope=cases.burst(0.4, rise, top, fall), ringing=[(rise, fall + 100e-9)], current=cases.approach(50e-9))
    status, figures, error = run(monkeypatch, tmp_path, "enable", capsys)
    assert status == 0, error
    assert figures["swing_mv"] == pytest.approx(800, rel=1e-4)


@pytest.mark.parametrize("amplitudes", [(0.4, 0.2), (0.2, 0.4)])
def test_enable_swing_takes_the_larger_run(tmp_path, monkeypatch, capsys, amplitudes):
    # the same burst read 0.4 V in one run and 0.2 V in the other, in either order
    for part, amplitude in zip(("start", "settle"), amplitudes):
        burst = cases.burst(amplitude, 50e-9, 60e-9, 100e-9)
        enable_files(tmp_path, parts=(part,), envelope=burst, ringing=[(50e-9, 160e-9)], current=cases.approach(50e-9))
    status, figures, error = run(monkeypatch, tmp_path, "enable", capsys)
    assert status == 0, error
    assert figures["swing_mv"] == pytest.approx(800, rel=1e-4)

def test_enable_growing_ring_fails(tmp_path, monkeypatch, capsys):
    # still small at the end of the run, but growing
    enable_files(tmp_path, envelope=cases.growing(0.01, 300e-9), ringing=[(60e-9, cases.STOP)], current=cases.approach(50e-9))
    status, figures, error = run(monkeypatch, tmp_path, "enable", capsys)
    assert status == 1 and not figures and "still swings 20 mV" in error


def test_enable_constant_ring_fails(tmp_path, monkeypatch, capsys):
    enable_files(tmp_path, envelope=cases.constant(0.002), ringing=[(60e-9, cases.STOP)], current=cases.approach(50e-9))
    status, figures, error = run(monkeypatch, tmp_path, "enable", capsys)
    assert status == 1 and not figures and "still swings 4 mV" in error


@pytest.mark.parametrize("log", [cases.run_log(current=1.02 * cases.CURRENT), cases.run_log(current=-cases.CURRENT)])
def test_enable_unsettled_tail_fails(tmp_path, monkeypatch, capsys, log):
    # the run ends 2 % away from the operating point, or the operating point has the wrong sign
    enable_files(tmp_path, current=cases.approach(50e-9), log=log)
    status, figures, error = run(monkeypatch, tmp_path, "enable", capsys)
    assert status == 1 and not figures and "tail current" in error


def test_enable_slow_tail_reads_long(tmp_path, monkeypatch, capsys):
    # a time constant of 250 ns settles after 20 + 250 ln 100 = 1171 ns, beyond the row's 1000 ns
    enable_files(tmp_path, current=cases.approach(250e-9))
    status, figures, error = run(monkeypatch, tmp_path, "enable", capsys)
    assert status == 0, error
    assert figures["tail_settle_ns"] == pytest.approx(cases.settle_of(250e-9) * 1e9, abs=0.5)
    assert figures["tail_settle_ns"] > 1000


@pytest.mark.parametrize("fault", ["no start", "no settle", "no log", "no operating point", "en falls", "short run", "no tail"])
def test_enable_missing_or_garbled(tmp_path, monkeypatch, capsys, fault):
    enable_files(tmp_path, current=cases.approach(50e-9))
    if fault == "no start":
        (tmp_path / "enable_start.txt").unlink()
    if fault == "no settle":
        (tmp_path / "enable_settle.txt").unlink()
    if fault == "no log":
        (tmp_path / "run.log").unlink()
    if fault == "no operating point":
        (tmp_path / "run.log").write_text("tail_op_v = 0.27\n")
    if fault in ("en falls", "short run", "no tail"):
        columns = cases.enable_trace(current=cases.approach(50e-9))
        time = columns.pop("time")
        if fault == "en falls":
            columns["v(en)"] = 1.2 - columns["v(en)"]
        if fault == "no tail":
            del columns["tail"]
        keep = time <= (1.4e-6 if fault == "short run" else cases.STOP)
        write_blocks(tmp_path / "enable_settle.txt", [("time", time[keep], {name: values[keep] for name, values in columns.items()})])
    status, figures, error = run(monkeypatch, tmp_path, "enable", capsys)
    assert status == 1 and not figures and error


def test_unknown_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["trim"]) == 2
