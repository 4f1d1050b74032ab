import math
from pathlib import Path

import numpy as np
import pytest

from gienotch import measure
from gienotch.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_wrdata_appended_blocks():
    blocks = measure.read_wrdata(CASES / "wrdata_ac.txt")
    assert len(blocks) == 2
    first, second = blocks
    assert first.names == ["frequency", "v(emf)", "v(rfin)", "gain"]
    assert np.allclose(first.scale, [0.5e9, 1e9, 1.5e9])

    # 1/(1 + j f/1 GHz), then with twice the capacitance
    assert first["v(rfin)"][1] == pytest.approx(0.5 - 0.5j)
    assert second["rfin"][1] == pytest.approx(0.2 - 0.4j)
    assert np.isrealobj(first["gain"])
    assert np.allclose(first["gain"], np.abs(first["v(rfin)"]))
    assert first["emf"][0] == 1


def test_wrdata_noise_file():
    (block,) = measure.read_wrdata(CASES / "wrdata_noise.txt")
    assert block.names == ["frequency", "inoise_spectrum", "onoise_spectrum"]

    # the case's source resistor is noisy at 27 C, so it reads as 50 ohm at 300.15 K added to a noiseless source
    assert measure.mean_noise_figure_db(block.scale, block["inoise_spectrum"], 0.5e9, 1.5e9) == pytest.approx(
        10 * math.log10(1 + 300.15 / 290), abs=1e-4
    )


@pytest.mark.parametrize(
    "text",
    [
        "",
        " 1.0 2.0\n",
        " frequency v(a) v(a)\n 1.0 2.0 3.0\n 2.0 2.0\n",
        " frequency v(a)\n 1.0 2.0 3.0\n",
        " frequency v(a)\n 1.0 abc\n",
        " frequency v(a)\n 1.0 nan\n",
        " frequency v(a)\n",
    ],
)
def test_wrdata_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt")


def test_values():
    text = (
        "tail_op_ua          =  3.5e+02\n"
        "onoise_total_n.xdut.xr1.nr1_body 1/f noise = 1.2e-06\n"
        "qmid = -7.5 at= 4.75e9\n"
        "Note: no value here\n"
    )
    assert measure.read_values(text) == [
        ("tail_op_ua", 350.0),
        ("onoise_total_n.xdut.xr1.nr1_body 1/f noise", 1.2e-6),
        ("qmid", -7.5),
    ]
    with pytest.raises(MeasureError):
        measure.read_values("gain = nan\n")


def test_single_value():
    pairs = [("a", 1.0), ("b", 2.0), ("a", 1.0)]
    assert measure.single_value(pairs, "a") == 1.0
    with pytest.raises(MeasureError):
        measure.single_value(pairs, "c")
    with pytest.raises(MeasureError):
        measure.single_value(pairs + [("a", 3.0)], "a")


def test_s_parameters_known_load():
    # 100 ohm input against 50 ohm: S11 = 1/3, and rfin at 2/3 of the EMF
    emf = np.array([2.0 + 0j])
    rfin = emf * 100 / 150
    bufout = emf * 1.5j
    s11, s21 = measure.s_parameters(emf, rfin, bufout)
    assert s11[0] == pytest.approx(1 / 3)
    assert s21[0] == pytest.approx(3j)
    s11, _ = measure.s_parameters(emf, emf * 25 / 75, bufout)
    assert s11[0] == pytest.approx(-1 / 3)
    with pytest.raises(MeasureError):
        measure.s_parameters(np.array([0j]), rfin, bufout)


def test_band_figures_pick_the_worst_in_both_orders():
    frequency = np.linspace(3e9, 5e9, 21)
    rising = np.linspace(-20, -10, 21)
    assert measure.band_max(frequency, rising, 3.1e9, 4.8e9) == pytest.approx(-11.0)
    assert measure.band_max(frequency, rising, 3.15e9, 4.85e9) == pytest.approx(-10.75)
    assert measure.band_max(frequency, rising[::-1], 3.1e9, 4.8e9) == pytest.approx(-10.5)
    assert measure.band_max(frequency, rising[::-1], 3.15e9, 4.85e9) == pytest.approx(-10.75)
    assert measure.at_frequency(frequency, rising, 4e9) == pytest.approx(-15)
    with pytest.raises(MeasureError):
        measure.band_max(frequency, rising, 2.9e9, 4.8e9)
    with pytest.raises(MeasureError):
        measure.at_frequency(frequency[:-1], rising, 4e9)


def test_noise_figure_mean_of_factor_not_of_db():
    frequency = np.linspace(3.1e9, 4.8e9, 11)
    unit = math.sqrt(4 * measure.BOLTZMANN * 290 * 50)
    factor = np.where(frequency < 3.95e9, 2.0, 8.0)
    inoise = unit * np.sqrt(factor - 1)
    expected = 10 * math.log10(measure.band_mean(frequency, factor, 3.1e9, 4.8e9))
    assert measure.mean_noise_figure_db(frequency, inoise) == pytest.approx(expected)
    assert measure.mean_noise_figure_db(frequency, unit * np.ones(11)) == pytest.approx(3.0103, abs=1e-4)
    with pytest.raises(MeasureError):
        measure.mean_noise_figure_db(frequency, -inoise)


def test_band_mean_interpolates_edges():
    frequency = np.array([3e9, 4e9, 5e9])
    assert measure.band_mean(frequency, np.array([0.0, 1.0, 2.0]), 3e9, 5e9) == pytest.approx(1.0)
    assert measure.band_mean(frequency, np.array([0.0, 1.0, 2.0]), 3.5e9, 4.5e9) == pytest.approx(1.0)


def test_noise_groups():
    assert measure.noise_group("n.xdut.xnotch.xtank.xpair1.nsg13_lv_nmos") == "tank"
    assert measure.noise_group("n.xdut.xnotch.xtank.x17.nsg13_lv_nmos") == "tank"
    assert measure.noise_group("n.xdut.xnotch.xref.xref2.nsg13_lv_nmos") == "ref"
    assert measure.noise_group("r.xdut.xnotch.xl1.rskin") == "coils"
    assert measure.noise_group("r.xdut.xnotch.xl2.rseries") == "coils"
    assert measure.noise_group("n.xdut.xnotch.xdac.xm1.nsg13_lv_nmos") == "dac"
    assert measure.noise_group("n.xdut.xlna.xm1.nsg13_lv_nmos") == "m1"
    assert measure.noise_group("n.xdut.xlna.xm2.nsg13_lv_nmos") == "m2"
    assert measure.noise_group("n.xdut.xlna.xrbl.nrppd") == "bleed"
    assert measure.noise_group("r.xdut.xlna.xlg.rseries") == "lg"
    assert measure.noise_group("r.xdut.xlna.xld.rskin") == "load"
    assert measure.noise_group("n.xdut.xlna.xrl.nrppd") == "load"
    assert measure.noise_group("r.xdut.xlna.xls.rseries") is None
    assert measure.noise_group("rsrc") is None


def noise_pairs():
    """Integrated noise as ngspice lists it, with an OSDI total high against its sources and a source named twice."""
    return [
        ("inoise_total", 30.0),
        ("onoise_total", 10.0),
        ("onoise_total_n.xdut.xlna.xm1.nsg13_lv_nmos ", 6.0),
        ("onoise_total_n.xdut.xlna.xm1.nsg13_lv_nmos_idid", 4.0),
        ("onoise_total_n.xdut.xlna.xm1.nsg13_lv_nmos_flicker", 2.0),
        ("onoise_total_n.xdut.xlna.xm1.nsg13_lv_nmos_flicker", 2.0),
        ("onoise_total_n.xdut.xlna.xm1.nsg13_lv_nmos_rgate", 1.0),
        ("onoise_total_n.xdut.xnotch.xtank.x5.nsg13_lv_nmos ", 6.0),
        ("onoise_total_n.xdut.xnotch.xtank.x5.nsg13_lv_nmos_idid", 5.0),
        ("onoise_total_n.xdut.xnotch.xdac.x12_3.nsg13_lv_nmos ", 3.0),
        ("onoise_total_n.xdut.xnotch.xdac.x12_3.nsg13_lv_nmos_idid", 3.0),
        ("onoise_total_n.xdut.xlna.xrl.nr1 ", 4.0),
        ("onoise_total_n.xdut.xlna.xrl.nr1_body thermal noise", 3.0),
        ("onoise_total_n.xdut.xlna.xrl.nr1_body 1/f noise", 0.0),
        ("onoise_total_r.xdut.xnotch.xl1.rskin", 1.0),
        ("onoise_total_r.xdut.xnotch.xl1.rskin_thermal", 1.0),
        ("onoise_total_r.xdut.xnotch.xl1.rskin_1overf", 0.0),
        ("inoise_total_r.xdut.xnotch.xl1.rskin", 3.0),
        ("onoise_total_rb_lna", math.sqrt(35)),
        ("onoise_total_rb_lna_thermal", math.sqrt(35)),
    ]


def test_noise_shares():
    # sources: 16 + 4 + 1 in m1, 25 in the tank, 9 in the dac, 9 in the load, 1 in the coils and 35 ungrouped, of 100
    shares = measure.noise_shares(noise_pairs())
    assert shares["m1"] == pytest.approx(21.0)
    assert shares["tank"] == pytest.approx(25.0)
    assert shares["dac"] == pytest.approx(9.0)
    assert shares["load"] == pytest.approx(9.0)
    assert shares["coils"] == pytest.approx(1.0)
    assert shares["m2"] == 0
    assert sum(shares.values()) == pytest.approx(65.0)


@pytest.mark.parametrize(
    "change",
    ["no total", "zero total", "no devices", "missing source", "total too low", "negative"],
)
def test_noise_shares_refused(change):
    pairs = noise_pairs()
    if change == "no total":
        pairs = [pair for pair in pairs if pair[0] != "onoise_total"]
    if change == "zero total":
        pairs[1] = ("onoise_total", 0.0)
    if change == "no devices":
        pairs = pairs[:2]
    if change == "missing source":
        pairs = [pair for pair in pairs if not pair[0].endswith("x5.nsg13_lv_nmos_idid")]
    if change == "total too low":
        pairs[1] = ("onoise_total", 5.0)
    if change == "negative":
        pairs[-1] = ("onoise_total_rb_lna_thermal", -math.sqrt(35))
    with pytest.raises(MeasureError):
        measure.noise_shares(pairs)


def test_dac_figures():
    currents = np.concatenate([(32 + np.arange(64)) * 15e-6, [32 * 15e-6]])
    figures = measure.dac_figures(currents)
    assert figures["step_min_lsb"] == pytest.approx(1.0)
    assert figures["span_ratio"] == pytest.approx(95 / 32)
    assert figures["repeat_lsb"] == pytest.approx(0.0)

    # sinking currents read negative and give the same figures
    assert measure.dac_figures(-currents)["step_min_lsb"] == pytest.approx(1.0)

    # a step back at the 31 to 32 carry, in both orders of magnitude
    bent = currents.copy()
    bent[32:64] -= 1.5 * 15e-6
    bent[64] = bent[0] + 0.2 * 15e-6
    figures = measure.dac_figures(bent)
    assert figures["step_min_lsb"] == pytest.approx(-0.5 * 64 / 62.5)
    assert figures["repeat_lsb"] == pytest.approx(0.2 * 64 / 62.5)
    low = currents.copy()
    low[5] -= 0.8 * 15e-6
    assert measure.dac_figures(low)["step_min_lsb"] == pytest.approx(0.2)

    with pytest.raises(MeasureError):
        measure.dac_figures(currents[:64])
    with pytest.raises(MeasureError):
        measure.dac_figures(np.where(np.arange(65) == 3, np.nan, currents))


def test_tail_ratio():
    assert measure.tail_ratio(400.0, 396.0) == pytest.approx(0.99)
    assert measure.tail_ratio(396.0, 400.0) == pytest.approx(400 / 396)
    with pytest.raises(MeasureError):
        measure.tail_ratio(0.0, 1.0)


def ringing(decay, stop=55e-9, kick=1e-9, step=2e-12, baseline=0.3):
    time = np.arange(0, stop, step)
    after = np.clip(time - kick, 0, None)
    signal = baseline + np.where(time >= kick, np.exp(-after / decay) * np.sin(2 * np.pi * 6e9 * after), 0)
    return time, signal


def test_settle_time_known_decay():
    time, signal = ringing(2e-9)
    settle = measure.settle_time(time, signal, 1e-9)
    peak = np.exp(-(1 / 24e9) / 2e-9)
    assert settle == pytest.approx(2e-9 * math.log(1 / (0.1 * peak)), abs=0.2e-9)

    time, slower = ringing(4e-9)
    assert measure.settle_time(time, slower, 1e-9) == pytest.approx(2 * settle, rel=0.05)


def test_settle_time_never():
    time, signal = ringing(1.0)
    assert measure.settle_time(time, signal, 1e-9) is None


def test_settle_time_bad_input():
    time, signal = ringing(2e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(time[:-1], signal, 1e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(time, signal, 60e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.where(time > 5e-9, np.nan, signal), 1e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.full_like(time, 0.3), 1e-9)


def test_ring_settle_time_takes_the_ring_alone():
    # a feedthrough pulse of 1.0 that decays in 0.1 ns, and a ring of 0.2 with a 30 ns time constant
    stop, kick = 100e-9, 1e-9

    def feedthrough(time):
        after = np.clip(time - kick, 0, None) / 0.1e-9
        return after * np.exp(1 - after)

    time = np.arange(0, stop, 5e-12)
    after = np.clip(time - kick, 0, None)
    ring = 0.2 * np.exp(-after / 30e-9) * np.sin(2 * np.pi * 6e9 * after)

    # the whole trace takes its 10 % from the feedthrough's peak, so the ring need only fall to about half
    on = 0.3 + feedthrough(time) + ring
    assert measure.settle_time(time, on, kick) < 25e-9

    # the en-low run holds the feedthrough alone, at another level and on a time axis of its own
    off_time = np.arange(0, stop + 4e-12, 4e-12)
    settle = measure.ring_settle_time(time, on, off_time, 0.25 + feedthrough(off_time), kick)
    assert settle == pytest.approx(30e-9 * math.log(10), abs=0.5e-9)


def test_ring_settle_time_constant_envelope_never_settles():
    # a limit cycle of constant amplitude after the kick, as at code 63 on a bank that over-cancels
    stop, kick = 40e-9, 1e-9
    time = np.arange(0, stop, 5e-12)
    after = np.clip(time - kick, 0, None)
    off = 0.3 + np.where(time >= kick, np.exp(-after / 0.1e-9), 0)
    on = off + np.where(time >= kick, 0.05 * np.sin(2 * np.pi * 6.36e9 * after), 0)
    assert measure.ring_settle_time(time, on, time, off, kick) is None

    # the same ring decaying with 4 ns does settle, after 4 ns ln 10
    decaying = off + np.where(time >= kick, 0.05 * np.exp(-after / 4e-9) * np.sin(2 * np.pi * 6.36e9 * after), 0)
    assert measure.ring_settle_time(time, decaying, time, off, kick) == pytest.approx(4e-9 * math.log(10), abs=0.1e-9)


def test_ring_settle_time_bad_input():
    time, signal = ringing(2e-9)
    with pytest.raises(MeasureError):
        measure.ring_settle_time(time, signal, time[: time.size // 2], signal[: time.size // 2], 1e-9)
    with pytest.raises(MeasureError):
        measure.ring_settle_time(time, signal, time, np.where(time > 5e-9, np.nan, signal), 1e-9)
    with pytest.raises(MeasureError):
        measure.ring_settle_time(time, signal, time[:-1], signal, 1e-9)

    # identical runs leave no ring at all
    with pytest.raises(MeasureError):
        measure.ring_settle_time(time, signal, time, signal, 1e-9)


def test_tone_amplitudes():
    # uneven steps as a transient gives them
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(1e-12, 4e-12, 8000))
    signal = 0.2 + 0.03 * np.cos(2 * np.pi * 4e9 * time + 0.7) + 0.001 * np.sin(2 * np.pi * 5.43e9 * time - 1.1)
    tone, blocker = measure.tone_amplitudes(time, signal, [4e9, 5.43e9], 4e-9, 14e-9)
    assert tone == pytest.approx(0.03, rel=1e-3)
    assert blocker == pytest.approx(0.001, rel=1e-2)
    blocker, tone = measure.tone_amplitudes(time, signal, [5.43e9, 4e9], 4e-9, 14e-9)
    assert tone == pytest.approx(0.03, rel=1e-3)

    with pytest.raises(MeasureError):
        measure.tone_amplitudes(time, signal, [4e9], 4e-9, 40e-9)
    with pytest.raises(MeasureError):
        measure.tone_amplitudes(time[:-1], signal, [4e9], 4e-9, 14e-9)


def test_dbm_to_peak():
    # -30 dBm available from 50 ohm is 1 uW, 7.07 mV rms across a matched load, 20 mV peak EMF
    assert measure.dbm_to_peak(-30) == pytest.approx(0.02)
    assert measure.dbm_to_peak(-40) == pytest.approx(0.02 / math.sqrt(10))


def test_rejection_is_off_over_on():
    assert measure.rejection_db(0.1, 0.001) == pytest.approx(40.0)
    assert measure.rejection_db(0.001, 0.1) == pytest.approx(-40.0)
    with pytest.raises(MeasureError):
        measure.rejection_db(0.1, 0.0)
    with pytest.raises(MeasureError):
        measure.rejection_db(float("nan"), 0.1)


def test_gain_is_twice_the_tone_over_the_emf():
    # a matched source puts half its EMF on the input, so an output tone of half the EMF is 0 dB
    assert measure.gain_db(0.01, 0.02) == pytest.approx(0.0)
    assert measure.gain_db(0.1, 0.02) == pytest.approx(20.0)
    assert measure.gain_db(0.02, 0.1) == pytest.approx(20 * math.log10(0.4))
    with pytest.raises(MeasureError):
        measure.gain_db(0.0, 0.02)


def test_supply_power_sign():
    # 8 mA out of the positive node reads -8 mA in ngspice
    assert measure.supply_power(-8e-3, 1.2) == pytest.approx(9.6e-3)
    assert measure.supply_power(8e-3, 1.2) == pytest.approx(-9.6e-3)


def test_rising_edge():
    time = np.linspace(0, 100e-9, 1001)
    en = 1.2 * np.clip((time - 20e-9) / 1e-9, 0, 1)
    assert measure.rising_edge(time, en) == pytest.approx(20.5e-9)
    assert measure.rising_edge(time, 0.3 + en) == pytest.approx(20.5e-9)


@pytest.mark.parametrize("fault", ["falling", "flat", "twice", "ragged", "nan"])
def test_rising_edge_refuses(fault):
    time = np.linspace(0, 100e-9, 1001)
    en = 1.2 * np.clip((time - 20e-9) / 1e-9, 0, 1)
    if fault == "falling":
        en = 1.2 - en
    if fault == "flat":
        en = np.full_like(time, 1.2)
    if fault == "twice":
        en = en - 1.2 * np.clip((time - 50e-9) / 1e-9, 0, 1) + 1.2 * np.clip((time - 70e-9) / 1e-9, 0, 1)
    if fault == "ragged":
        time = time[:-1]
    if fault == "nan":
        en = np.where(time > 60e-9, np.nan, en)
    with pytest.raises(MeasureError):
        measure.rising_edge(time, en)


def test_largest_swing_of_a_ring():
    time = np.arange(0, 200e-9, 1 / 48e9)
    ring = -0.6 + 0.2 * np.cos(2 * np.pi * 6e9 * time) * ((time > 50e-9) & (time < 80e-9))
    assert measure.largest_swing(time, ring, 20e-9, 1e-9) == pytest.approx(0.4, rel=1e-6)

    # the ring before the start does not count
    assert measure.largest_swing(time, ring, 90e-9, 1e-9) == pytest.approx(0.0, abs=1e-12)


def test_largest_swing_leaves_out_a_slow_shift():
    # 20 mV of shift with 30 ns: the steepest 1 ns span holds 20 mV (1 - exp(-1/30))
    time = np.arange(0, 300e-9, 10e-12)
    shift = -0.6 + 0.02 * (1 - np.exp(-np.clip(time - 20e-9, 0, None) / 30e-9))
    swing = measure.largest_swing(time, shift, 10e-9, 1e-9)
    assert swing == pytest.approx(0.02 * (1 - math.exp(-1 / 30)), rel=1e-3)
    assert measure.largest_swing(time, shift, 10e-9, 2e-9) == pytest.approx(0.02 * (1 - math.exp(-2 / 30)), rel=1e-3)


@pytest.mark.parametrize("order", [(0.1, 0.3), (0.3, 0.1)])
def test_largest_swing_picks_the_larger_burst_in_either_order(order):
    time = np.arange(0, 200e-9, 1 / 48e9)
    first = (time > 40e-9) & (time < 60e-9)
    second = (time > 120e-9) & (time < 140e-9)
    ring = np.cos(2 * np.pi * 6e9 * time) * (order[0] * first + order[1] * second)
    assert measure.largest_swing(time, ring, 20e-9, 1e-9) == pytest.approx(0.6, rel=1e-6)


def test_largest_swing_bad_input():
    time = np.arange(0, 100e-9, 10e-12)
    signal = np.sin(2 * np.pi * 6e9 * time)
    with pytest.raises(MeasureError):
        measure.largest_swing(time, signal, 99.5e-9, 1e-9)
    with pytest.raises(MeasureError):
        measure.largest_swing(time[:-1], signal, 10e-9, 1e-9)
    with pytest.raises(MeasureError):
        measure.largest_swing(time, np.where(time > 50e-9, np.inf, signal), 10e-9, 1e-9)


def approach(time, final, tau, start, overshoot):
    after = np.clip(time - start, 0, None)
    return np.where(time < start, 0.0, final * (1 + overshoot * np.exp(-after / tau)))


@pytest.mark.parametrize("overshoot", [-1.0, 3.0])
def test_band_settle_time_known_approach(overshoot):
    # from zero or from four times the final value, the 1 % band is reached after tau ln(|overshoot| / 0.01)
    time = np.arange(0, 2e-6, 0.1e-9)
    current = approach(time, 1.7e-3, 50e-9, 30e-9, overshoot)
    settle = measure.band_settle_time(time, current, 20e-9, 1.7e-3)
    assert settle == pytest.approx(10e-9 + 50e-9 * math.log(abs(overshoot) / 0.01), abs=0.2e-9)

    slower = approach(time, 1.7e-3, 100e-9, 30e-9, overshoot)
    slower_settle = measure.band_settle_time(time, slower, 20e-9, 1.7e-3)
    assert slower_settle - 10e-9 == pytest.approx(2 * (settle - 10e-9), rel=1e-3)

    # a 2 % band is reached sooner by tau ln 2
    assert measure.band_settle_time(time, current, 20e-9, 1.7e-3, 0.02) == pytest.approx(settle - 50e-9 * math.log(2), abs=0.2e-9)


def test_band_settle_time_never():
    time = np.arange(0, 2e-6, 0.1e-9)
    current = approach(time, 1.7e-3, 50e-9, 30e-9, -1.0)

    # a final value off by 2 % or of the wrong sign is never reached
    assert measure.band_settle_time(time, current, 20e-9, 1.02 * 1.7e-3) is None
    assert measure.band_settle_time(time, current, 20e-9, -1.7e-3) is None

    # a ripple of 5 % that never dies out ends inside the band, and only the quiet span refuses it
    ripple = current * (1 + 0.05 * np.sin(2 * np.pi * 20e6 * time))
    assert measure.band_settle_time(time, ripple, 20e-9, 1.7e-3) > 1.9e-6
    assert measure.band_settle_time(time, ripple, 20e-9, 1.7e-3, quiet=100e-9) is None
    assert measure.band_settle_time(time, current, 20e-9, 1.7e-3, quiet=100e-9) == pytest.approx(
        measure.band_settle_time(time, current, 20e-9, 1.7e-3)
    )

    # inside the band from the start
    assert measure.band_settle_time(time, np.full_like(time, 1.7e-3), 20e-9, 1.7e-3) == 0.0


def test_band_settle_time_bad_input():
    time = np.arange(0, 2e-6, 0.1e-9)
    current = approach(time, 1.7e-3, 50e-9, 30e-9, -1.0)
    with pytest.raises(MeasureError):
        measure.band_settle_time(time, current, 20e-9, 0.0)
    with pytest.raises(MeasureError):
        measure.band_settle_time(time, current, 20e-9, float("nan"))
    with pytest.raises(MeasureError):
        measure.band_settle_time(time, current, 3e-6, 1.7e-3)
    with pytest.raises(MeasureError):
        measure.band_settle_time(time[::-1], current, 20e-9, 1.7e-3)
