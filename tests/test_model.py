import math

import numpy as np
import pytest

from gienotch import blocks, model, procedure
from gienotch.model import ModelError
from gienotch.spice import SimulationError

GRID = np.linspace(3.0e9, 7.0e9, 101)
INDUCTANCE = 1.7e-9
Z_X = 33.0


def series_matrix(admittance):
    """Two-port of one admittance between a and b."""
    return np.array([[admittance, -admittance], [-admittance, admittance]])


def coil(quality=5.0, inductance=INDUCTANCE):
    return model.Coil(GRID, np.full(GRID.size, inductance), np.full(GRID.size, quality))


def current_divider_lna():
    """An LNA whose output is the share of a 1 A/V current at x that passes Z_x: v_out/emf = Z_n / (Z_n + Z_x)."""
    ones = np.ones(GRID.size, dtype=complex)
    return model.Lna(GRID, ones, ones, Z_X * ones, Z_X * ones)


def rlc_model(capacitance, quality=5.0, working=None, cap_code=5):
    """Bank of one capacitance per cap code; at cap_code the pair cancels the coils' loss at the working code."""
    omega = 2 * np.pi * GRID
    steps = 1 + 0.01 * np.arange(32)
    conductance = np.zeros((64, GRID.size))
    if working is not None:
        # G across C gives the loop G / (G^2 + B^2), so G solves r G^2 + G + r B^2 = 0 to remove r of the coils' loss
        susceptance = omega * capacitance * steps[cap_code]
        for code in range(1, 64):
            removed = 2 * omega * INDUCTANCE / quality * code / working
            conductance[code] = (-1 + np.sqrt(1 - 4 * (removed * susceptance) ** 2)) / (2 * removed)
    bank = np.array([series_matrix(1j * omega * capacitance * step + conductance[32]) for step in steps])
    pair = np.array([series_matrix(conductance[code] - conductance[32] + 0j) for code in range(64)])
    off = series_matrix(1j * omega * 1e-15)
    tank = model.Tank(GRID, bank, pair, off, 0.0, 0.0)
    dac = model.Dac(np.linspace(0.5e-3, 1.5e-3, 64))
    return model.Model(coil(quality), coil(quality), tank, dac, current_divider_lna())


def test_series_rlc_centre_and_residual():
    capacitance = 0.25e-12
    notch = rlc_model(capacitance, quality=20.0)
    centre = 1 / (2 * math.pi * math.sqrt(2 * INDUCTANCE * capacitance))
    assert notch.resonance(0, 32, centre) == pytest.approx(centre, rel=1e-9)
    assert notch.resonance(0, 32, 5e9) == pytest.approx(centre, rel=1e-9)

    impedance = notch.notch_impedance(np.array([centre]), 0, 32, True)[0]
    assert impedance.imag == pytest.approx(0, abs=1e-6 * abs(impedance))
    resistance, share = notch.residual(centre, 0, 32)
    assert resistance == pytest.approx(2 * 2 * math.pi * centre * INDUCTANCE / 20.0, rel=1e-6)
    assert share == pytest.approx(resistance / Z_X, rel=1e-9)

    # with little loss the dip of on/off sits on the series resonance
    found, reason = procedure.midscale_centre(model.Reader(rlc_model(capacitance, quality=1000.0)), 0)
    assert reason is None
    assert found == pytest.approx(centre, rel=1e-4)


def test_bank_steps_lower_the_centre():
    notch = rlc_model(0.25e-12, quality=20.0)
    reader = model.Reader(notch)
    low, _ = procedure.midscale_centre(reader, 0)
    high, _ = procedure.midscale_centre(reader, 31)
    assert high == pytest.approx(low / math.sqrt(1.31), rel=5e-4)


def test_output_is_the_current_share_past_the_notch():
    notch = rlc_model(0.25e-12)
    frequencies = np.array([5.0e9, 5.5e9])
    z_notch = notch.notch_impedance(frequencies, 3, 32, True)
    np.testing.assert_allclose(notch.output(frequencies, 3, 32, True), z_notch / (z_notch + Z_X), rtol=1e-12)


def test_tank_port_b_returns_through_l2():
    """A tank that shorts a to b leaves L1 and L2 in series."""
    notch = rlc_model(0.25e-12)
    notch.tank.bank[:] = series_matrix(np.full(GRID.size, 1e6 + 0j))
    frequencies = np.array([5.0e9])
    expected = notch.l1.impedance(frequencies) + notch.l2.impedance(frequencies)
    np.testing.assert_allclose(notch.notch_impedance(frequencies, 0, 32, True), expected, rtol=1e-5)


@pytest.mark.parametrize("working", [24, 40, 55])
def test_procedure_on_the_model_finds_the_cancelling_code(working):
    notch = rlc_model(0.25e-12, quality=20.0, working=working)
    result = procedure.trim(model.Reader(notch), 5)
    assert result.found
    assert result.working_code == working
    assert result.depth_db > 25


def test_fast_mode_on_the_model_from_both_sides():
    for working in (26, 58):
        notch = rlc_model(0.25e-12, quality=20.0, working=working, cap_code=20)
        full = procedure.trim(model.Reader(notch), 20)
        quick = procedure.fast_trim(model.Reader(notch), 20)
        assert full.found and quick.found
        assert abs(quick.working_code - full.working_code) <= 1


def test_a_pair_too_weak_leaves_the_code_on_the_dac_edge():
    notch = rlc_model(0.25e-12, quality=20.0, working=120)
    result = procedure.trim(model.Reader(notch), 5)
    assert not result.found
    assert "63" in result.reason


def test_prediction_covers_every_code_pair():
    notch = rlc_model(0.25e-12, quality=20.0, working=40)
    prediction = model.predict(notch)
    assert prediction.codes_found == 32
    assert prediction.centres.shape == (32, 64)
    assert np.all(np.isfinite(prediction.depths))
    assert prediction.trims[5].working_code == 40
    # the tester's reading is smallest at the working code
    for trim in prediction.trims:
        assert int(np.argmin(prediction.outputs[trim.cap_code])) == trim.working_code
    # at midscale the dip sits on the trim centre, so both depths agree; away from it the own centre is deeper
    trim = prediction.trims[5]
    assert prediction.centres[5, 32] == pytest.approx(trim.centre, rel=1e-12)
    assert prediction.own_depths[5, 32] == pytest.approx(prediction.depths[5, 32], abs=1e-9)
    assert np.all(prediction.own_depths[5] >= prediction.depths[5] - 1e-6)


def divider_noise(band, current, notch_open):
    """LNA noise of one current at x, as the input device's drain noise: v_o = i, v_x = Z_X i."""
    power = current**2
    lna = model.LnaNoise(band, np.full(band.size, power), np.full(band.size, Z_X**2 * power), np.full(band.size, Z_X * power + 0j))
    return lna


def test_noise_factors_of_known_sources():
    notch = rlc_model(0.25e-12)
    band = np.linspace(4.3e9, 4.8e9, 6)
    source = 4 * model.BOLTZMANN * model.NOISE_TEMPERATURE * model.SOURCE_OHMS
    z_notch = notch.notch_impedance(band, 16, 32, True)

    # a current at x shares the signal's path, so its noise factor is the same whatever the notch; here 1
    # the notch's short-circuit noise is half the source's, so it adds 0.5
    lna = divider_noise(band, math.sqrt(source), None)
    notch.noise = model.Noise(lna, np.sqrt(0.5 * source) * np.abs(z_notch), z_notch, 16, 32)
    lna_factor, notch_factor = notch.noise_factors(16, 32)
    np.testing.assert_allclose(lna_factor, 1.0, rtol=1e-9)
    np.testing.assert_allclose(notch_factor, 0.5, rtol=1e-9)


def test_noise_at_the_output_alone_grows_as_the_notch_takes_the_signal():
    notch = rlc_model(0.25e-12)
    band = np.linspace(4.3e9, 4.8e9, 6)
    source = 4 * model.BOLTZMANN * model.NOISE_TEMPERATURE * model.SOURCE_OHMS
    z_notch = notch.notch_impedance(band, 16, 32, True)
    share = np.abs(z_notch / (z_notch + Z_X)) ** 2

    # noise at the output with no share at x is not divided, so against the divided signal it rises by 1/share
    lna = model.LnaNoise(band, np.full(band.size, source), np.zeros(band.size), np.zeros(band.size, dtype=complex))
    notch.noise = model.Noise(lna, np.full(band.size, 1e-30), z_notch, 16, 32)
    lna_factor, _ = notch.noise_factors(16, 32)
    np.testing.assert_allclose(lna_factor, 1 / share, rtol=1e-9)
    assert np.all(share < 0.9)


def test_lna_noise_terms_are_solved_from_four_ends():
    notch = rlc_model(0.25e-12)
    band = np.linspace(3.1e9, 4.8e9, 5)
    truth = model.LnaNoise(band, np.full(band.size, 4e-18), np.full(band.size, 9e-16), np.full(band.size, 2e-17 - 3e-17j))
    ends = [np.inf, 1e-3 + 1 / (2j * np.pi * band * 100e-12), 20 + 1 / (2j * np.pi * band * 100e-12), 1 / (2j * np.pi * band * 0.3e-12)]
    spectra = [np.sqrt(truth.density(notch.lna, end)) for end in ends]
    solved = model.lna_noise(notch.lna, band, ends, spectra)
    np.testing.assert_allclose(solved.open, truth.open, rtol=1e-6)
    np.testing.assert_allclose(solved.x, truth.x, rtol=1e-6)
    np.testing.assert_allclose(solved.cross, truth.cross, rtol=1e-6)
    with pytest.raises(ModelError):
        model.lna_noise(notch.lna, band, ends[:3], spectra[:3])
    with pytest.raises(ModelError):
        model.lna_noise(notch.lna, band, ends, spectra[:3] + [np.full(band.size, np.nan)])


def test_noise_of_other_codes_is_refused():
    notch = rlc_model(0.25e-12)
    band = np.linspace(4.3e9, 4.8e9, 6)
    z_notch = notch.notch_impedance(band, 16, 32, True)
    notch.noise = model.Noise(divider_noise(band, 1e-9, None), np.full(band.size, 1e-9), z_notch, 16, 32)
    with pytest.raises(ModelError):
        notch.noise_factors(31, 43)
    with pytest.raises(ModelError):
        model.Noise(None, np.full(band.size, 1e-9), z_notch, 16, 32)


def test_notch_off_uses_the_lna_without_the_draw():
    notch = rlc_model(0.25e-12)
    halved = model.Lna(GRID, 0.5 * notch.lna.gain, 0.5 * notch.lna.injection, notch.lna.x_gain, notch.lna.z_x)
    frequencies = np.array([5.0e9])
    on = notch.output(frequencies, 0, 32, True)
    off = notch.output(frequencies, 0, 32, False)
    shifted = model.Model(notch.l1, notch.l2, notch.tank, notch.dac, notch.lna, halved)
    np.testing.assert_allclose(shifted.output(frequencies, 0, 32, True), on, rtol=1e-12)
    np.testing.assert_allclose(shifted.output(frequencies, 0, 32, False), 0.5 * off, rtol=1e-12)


def test_coil_from_impedance():
    omega = 2 * np.pi * GRID
    impedance = omega * INDUCTANCE / 5 + 1j * omega * INDUCTANCE
    result = model.Coil.from_impedance(GRID, impedance)
    np.testing.assert_allclose(result.inductance, INDUCTANCE, rtol=1e-12)
    np.testing.assert_allclose(result.quality, 5, rtol=1e-12)


@pytest.mark.parametrize(
    "inductance, quality",
    [
        (None, np.full(101, 5.0)),
        (np.full(100, INDUCTANCE), np.full(101, 5.0)),
        (np.full(101, INDUCTANCE), np.full(101, np.nan)),
        (np.full(101, -INDUCTANCE), np.full(101, 5.0)),
        (np.full(101, INDUCTANCE), np.zeros(101)),
    ],
)
def test_garbled_coil_figures_fail(inductance, quality):
    with pytest.raises(ModelError):
        model.Coil(GRID, inductance, quality)


def test_garbled_tank_and_dac_figures_fail():
    notch = rlc_model(0.25e-12)
    tank = notch.tank
    with pytest.raises(ModelError):
        model.Tank(GRID, tank.bank[:31], tank.pair, tank.off, 0.0, 0.0)
    bank = tank.bank.copy()
    bank[4, 0, 1, 7] = np.nan
    with pytest.raises(ModelError):
        model.Tank(GRID, bank, tank.pair, tank.off, 0.0, 0.0)
    with pytest.raises(ModelError):
        model.Tank(GRID, tank.bank, tank.pair, tank.off, float("nan"), 0.0)
    with pytest.raises(ModelError):
        model.Dac(np.linspace(0.5e-3, 1.5e-3, 63))
    with pytest.raises(ModelError):
        model.Dac(np.r_[0.0, np.linspace(0.5e-3, 1.5e-3, 63)])
    with pytest.raises(ModelError):
        model.Lna(GRID, np.ones(101), np.ones(101), np.ones(101), None)


def test_a_frequency_off_the_block_grid_fails():
    notch = rlc_model(0.25e-12)
    with pytest.raises(ModelError):
        notch.output(np.array([7.5e9]), 0, 32, True)
    with pytest.raises(ModelError):
        model.Coil(GRID[::-1], np.full(101, INDUCTANCE), np.full(101, 5.0))


@pytest.mark.parametrize("text, value", [("1.7n", 1.7e-9), ("10f", 10e-15), ("1meg", 1e6), ("2.5", 2.5), ("3e-3", 3e-3), ("20fF", 20e-15)])
def test_spice_numbers(text, value):
    assert blocks.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n1", "1..7n", "abc"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(SimulationError):
        blocks.spice_number(text)


def test_element_values_read_one_subcircuit(tmp_path):
    path = tmp_path / "notch.sp"
    path.write_text(
        ".subckt other x\ncwire_a x 0 99f\n.ends other\n"
        ".subckt notch x a\nxl1 x a coil l=1.7n\ncwire_a a vss 10f\n.ends notch\n"
    )
    assert blocks.element_values(path, "notch", ["xl1", "cwire_a"]) == pytest.approx({"xl1": 1.7e-9, "cwire_a": 10e-15})
    with pytest.raises(SimulationError):
        blocks.element_values(path, "notch", ["cwire_b"])


def test_the_project_circuits_give_the_model_its_wiring():
    values = blocks.circuit_values()
    assert values["xl1"] == pytest.approx(1.7e-9)
    assert set(values) == {"xl1", "xl2", "cwire_a", "cwire_b", "cwire_tail", "cwire_iref", "cwire_x", "cwire_out"}


def test_pair_against_current_is_exact_at_read_codes_and_linear_between():
    read = np.array([1e-3, 0.5e-3, 1.5e-3])
    admittances = np.array([[[2e-3 + 1j]], [[1e-3 + 0.5j]], [[3e-3 + 1.5j]]])
    result = model.pair_against_current(read, admittances, np.array([0.5e-3, 0.75e-3, 1.5e-3]))
    np.testing.assert_allclose(result[:, 0, 0], [1e-3 + 0.5j, 1.5e-3 + 0.75j, 3e-3 + 1.5j], rtol=1e-12)


def test_pair_against_current_refuses_bad_readings():
    admittances = np.ones((2, 1, 1), dtype=complex)
    with pytest.raises(ModelError):
        model.pair_against_current([1e-3, 1e-3], admittances, [1e-3])
    with pytest.raises(ModelError):
        model.pair_against_current([0.5e-3, 1e-3], admittances, [1.2e-3])
