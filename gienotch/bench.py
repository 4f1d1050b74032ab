import math
import os
import sys
import time
from pathlib import Path

from . import measure, procedure, spice
from .measure import MeasureError
from .procedure import TraceError
from .spice import SimulationError

TRIM_CODES = (0, 16, 31)
POWER_CODE = 16

# transients integrate with trap rather than the project's gear, because gear at 5 ps damps an
# undamped 6 GHz ring with a time constant near 17 ns and fills the notch, which would hide a
# failing ring and understate rejection
METHOD = "trap"

# ring kick of 20 ps through the 50 ohm source, with 10 ps steps for about 16 points a period at 6 GHz
# the run stops at 20 ns, so it can show a settle time under 18 ns only; a ring still above 10% there
# fails the row rather than reading as a pass against the 50 ns limit
KICK_VOLTS = 0.1
KICK_DELAY = 1e-9
RING_STOP = 20e-9
RING_STEP = 10e-12
RING_OFFSET = 8

# trap shifts a resonance down by (omega h)^2/12, so tones step at 2 ps to keep the notch within
# 2 MHz of the centre that .ac found. The fit window starts once the notch has settled.
TONE_HZ = 4e9
TONE_DBM = -40
BLOCKER_DBM = -30
TONE_STOP = 7e-9
TONE_WINDOW = (4e-9, 7e-9)
TONE_STEP = 2e-12

# desense steps coarser than tones, because its two bisections run twenty transients
DESENSE_HZ = 5.5e9
DESENSE_TONE_DBM = -50
DESENSE_RANGE_DBM = (-45.0, 0.0)
DESENSE_STEPS = 7
DESENSE_STOP = 8e-9
DESENSE_WINDOW = (3e-9, 8e-9)
DESENSE_STEP = 5e-12


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise SimulationError("SIGNOFF_DIR is not set")
    return Path(path)


def open_reader(name, sources=("vsrc emf 0 dc 0 ac 1",)):
    lines = spice.environment_deck(sources=sources, title=f"gienotch {name} bench")
    (folder() / f"{name}.sp").write_text("\n".join(lines) + "\n")
    log = folder() / "ngspice.log"
    log.write_text("")
    return spice.Reader(lines, log=log)


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise SimulationError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(text, flush=True)


def finish(reader):
    reader.check_repeat()
    if reader.fallbacks:
        note(f"{reader.fallbacks} operating points converged only by the transient fallback")
    reader.close()


def ring_code(working_code):
    """DAC code of the ring run; a working code too high for the offset fails the row."""
    code = working_code + RING_OFFSET
    if code > 63:
        raise TraceError(f"working code {working_code} plus {RING_OFFSET} is above 63, so the ring cannot be run there")
    return code


def settle_figure(settle, cap_code, dac_code):
    """Settle time to print; a ring that never settles within the run cannot be judged, so it fails."""
    if settle is None:
        raise TraceError(f"cap code {cap_code} at dac code {dac_code}: the ring never fell below 10% in the run")
    return settle


def trim_table(results, rejections=None):
    """Markdown table of the trimmed cap codes, with the blocker rejection where a bench measured it."""
    columns = ["Cap code", "Centre (GHz)", "Working code", "Depth (dB)"] + ["Rejection (dB)"] * (rejections is not None)
    lines = ["| " + " | ".join(columns) + " |", "|---" * len(columns) + "|"]
    for result in results:
        cells = [str(result.cap_code), "none", "none", "none"]
        if result.centre is not None:
            cells[1] = f"{result.centre / 1e9:.4f}"
        if result.found:
            cells[2:] = [str(result.working_code), f"{result.depth_db:.1f}"]
        if rejections is not None:
            rejection = rejections.get(result.cap_code)
            cells.append("none" if rejection is None else f"{rejection:.1f}")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def trim_all(reader, codes=TRIM_CODES):
    results = []
    for code in codes:
        result = procedure.trim(reader, code)
        results.append(result)
        if result.found:
            note(
                f"cap code {code}: centre {result.centre / 1e9:.4f} GHz, working code {result.working_code}, "
                f"delta estimate {result.delta_estimate:+.3f}, depth {result.depth_db:.1f} dB"
            )
        else:
            note(f"cap code {code}: no working code, {result.reason}")
    return results


def supply_power(reader, cap_code, dac_code):
    values = reader.operating_point(cap_code, dac_code, True, ["i(vsup)", "v(vdd)"])
    return measure.supply_power(values["i(vsup)"], values["v(vdd)"])


def run_trim():
    reader = open_reader("trim")
    results = trim_all(reader)

    for result in results:
        if result.centre is not None:
            figure(f"fc_c{result.cap_code}_ghz", result.centre / 1e9)
        if result.found:
            figure(f"working_code_c{result.cap_code}", result.working_code)
            figure(f"delta_estimate_c{result.cap_code}", result.delta_estimate)
            figure("depth_db", result.depth_db)
    figure("codes_found", sum(result.found for result in results))

    middle = next(result for result in results if result.cap_code == POWER_CODE)
    if middle.found:
        figure("power_mw", supply_power(reader, POWER_CODE, middle.working_code) * 1e3)
    else:
        note(f"no power figure: cap code {POWER_CODE} has no working code")

    finish(reader)
    note("\n".join(trim_table(results)))


def run_ring():
    pulse = f"pulse(0 {KICK_VOLTS} {KICK_DELAY} 5p 5p 10p 1)"
    reader = open_reader("ring", sources=(f"vsrc emf 0 dc 0 ac 1 {pulse}",))
    results = trim_all(reader)

    # every cap code must be rung at code + 8, so a missing one fails the bench after the others have run
    misses, codes = [], []
    for result in results:
        if not result.found:
            misses.append(f"cap code {result.cap_code} has no working code ({result.reason})")
            continue
        try:
            codes.append((result.cap_code, ring_code(result.working_code)))
        except TraceError as error:
            misses.append(f"cap code {result.cap_code}: {error}")

    def kick(cap_code, dac_code, enable):
        return reader.transient(cap_code, dac_code, enable, RING_STEP, RING_STOP, ["v(bufout)"], max_step=RING_STEP, method=METHOD)

    # with en low every bank switch is open and the dac is off whatever the codes, so one run of the
    # same kick holds the LNA's own response for every cap code, and it is taken out of each
    if codes:
        start = time.process_time()
        off = kick(*codes[0], False)
        for cap_code, dac_code in codes:
            on = kick(cap_code, dac_code, True)
            settle = measure.ring_settle_time(on["time"], on["v(bufout)"], off["time"], off["v(bufout)"], KICK_DELAY)
            try:
                figure("settle_ns", settle_figure(settle, cap_code, dac_code) * 1e9)
            except TraceError as error:
                misses.append(str(error))
        figure("ring_cpu_s", time.process_time() - start)

    finish(reader)
    if misses:
        raise TraceError("the ring row cannot be judged: " + "; ".join(misses))


def _tone_sources(tone_dbm, blocker_dbm, blocker_hz):
    tone = measure.dbm_to_peak(tone_dbm)
    blocker = measure.dbm_to_peak(blocker_dbm) if blocker_dbm is not None else 0
    return (
        f"vsrc emf tone dc 0 ac 1 sin(0 {tone:.6e} {TONE_HZ:.6e})",
        f"vblk tone 0 dc 0 sin(0 {blocker:.6e} {blocker_hz:.6e})",
    )


def _set_blocker(reader, dbm, frequency):
    amplitude = measure.dbm_to_peak(dbm) if dbm is not None else 0.0
    reader.alter(f"@vblk[sin] = [ 0 {amplitude:.6e} {frequency:.6e} ]")


def _tones(reader, cap_code, dac_code, enable, blocker_hz, step=TONE_STEP, stop=TONE_STOP, window=TONE_WINDOW):
    run = reader.transient(cap_code, dac_code, enable, step, stop, ["v(bufout)"], max_step=step, method=METHOD)
    return measure.tone_amplitudes(run["time"], run["v(bufout)"], [TONE_HZ, blocker_hz], *window)


def run_tones():
    reader = open_reader("tones", sources=_tone_sources(TONE_DBM, None, DESENSE_HZ))
    (result,) = trim_all(reader, (POWER_CODE,))
    if not result.found:
        raise TraceError(f"cap code {POWER_CODE} has no working code, so there is nothing to reject with")

    _set_blocker(reader, BLOCKER_DBM, result.centre)
    tone_on, blocker_on = _tones(reader, POWER_CODE, result.working_code, True, result.centre)
    tone_off, blocker_off = _tones(reader, POWER_CODE, result.working_code, False, result.centre)

    rejection = measure.rejection_db(blocker_off, blocker_on)
    figure("rejection_db", rejection)
    figure("gain_4g_db", measure.gain_db(tone_on, measure.dbm_to_peak(TONE_DBM)))
    figure("gain_4g_off_db", measure.gain_db(tone_off, measure.dbm_to_peak(TONE_DBM)))

    finish(reader)
    note("\n".join(trim_table([result], {POWER_CODE: rejection})))


def nearest_code(reader, target):
    """Cap code whose midscale centre is nearest the target; the centre falls as the code rises."""
    centres = {}

    def centre(code):
        if code not in centres:
            centres[code], reason = procedure.midscale_centre(reader, code)
            if centres[code] is None:
                raise TraceError(f"cap code {code} has no centre: {reason}")
        return centres[code]

    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        if centre(middle) > target:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda code: abs(centre(code) - target))


def desense_level(reader, cap_code, dac_code, enable):
    def gain(dbm):
        _set_blocker(reader, dbm, DESENSE_HZ)
        tone, _ = _tones(reader, cap_code, dac_code, enable, DESENSE_HZ, DESENSE_STEP, DESENSE_STOP, DESENSE_WINDOW)
        return 20 * math.log10(tone)

    reference = gain(None)
    low, high = DESENSE_RANGE_DBM
    if reference - gain(high) < 1:
        raise SimulationError(f"a blocker of {high} dBm does not desensitize by 1 dB, so the bisection has no bracket")
    if reference - gain(low) >= 1:
        raise SimulationError(f"a blocker of {low} dBm already desensitizes by 1 dB")
    for _ in range(DESENSE_STEPS):
        middle = (low + high) / 2
        if reference - gain(middle) >= 1:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def run_desense():
    reader = open_reader("desense", sources=_tone_sources(DESENSE_TONE_DBM, None, DESENSE_HZ))
    code = nearest_code(reader, DESENSE_HZ)
    (result,) = trim_all(reader, (code,))
    if not result.found:
        raise TraceError(f"cap code {code}, nearest {DESENSE_HZ / 1e9} GHz, has no working code")

    start = time.process_time()
    level_on = desense_level(reader, code, result.working_code, True)
    level_off = desense_level(reader, code, result.working_code, False)
    figure("level_on_dbm", level_on)
    figure("level_off_dbm", level_off)
    figure("improvement_db", level_on - level_off)
    figure("desense_cpu_s", time.process_time() - start)

    finish(reader)


def run_sweep():
    reader = open_reader("sweep")
    results = trim_all(reader, range(32))
    for result in results:
        if result.found:
            figure(f"working_code_c{result.cap_code}", result.working_code)
            figure(f"depth_c{result.cap_code}_db", result.depth_db)
    misses = [result.cap_code for result in results if not result.found]
    figure("codes_found", len(results) - len(misses))
    note("misses: " + (", ".join(f"cap code {code}" for code in misses) or "none"))
    finish(reader)


BENCHES = {"trim": run_trim, "ring": run_ring, "tones": run_tones, "desense": run_desense, "sweep": run_sweep}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m gienotch.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]]()
    except (SimulationError, TraceError, MeasureError, OSError) as error:
        print(f"{arguments[0]} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
