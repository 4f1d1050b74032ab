import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gienotch import bench, measure, procedure, spice

CASES = Path(__file__).parent / "cases"

# the test notch: 2 nH with 0.4 pF plus 2 fF a cap code, 1 ohm at dac code 40
INDUCTANCE = 2e-9


def capacitance(code):
    return 0.4e-12 + 2e-15 * code


def deck(sources=("vsrc emf 0 dc 0 ac 1",)):
    return spice.deck_lines(CASES / "header.spice", CASES / "cells.spice", chain=CASES / "chain_rlc.sp", sources=sources)


@pytest.fixture
def reader():
    reader = spice.Reader(deck())
    yield reader
    reader.close()


def test_deck_resolves_the_chain_includes():
    lines = deck()
    assert lines[0].startswith("*")
    assert f".include {(CASES / 'notch_rlc.sp').resolve()}" in lines
    assert lines[-2:] == ["vsrc emf 0 dc 0 ac 1", ".end"]


def test_deck_with_a_missing_include(tmp_path):
    chain = tmp_path / "chain.sp"
    chain.write_text("* chain\n.include ../circuits/none.sp\n")
    with pytest.raises(FileNotFoundError):
        spice.deck_lines(CASES / "header.spice", CASES / "cells.spice", chain=chain)


@pytest.mark.parametrize("cap_code", [0, 16, 31])
def test_trim_on_the_test_notch(reader, cap_code):
    result = procedure.trim(reader, cap_code)
    centre = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance(cap_code)))
    assert result.centre == pytest.approx(centre, rel=2e-5)
    assert result.working_code == 40
    assert result.depth_db == pytest.approx(20 * math.log10(51), abs=0.05)
    assert reader.check_repeat() < spice.REPEAT_TOLERANCE


def test_codes_reach_the_unit_sources(reader):
    # 0.5 ohm a code away from 40, against the 50 ohm source, at the code-0 centre
    centre = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance(0)))
    for code, ohms in ((40, 1.0), (32, 5.0), (63, 12.5), (0, 21.0)):
        assert abs(reader.point(0, code, True, centre)) == pytest.approx(ohms / (ohms + 50), rel=1e-3)
    assert abs(reader.point(0, 40, False, centre)) == pytest.approx(1, rel=1e-3)


def test_operating_point(reader):
    values = reader.operating_point(16, 40, True, ["v(vdd)", "i(vsup)", "v(c4)"])
    assert values["v(vdd)"] == pytest.approx(1.2)
    assert values["v(c4)"] == pytest.approx(1.2)
    assert values["i(vsup)"] == pytest.approx(0, abs=1e-12)


def test_repeat_fails_on_another_circuit(reader):
    reader.sweep(0, 32, True, procedure.SWEEP)
    reader.alter("l.xdut.lnotch = 2.01n")
    with pytest.raises(spice.RepeatError):
        reader.check_repeat()


def test_repeat_needs_a_first_reading(reader):
    with pytest.raises(spice.SimulationError):
        reader.check_repeat()


def test_uneven_grid_is_refused(reader):
    with pytest.raises(ValueError):
        reader.sweep(0, 32, True, [5e9, 5.1e9, 5.3e9])


def test_transient_tone():
    sources = ("vsrc emf tone dc 0 ac 1 sin(0 0.1 4e9)", "vblk tone 0 dc 0 sin(0 0 5e9)")
    reader = spice.Reader(deck(sources))
    centre = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance(0)))
    reader.alter(f"@vblk[sin] = [ 0 0.2 {centre:.6e} ]")
    run = reader.transient(0, 40, True, 5e-12, 6e-9, ["v(bufout)"], max_step=5e-12)
    assert run["time"][-1] == pytest.approx(6e-9)
    assert run["v(bufout)"].size == run["time"].size
    assert np.max(np.abs(run["v(bufout)"])) < 0.3
    reader.close()


def test_failed_analysis_raises():
    reader = spice.Reader(deck(("vsrc emf 0 dc 0 ac 1", "vshort emf 0 dc 1")))
    with pytest.raises(spice.SimulationError):
        reader.sweep(0, 32, True, procedure.SWEEP)
    with pytest.raises(spice.SimulationError):
        reader.operating_point(0, 32, True, ["v(vdd)"])
    reader.close()


def test_unknown_vector_raises(reader):
    with pytest.raises(spice.SimulationError):
        reader.operating_point(0, 32, True, ["v(nowhere)"])


def test_bad_code_raises(reader):
    with pytest.raises(ValueError):
        reader.sweep(32, 0, True, procedure.SWEEP)
    with pytest.raises(ValueError):
        reader.sweep(0, 64, True, procedure.SWEEP)


def test_library_from_the_loader(monkeypatch):
    monkeypatch.delenv("NGSPICE_LIBRARY", raising=False)
    assert "ngspice" in spice.library_path()
    with pytest.raises(spice.SimulationError, match="NGSPICE_LIBRARY"):
        spice.library_path("nosuchspice")


def test_library_override(monkeypatch, tmp_path):
    monkeypatch.setenv("NGSPICE_LIBRARY", str(tmp_path / "libnosuchspice.so"))
    assert spice.library_path() == str(tmp_path / "libnosuchspice.so")
    with pytest.raises(spice.SimulationError, match="libnosuchspice"):
        spice.load_library(spice.library_path())


def test_output_currents_of_the_test_dac():
    text = (CASES / "dac_cells.spice").read_text()
    names = spice.output_currents(text, "test_dac", "xdut.xnotch.xdac")
    assert names == [
        "@n.xdut.xnotch.xdac.xfix0.nsg13_lv_nmos[ids]",
        "@n.xdut.xnotch.xdac.xfix1.nsg13_lv_nmos[ids]",
        "@n.xdut.xnotch.xdac.xu0.xsw.nsg13_lv_nmos[ids]",
    ]


def test_output_currents_with_sources_on_the_port():
    # an extracted netlist may name either end of a symmetric switch its drain
    names = spice.output_currents((CASES / "dac_cells.spice").read_text(), "source_dac", "xdac")
    assert names == ["@n.xdac.xn.nsg13_lv_nmos[ids]", "@n.xdac.xm.nsg13_lv_nmos[ids]"]


@pytest.mark.parametrize(
    "cell, message",
    [("pmos_dac", "drain"), ("resistor_dac", "xr"), ("empty_dac", "no NMOS"), ("no_dac", "no subcircuit")],
)
def test_output_currents_refused(cell, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.output_currents((CASES / "dac_cells.spice").read_text(), cell, "xdac")


@pytest.mark.parametrize("text", ["", ".subckt dac tail\nxn tail a b c sg13_lv_nmos\n", ".ends dac\n", "xn tail a b c sg13_lv_nmos\n"])
def test_output_currents_garbled(text):
    with pytest.raises(spice.SimulationError):
        spice.output_currents(text, "dac", "xdac")


def test_output_currents_of_the_chain_dac():
    names = spice.output_currents((spice.PROJECT / "circuits" / "notch_dac.sp").read_text(), "notch_dac", "xdut.xnotch.xdac")
    assert len(names) == 95
    assert all(re.fullmatch(r"@n\.xdut\.xnotch\.xdac(\.x\w+)+\.nsg13_lv_nmos\[ids\]", name) for name in names)


def test_output_currents_command(tmp_path, capsys):
    cases = str(CASES / "dac_cells.spice")
    assert spice.main([cases, "test_dac", "xdac"]) == 0
    assert capsys.readouterr().out.split() == [
        "@n.xdac.xfix0.nsg13_lv_nmos[ids]", "@n.xdac.xfix1.nsg13_lv_nmos[ids]", "@n.xdac.xu0.xsw.nsg13_lv_nmos[ids]"
    ]
    assert spice.main([cases, "empty_dac", "xdac"]) == 1
    output = capsys.readouterr()
    assert not output.out and output.err.startswith("Error:")
    assert spice.main([str(tmp_path / "none.spice"), "test_dac", "xdac"]) == 1
    assert spice.main([cases, "test_dac", "xdac", "names"]) == 2
    assert spice.main([]) == 2


def source_line():
    lines = [line for line in (spice.CHAIN.parent / "board.sp").read_text().splitlines() if re.match(r"rsrc\s", line, re.IGNORECASE)]
    assert len(lines) == 1, "the chain needs exactly one source resistor rsrc"
    return lines[0]


@pytest.mark.parametrize("celsius", [-20, 85])
def test_noise_figure_of_a_known_network(tmp_path, celsius):
    # the chain's own source resistor in front of a resistor network at the circuit temperature
    title, body = (CASES / "noise_network.sp").read_text().split("\n", 1)
    (tmp_path / "deck.sp").write_text(f"{title}\n.temp {celsius}\n{source_line()}\n{body}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr[-400:]

    (block,) = measure.read_wrdata(tmp_path / "noise.txt")
    kelvin = celsius + 273.15
    expected = 10 * math.log10(1 + kelvin / 290 * 81.25 / 50)
    assert measure.mean_noise_figure_db(block.scale, block["inoise_spectrum"]) == pytest.approx(expected, abs=0.01)


def test_supply_power_is_positive_for_a_load():
    # 1.2 V across 1.2 kohm draws 1 mA from vsup
    reader = spice.Reader(deck(("vsrc emf 0 dc 0 ac 1", "rdrain vdd 0 1.2k")))
    assert bench.supply_power(reader, 16, 40) == pytest.approx(1.2e-3, rel=1e-6)
    reader.close()


# the noise chain's shunts at 27 C: 200 ohm in the lna's load, 100 ohm in the tank and 400 ohm in the dac, the
# last two only with en high
NOISE_CHAIN = CASES / "chain_noise.sp"
NOISE_GRID = np.linspace(3.1e9, 4.8e9, 18)


def shunt_figure_db(*ohms):
    return 10 * math.log10(1 + 300.15 / 290 * 50 * sum(1 / value for value in ohms))


@pytest.fixture
def noise_reader():
    reader = spice.Reader(spice.deck_lines(CASES / "header.spice", CASES / "cells.spice", chain=NOISE_CHAIN))
    yield reader
    reader.close()


# notch_field: the residual is 1 ohm at 27 C and 2 ohm at 85 C, and the dac code is read against 1.2 V
HOT = spice.Condition.of(85, vdd=1.2, vddb=1.2)
ROOM = spice.Condition.of(27, vdd=1.2, vddb=1.2)


@pytest.fixture
def field_reader():
    lines = spice.deck_lines(CASES / "header.spice", CASES / "cells.spice", chain=CASES / "chain_field.sp")
    reader = spice.Reader(lines, condition=ROOM)
    yield reader
    reader.close()


def test_noise_parts_of_the_noise_chain(noise_reader):
    noise_reader.set_codes(17, 40, True)
    inoise, pairs = noise_reader.noise_parts("v(bufout)", "vsrc", NOISE_GRID)
    assert inoise.size == NOISE_GRID.size
    assert measure.mean_noise_figure_db(NOISE_GRID, inoise) == pytest.approx(shunt_figure_db(200, 100, 400), abs=1e-3)

    # every shunt sees the same transfer, so the integrated output noise splits as the conductances
    values = dict(pairs)
    total = values["onoise_total"]
    assert values["onoise_total_r.xdut.xnotch.xtank.rt"] ** 2 / total**2 == pytest.approx(4 / 7, rel=1e-4)
    assert values["onoise_total_r.xdut.xlna.xrl.r1"] ** 2 / total**2 == pytest.approx(2 / 7, rel=1e-4)
    assert not any(name.startswith("inoise") for name in values)

    noise_reader.set_codes(17, 40, False)
    inoise, pairs = noise_reader.noise_parts("v(bufout)", "vsrc", NOISE_GRID)
    assert measure.mean_noise_figure_db(NOISE_GRID, inoise) == pytest.approx(shunt_figure_db(200), abs=1e-3)
    assert dict(pairs)["onoise_total_r.xdut.xnotch.xtank.rt"] < 1e-9 * total


def test_noise_parts_leave_later_readings_intact(noise_reader):
    first = noise_reader.sweep(17, 40, True, procedure.SWEEP)
    noise_reader.noise_parts("v(bufout)", "vsrc", NOISE_GRID)
    assert noise_reader.check_repeat() < spice.REPEAT_TOLERANCE
    assert np.allclose(noise_reader.sweep(17, 40, True, procedure.SWEEP), first)


@pytest.mark.parametrize(
    "output, source, vector",
    [("v(bufout)", "vnone", "inoise_spectrum"), ("v(nowhere)", "vsrc", "inoise_spectrum"), ("v(bufout)", "vsrc", "nothing")],
)
def test_noise_parts_refused(noise_reader, output, source, vector):
    with pytest.raises(spice.SimulationError):
        noise_reader.noise_parts(output, source, NOISE_GRID, vector)


def field_output(ohms):
    return ohms / (ohms + 50)


def test_move_sets_the_codes_again(field_reader):
    centre = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance(0)))
    assert abs(field_reader.point(0, 30, True, centre)) == pytest.approx(field_output(1 + 5 + 2e-3), rel=1e-4)

    # reset restores the deck's cap code 16 and dac code 32, which would read far off here
    field_reader.move(HOT)
    assert field_reader.state is None
    assert abs(field_reader.point(0, 30, True, centre)) == pytest.approx(field_output(2 + 5 + 2e-3), rel=1e-4)
    assert field_reader.condition == HOT


def test_move_of_the_supply_alone_keeps_the_temperature(field_reader):
    centre = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance(0)))
    field_reader.move(HOT)
    field_reader.move(spice.Condition.of(85, vdd=1.08))
    assert field_reader.condition == spice.Condition.of(85, vdd=1.08, vddb=1.2)

    # 40 reads as 36 at 1.08 V
    assert abs(field_reader.point(0, 40, True, centre)) == pytest.approx(field_output(2 + 2 + 2e-3), rel=1e-4)
    assert field_reader.operating_point(0, 40, True, ["v(vdd)", "v(c4)", "v(d5)"]) == pytest.approx(
        {"v(vdd)": 1.08, "v(c4)": 0, "v(d5)": 1.08}
    )


def test_repeat_returns_to_the_first_condition(field_reader):
    field_reader.sweep(0, 32, True, procedure.SWEEP)
    field_reader.move(HOT)
    field_reader.sweep(0, 32, True, procedure.SWEEP)
    assert field_reader.check_repeat() < 1e-12
    assert field_reader.condition == ROOM


def test_repeat_fails_where_the_first_condition_is_unknown():
    reader = spice.Reader(spice.deck_lines(CASES / "header.spice", CASES / "cells.spice", chain=CASES / "chain_field.sp"))
    reader.sweep(0, 32, True, procedure.SWEEP)
    reader.move(HOT)
    with pytest.raises(spice.SimulationError, match="before the reader knew its condition"):
        reader.check_repeat()
    reader.close()


def test_reading_at_another_temperature_fails(field_reader):
    field_reader.move(HOT)
    field_reader.engine.command("option temp=50")
    with pytest.raises(spice.SimulationError, match="reported 50 C, not the 85 C"):
        field_reader.point(0, 40, True, 5.6e9)


def test_move_of_an_unknown_parameter_fails(field_reader):
    with pytest.raises(spice.SimulationError, match="nosuch"):
        field_reader.move(spice.Condition.of(85, nosuch=1.0))
