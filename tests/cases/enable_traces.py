import math

import numpy as np

EN_AT = 20e-9
EDGE = 100e-12
STOP = 1.53e-6
RING = 6e9
BANK = -0.61
TAIL_V = 0.27
CURRENT = 1.7e-3

# eight samples a period, with the crests on samples
FINE = 1 / (8 * RING)
COARSE = 0.5e-9


def grid(ringing):
    """Time axis: coarse where the bank is quiet, fine with the crests on samples where it rings."""
    coarse = np.arange(0, STOP + COARSE / 2, COARSE)
    parts = [coarse]
    for start, stop in ringing:
        parts.append(start + np.arange(0, stop - start + FINE / 2, FINE))
    parts.append([EN_AT, EN_AT + EDGE])
    return np.unique(np.round(np.concatenate(parts), 15))


def enable_trace(envelope=None, ringing=(), current=None, bank_step=0.0, bank_tau=30e-9):
    """v(en), v(a), v(b), the tail voltage and the dac current of an enable run."""
    time = grid(ringing)
    en = 1.2 * np.clip((time - EN_AT) / EDGE, 0, 1)
    after = np.clip(time - EN_AT, 0, None)
    bank = BANK + bank_step * (1 - np.exp(-after / bank_tau))
    if envelope is not None:
        bank = bank + envelope(time) * np.cos(2 * np.pi * RING * (time - EN_AT))
    tail = np.where(time < EN_AT, 0.0, CURRENT) if current is None else current(time)
    return {
        "time": time,
        "v(en)": en,
        "v(xdut.xnotch.a)": 0.59 + bank / 2,
        "v(xdut.xnotch.b)": 0.59 - bank / 2,
        "v(xdut.xnotch.tail)": 0.54 - (0.54 - TAIL_V) * tail / CURRENT,
        "tail": tail,
    }


def approach(tau, delay=20e-9, overshoot=-1.0):
    """Dac current that leaves zero at en + delay and reaches the operating point with time constant tau.

    overshoot -1 rises from zero; a positive value starts that far above the operating point.
    """

    def current(time):
        after = np.clip(time - EN_AT - delay, 0, None)
        value = CURRENT * (1 + overshoot * np.exp(-after / tau))
        return np.where(time < EN_AT + delay, 0.0, value)

    return current


def settle_of(tau, delay=20e-9, overshoot=-1.0, band=0.01):
    """Known settle time after en of approach()."""
    return delay + tau * math.log(abs(overshoot) / band)


def burst(amplitude, rise, top, fall):
    """Envelope that grows linearly from rise to top, holds until fall and decays with 5 ns."""

    def envelope(time):
        growing = np.clip((time - rise) / (top - rise), 0, 1)
        decaying = np.exp(-np.clip(time - fall, 0, None) / 5e-9)
        return amplitude * growing * decaying

    return envelope


def growing(amplitude_end, tau, start=60e-9):
    """Envelope that grows exponentially from start and reaches amplitude_end at the end of the run."""

    def envelope(time):
        return np.where(time < start, 0.0, amplitude_end * np.exp((time - STOP) / tau))

    return envelope


def constant(amplitude, start=60e-9):
    def envelope(time):
        return np.where(time < start, 0.0, amplitude)

    return envelope


def run_log(current=CURRENT, voltage=TAIL_V):
    return f"Circuit: enable\ntail_op_ua = {current * 1e6:.6e}\ntail_op_v = {voltage:.6e}\n"
