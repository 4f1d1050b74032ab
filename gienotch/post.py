import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError
from .procedure import TraceError, find_centre

CAP_CODES = 32
REPEAT_CENTRE_MHZ = 0.5
REPEAT_DAC_LSB = 0.1
BAND = (3.1e9, 4.8e9)


class PostError(RuntimeError):
    pass


def _one_block(path):
    blocks = measure.read_wrdata(path)
    if len(blocks) != 1:
        raise PostError(f"{path} holds {len(blocks)} blocks, expected one")
    return blocks[0]


def ac(folder):
    block = _one_block(folder / "ac.txt")
    frequency = block.scale.real
    s11, s21 = measure.s_parameters(block["v(emf)"], block["v(rfin)"], block["v(bufout)"])
    s11_db, s21_db = measure.db20(s11), measure.db20(s21)
    return {
        "s21_4g_db": measure.at_frequency(frequency, s21_db, 4e9),
        "s11_max_db": measure.band_max(frequency, s11_db, *BAND),
        "s11_3g1_db": measure.at_frequency(frequency, s11_db, BAND[0]),
        "s11_4g8_db": measure.at_frequency(frequency, s11_db, BAND[1]),
    }


def _centre_traces(path, count):
    blocks = measure.read_wrdata(path)
    if len(blocks) != count:
        raise PostError(f"{path} holds {len(blocks)} blocks, expected {count}")
    axis = blocks[0].scale.real
    for number, block in enumerate(blocks):
        if block.scale.size != axis.size or not np.allclose(block.scale.real, axis, rtol=1e-9, atol=0):
            raise PostError(f"{path} block {number + 1} has another frequency axis")
    return axis, [block["v(bufout)"] for block in blocks]


def centre(folder):
    # one notch-off trace serves every cap code, because en low opens every bank switch
    axis, on = _centre_traces(folder / "centre_on.txt", CAP_CODES + 1)
    off_axis, (off,) = _centre_traces(folder / "centre_off.txt", 1)
    if off_axis.size != axis.size or not np.allclose(off_axis, axis, rtol=1e-9, atol=0):
        raise PostError("centre_on.txt and centre_off.txt have different frequency axes")

    centres, missing = [], []
    for code in range(CAP_CODES):
        found, reason = find_centre(axis, on[code], off)
        centres.append(found)
        if found is None:
            missing.append(f"cap code {code}: {reason}")

    repeat, reason = find_centre(axis, on[CAP_CODES], off)
    if missing:
        raise PostError("no centre, so the range fails. " + ". ".join(missing))
    if repeat is None:
        raise PostError(f"the repeated cap code 0 has no centre: {reason}")
    repeat_mhz = abs(repeat - centres[0]) / 1e6
    if repeat_mhz > REPEAT_CENTRE_MHZ:
        raise PostError(f"cap code 0 read again moved by {repeat_mhz:.3f} MHz, more than {REPEAT_CENTRE_MHZ} MHz")

    centres = np.array(centres)
    return {
        "fc_low_ghz": centres.min() / 1e9,
        "fc_high_ghz": centres.max() / 1e9,
        "fc_step_max_mhz": np.max(np.abs(np.diff(centres))) / 1e6,
        "fc_low_margin_mhz": 5150 - centres.min() / 1e6,
        "fc_high_margin_mhz": centres.max() / 1e6 - 5850,
        "fc_repeat_mhz": repeat_mhz,
    }


DAC_SEQUENCE = list(range(64)) + [0]


def dac(folder):
    blocks = measure.read_wrdata(folder / "dac.txt")
    codes = np.concatenate([np.real(block["code"]) for block in blocks])
    if codes.shape != (len(DAC_SEQUENCE),) or np.any(codes != DAC_SEQUENCE):
        raise PostError(f"dac.txt holds {codes.size} readings that are not codes 0 to 63 and then 0")
    currents = np.concatenate([np.real(block["itail"]) for block in blocks])
    figures = measure.dac_figures(currents)
    if figures["repeat_lsb"] > REPEAT_DAC_LSB:
        raise PostError(f"code 0 read again moved by {figures['repeat_lsb']:.3f} LSB, more than {REPEAT_DAC_LSB} LSB")
    return figures


RING63_CODES = (0, 16, 31)
RING63_KICK = 1e-9


def ring63(folder):
    """Settle time of the ring alone at DAC code 63, each cap code against the notch off."""
    off = _one_block(folder / "ring63_off.txt")
    figures, unsettled = {}, []
    for code in RING63_CODES:
        on = _one_block(folder / f"ring63_c{code}.txt")
        settle = measure.ring_settle_time(on.scale.real, on["v(bufout)"], off.scale.real, off["v(bufout)"], RING63_KICK)
        if settle is None:
            unsettled.append(code)
        else:
            figures[f"settle_c{code}_ns"] = settle * 1e9
    if unsettled:
        raise PostError("the ring never fell below 10% at cap code " + ", ".join(map(str, unsettled)))
    figures["settle_ns"] = max(figures.values())
    return figures


def startup(folder):
    path = folder / "run.log"
    if not path.is_file():
        raise PostError(f"{path} is missing")
    pairs = measure.read_values(path.read_text())
    operating = measure.single_value(pairs, "tail_op_ua")
    end = measure.single_value(pairs, "tail_end_ua")
    return {"tail_ratio": measure.tail_ratio(operating, end)}


ENABLE_SPAN = 1e-9
ENABLE_START = 100e-9
ENABLE_RUN = 1.5e-6
ENABLE_END = 100e-9
ENABLE_END_SWING = 1e-3
ENABLE_BAND = 0.01


def _enable_run(folder, name, length):
    block = _one_block(folder / name)
    time = block.scale.real
    rise = measure.rising_edge(time, block["v(en)"])
    if time[-1] - rise < length:
        raise PostError(f"{name} ends {(time[-1] - rise) * 1e9:.0f} ns after en, not {length * 1e9:.0f} ns")
    bank = block["v(xdut.xnotch.a)"] - block["v(xdut.xnotch.b)"]
    return block, time, rise, bank


def enable(folder):
    """Bank swing and tail settling after en rises, DAC code 63 at cap code 0.

    enable_start.txt holds the first 100 ns after en at a fine step, enable_settle.txt the whole run.
    """
    path = folder / "run.log"
    if not path.is_file():
        raise PostError(f"{path} is missing")
    pairs = measure.read_values(path.read_text())
    current = measure.single_value(pairs, "tail_op_ua") * 1e-6
    voltage = measure.single_value(pairs, "tail_op_v")

    _, time, rise, bank = _enable_run(folder, "enable_start.txt", ENABLE_START)
    swing = measure.largest_swing(time, bank, rise, ENABLE_SPAN)
    block, time, rise, bank = _enable_run(folder, "enable_settle.txt", ENABLE_RUN)
    swing = max(swing, measure.largest_swing(time, bank, rise, ENABLE_SPAN))

    # a ring that has not died out by the end of the run fails, whatever its size
    end = measure.largest_swing(time, bank, time[-1] - ENABLE_END, ENABLE_SPAN)
    if end > ENABLE_END_SWING:
        raise PostError(f"the bank still swings {end * 1e3:.3g} mV in the last {ENABLE_END * 1e9:.0f} ns of the run")

    tail = block["tail"]
    settle = measure.band_settle_time(time, tail, rise, current, ENABLE_BAND, ENABLE_END)
    if settle is None:
        raise PostError(f"the tail current is not within {ENABLE_BAND:.0%} of its operating point over the last {ENABLE_END * 1e9:.0f} ns")
    voltage_settle = measure.band_settle_time(time, block["v(xdut.xnotch.tail)"], rise, voltage, ENABLE_BAND, ENABLE_END)
    if voltage_settle is None:
        raise PostError(f"the tail voltage is not within {ENABLE_BAND:.0%} of its operating point over the last {ENABLE_END * 1e9:.0f} ns")
    return {
        "swing_mv": swing * 1e3,
        "tail_settle_ns": settle * 1e9,
        "tail_peak_ratio": float(np.max(tail[time >= rise]) / current),
        "tail_voltage_settle_ns": voltage_settle * 1e9,
    }


BENCHES = {"ac": ac, "centre": centre, "dac": dac, "ring63": ring63, "startup": startup, "enable": enable}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m gienotch.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    if not os.environ.get("SIGNOFF_DIR"):
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]](Path(os.environ["SIGNOFF_DIR"]))
    except (MeasureError, TraceError, PostError) as error:
        print(f"{arguments[0]} post failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"{arguments[0]} post failed: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
