import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from gienotch import field
from gienotch.spice import Condition

CASES = Path(__file__).parent / "cases"


def run_sample(tmp_path, seed):
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice")
    osdi = sorted((models / "osdi").glob("*.osdi"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
    body = (CASES / "mismatch_draw.sp").read_text().split("\n", 1)[1]
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* mismatch draw, seed {seed}\n.lib {models}/models/cornerMOSlv.lib mos_tt_mismatch\n.option seed={seed}\n{body}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    currents = [float(value) for value in re.findall(r"nsg13_lv_nmos\[ids\] = (\S+)", done.stdout)]
    if done.returncode or len(currents) != 8:
        raise RuntimeError(f"ngspice gave {len(currents)} readings: {done.stderr[-400:]}")
    return [tuple(currents[k:k + 2]) for k in range(0, 8, 2)]


@pytest.mark.parametrize("seed", [3, 7])
def test_one_draw_serves_every_reading(tmp_path, seed):
    first, altered, widened, restored = run_sample(tmp_path, seed)
    assert altered == first
    assert widened[0] == first[0]
    assert widened[1] > first[1] * 1.2
    assert restored == first


def test_seeds_draw_different_dies(tmp_path):
    (tmp_path / "three").mkdir()
    (tmp_path / "seven").mkdir()
    assert run_sample(tmp_path / "three", 3)[0] != run_sample(tmp_path / "seven", 7)[0]


# cmim_core's own temperature coefficients
CMIM_TC1 = 3.6e-6
CMIM_TC2 = 2e-9
CMIM_SERIES = 55e-3
MOVE_HZ = 1e9


def kit_deck(folder, seed, condition):
    """tests/cases/kit_move.sp on the kit's mismatch models, loaded at one condition."""
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    osdi = sorted((models.parent / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
    title, body = (CASES / "kit_move.sp").read_text().split("\n", 1)
    sections = ["cornerMOSlv.lib mos_tt_mismatch", "cornerRES.lib res_typ_mismatch", "cornerCAP.lib cap_typ_mismatch"]
    deck = folder / f"kit_{seed}_{condition.temperature:g}_{dict(condition.params)['vdd']:g}.sp"
    deck.write_text(
        f"{title}, seed {seed}\n" + "".join(f".lib {models}/{section}\n" for section in sections)
        + f".option seed={seed}\n.temp {condition.temperature:g}\n.param vdd={dict(condition.params)['vdd']:g}\n{body}.end\n"
    )
    return deck


def kit_readings(folder, seed, conditions):
    deck = kit_deck(folder, seed, conditions[0])
    found = field.read_in_child(deck, conditions, MOVE_HZ, ["v(out)"], ["i(vmos)", "i(vres)"], timeout=300)
    return [field.values(reading) for reading in found]


def cmim_farads(output):
    """The cmim's capacitance from its divider into 100 ohm."""
    return 1 / (2j * math.pi * MOVE_HZ * (100 / output - 100 - CMIM_SERIES))


def test_a_move_inside_one_run_reads_as_a_fresh_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    room = Condition.of(27, vdd=1.2)
    ends = [Condition.of(85, vdd=1.2), Condition.of(-20, vdd=1.2), Condition.of(85, vdd=1.08), Condition.of(-20, vdd=1.32)]
    moved = kit_readings(tmp_path, 5, [room, *ends, room])

    for condition, reading in zip(ends, moved[1:]):
        (fresh,) = kit_readings(tmp_path, 5, [condition])
        for name, value in fresh.items():
            assert reading[name] == pytest.approx(value, rel=1e-9, abs=0), (condition, name)

            # every device moves, so a move that ngspice ignored would show
            assert abs(reading[name] - moved[0][name]) > 1e-4 * abs(moved[0][name]), (condition, name)

    # the same die on returning
    for name, value in moved[0].items():
        assert moved[-1][name] == pytest.approx(value, rel=1e-12, abs=0), name

    # cmim_core follows its own coefficients from 27 to 85 C
    rise = 85 - 27
    ratio = (cmim_farads(moved[1]["v(out)"]) / cmim_farads(moved[0]["v(out)"])).real
    assert ratio == pytest.approx(1 + CMIM_TC1 * rise + CMIM_TC2 * rise**2, rel=1e-7)


def test_the_move_check_sees_the_draw(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    room = Condition.of(27, vdd=1.2)
    (five,) = kit_readings(tmp_path, 5, [room])
    (six,) = kit_readings(tmp_path, 6, [room])
    for name, value in five.items():
        assert abs(six[name] - value) > 1e-4 * abs(value), name
