import os
import re
import subprocess
from pathlib import Path

import pytest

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
