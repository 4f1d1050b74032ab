import math
import os
import sys
import time
from pathlib import Path

import numpy as np

import subprocess

from . import blocks, field, measure, model, procedure, serial, spice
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


def open_reader(name, sources=("vsrc emf 0 dc 0 ac 1",), header=None, condition=None):
    lines = spice.environment_deck(sources=sources, title=f"gienotch {name} bench", header=header)
    (folder() / f"{name}.sp").write_text("\n".join(lines) + "\n")
    log = folder() / "ngspice.log"
    log.write_text("")
    return spice.Reader(lines, log=log, condition=condition)


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise SimulationError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(text, flush=True)


def finish(reader, close=True):
    reader.check_repeat()
    if reader.fallbacks:
        note(f"{reader.fallbacks} operating points converged only by the transient fallback")
    if close:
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


def trim_all(reader, codes=TRIM_CODES, trim=procedure.trim):
    results = []
    for code in codes:
        result = trim(reader, code)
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


# the notch costs the band most noise where it sits lowest, so the noise row takes the cap code nearest the
# low end of the blocker band, trimmed as the tester would
NOISE_TARGET_HZ = 5.15e9
NOISE_BAND = np.linspace(3.1e9, 4.8e9, 171)


def run_noise():
    reader = open_reader("noise")
    code = nearest_code(reader, NOISE_TARGET_HZ)
    (result,) = trim_all(reader, (code,))
    if not result.found:
        raise TraceError(f"cap code {code}, nearest {NOISE_TARGET_HZ / 1e9} GHz, has no working code")
    figure("cap_code", code)
    figure("fc_ghz", result.centre / 1e9)
    figure("working_code", result.working_code)

    for prefix, enable in (("", True), ("_off", False)):
        reader.set_codes(code, result.working_code, enable)
        inoise, parts = reader.noise_parts("v(bufout)", "vsrc", NOISE_BAND)
        figure(f"nf{prefix}_avg_db", measure.mean_noise_figure_db(NOISE_BAND, inoise))
        for group, share in measure.noise_shares(parts).items():
            figure(f"noise{prefix}_{group}_pct", share)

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


# the chain's dip is looked for within 5 % of the model's centre, and over the whole sweep if it is not there
CHAIN_WINDOW = 0.05


def chain_centre(reader, cap_code, off, guess):
    """Midscale centre of the extracted chain on the sweep's grid, read near a guess first."""
    frequencies = procedure.SWEEP
    if guess is not None:
        window = np.abs(frequencies - guess) <= CHAIN_WINDOW * guess
        if np.count_nonzero(window) >= 3:
            on = reader.sweep(cap_code, procedure.MIDSCALE, True, frequencies[window])
            centre, _ = procedure.find_centre(frequencies[window], on, off[window])
            if centre is not None:
                return centre, None
    on = reader.sweep(cap_code, procedure.MIDSCALE, True, frequencies)
    return procedure.find_centre(frequencies, on, off)


def local_working_code(reader, cap_code, centre, guess):
    """Smallest output at the centre, walked from a guess until both neighbours read higher: (code, readings)."""
    readings = {}

    def level(code):
        if code not in readings:
            readings[code] = abs(procedure.read_point(reader, cap_code, code, True, centre))
        return readings[code]

    code = min(max(guess, procedure.DAC_CODES[0]), procedure.DAC_CODES[-1])
    while True:
        neighbours = [other for other in (code - 1, code + 1) if other in procedure.DAC_CODES]
        best = min(neighbours, key=level)
        if level(best) >= level(code):
            return code, len(readings)
        code = best


def chain_figures(guesses, working_guesses, codes=TRIM_CODES):
    """Midscale centres of the chain at every cap code, and its working codes at a few, walked from the model's."""
    reader = open_reader("model_chain")
    off = reader.sweep(0, procedure.MIDSCALE, False, procedure.SWEEP)
    centres = {}
    for cap_code, guess in enumerate(guesses):
        centres[cap_code], reason = chain_centre(reader, cap_code, off, guess)
        if centres[cap_code] is None:
            note(f"the chain has no centre at cap code {cap_code}: {reason}")
    working = {}
    for code in codes:
        if centres[code] is not None:
            found, _ = local_working_code(reader, code, centres[code], working_guesses[code] or procedure.MIDSCALE)
            working[code] = found if found not in (procedure.DAC_CODES[0], procedure.DAC_CODES[-1]) else None
    finish(reader)
    return centres, working


def fast_gap(full, quick):
    """Working-code gap of the two modes; one mode finding a code that the other misses counts as the whole DAC."""
    if full.found and quick.found:
        return abs(quick.working_code - full.working_code)
    return 0 if full.found == quick.found else len(procedure.DAC_CODES)


def centre_error(model_centre, chain_centre):
    """Model against chain in percent; a centre that either misses counts as 100 %."""
    if model_centre is None or chain_centre is None:
        return 100.0
    return (model_centre - chain_centre) / chain_centre * 100


def model_table(prediction, fast, centres):
    lines = [
        "| Cap code | Centre (GHz) | Chain centre (GHz) | Error (%) | Working code | Depth (dB) | Readings | Fast working code | Fast readings |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for trim, (quick, readings, quick_readings) in zip(prediction.trims, fast):
        chain = centres.get(trim.cap_code)
        cells = [str(trim.cap_code), "none", "none", "none", "none", "none", str(readings), "none", str(quick_readings)]
        if trim.centre is not None:
            cells[1] = f"{trim.centre / 1e9:.4f}"
        if chain is not None:
            cells[2] = f"{chain / 1e9:.4f}"
        cells[3] = f"{centre_error(trim.centre, chain):+.3f}"
        if trim.found:
            cells[4:6] = [str(trim.working_code), f"{trim.depth_db:.1f}"]
        if quick.found:
            cells[7] = str(quick.working_code)
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def write_predictions(path, prediction):
    lines = ["cap_code,dac_code,centre_hz,depth_at_centre_db,trim_centre_hz,depth_at_trim_centre_db,output_at_trim_centre"]
    for cap_code, trim in enumerate(prediction.trims):
        for dac_code in range(model.DAC_CODES):
            values = (
                prediction.centres[cap_code, dac_code],
                prediction.own_depths[cap_code, dac_code],
                np.nan if trim.centre is None else trim.centre,
                prediction.depths[cap_code, dac_code],
                prediction.outputs[cap_code, dac_code],
            )
            lines.append(f"{cap_code},{dac_code}," + ",".join("nan" if not math.isfinite(value) else f"{value:.6g}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def run_model():
    start = time.process_time()
    here, notes = folder(), []
    parts = blocks.circuit_values()

    # blocks, each alone at this corner
    coils = {value: blocks.measure_coil(here, value) for value in {parts["xl1"], parts["xl2"]}}
    level, drop = blocks.lna_x_level(here, parts)
    tank, dac, drawn, v_x = blocks.measure_tank(here, parts, level, drop, notes)
    lna, lna_off, lna_noise = blocks.measure_lna(here, parts, drawn, notes)
    notch = model.Model(coils[parts["xl1"]], coils[parts["xl2"]], tank, dac, lna, lna_off)

    # tester procedure on the model, both modes
    counter = procedure.CountingReader(model.Reader(notch))
    trims, fast = [], []
    for cap_code in range(model.CAP_CODES):
        full, readings, quick, quick_readings = both_modes(counter, cap_code)
        trims.append(full)
        fast.append((quick, readings, quick_readings))
    prediction = model.predict(notch, trims=trims)
    figure("codes_found", prediction.codes_found)
    write_predictions(here / "model_predictions.csv", prediction)
    write_columns(here / "model_dac.csv", {"dac_code": np.arange(model.DAC_CODES), "current_a": dac.currents})

    # noise of the notch at the working code of the middle cap code, or at midscale where there is none
    middle = prediction.trims[POWER_CODE]
    noise_code = middle.working_code if middle.found else procedure.MIDSCALE
    if not middle.found:
        note(f"the model finds no working code at cap code {POWER_CODE}, so its noise is taken at midscale")
    impedance, open_noise, whole = blocks.measure_notch_noise(here, v_x, POWER_CODE, noise_code)
    notch.noise = model.Noise(lna_noise, open_noise, impedance, POWER_CODE, noise_code)
    lna_factor, notch_factor = notch.noise_factors(POWER_CODE, noise_code)
    composed = notch.notch_impedance(blocks.GRID, POWER_CODE, noise_code, True)
    block_cpu = time.process_time() - start

    # the extracted chain at every cap code
    centres, working = chain_figures([trim.centre for trim in prediction.trims], [trim.working_code for trim in prediction.trims])
    write_columns(here / "model_trims.csv", {
        "cap_code": [trim.cap_code for trim in prediction.trims],
        "centre_hz": [np.nan if trim.centre is None else trim.centre for trim in prediction.trims],
        "working_code": [trim.working_code if trim.found else np.nan for trim in prediction.trims],
        "depth_db": [trim.depth_db if trim.found else np.nan for trim in prediction.trims],
        "fast_working_code": [quick.working_code if quick.found else np.nan for quick, _, _ in fast],
        "readings": [readings for _, readings, _ in fast],
        "fast_readings": [readings for _, _, readings in fast],
        "chain_centre_hz": [np.nan if centres[code] is None else centres[code] for code in range(model.CAP_CODES)],
    })

    # parameters
    at = 5.5e9
    coil = coils[parts["xl1"]].impedance(at)[0]
    note(f"model, from block runs at this corner: port a at {v_x:.4f} V, the pair draws {drawn * 1e3:.4f} mA from it at midscale")
    note(f"coil {parts['xl1'] * 1e9:.2f} nH: L {coil.imag / (2 * math.pi * at) * 1e9:.4f} nH, Q {coil.imag / coil.real:.3f} at 5.5 GHz")
    for text in notes:
        note(text)
    for code in TRIM_CODES:
        capacitance, conductance = tank.series(at, code, procedure.MIDSCALE)
        note(f"tank at cap code {code}, dac midscale: C_ab {capacitance[0] * 1e15:.2f} fF, G_ab {conductance[0] * 1e3:+.4f} mS at 5.5 GHz")
    for code in (0, procedure.MIDSCALE, 63):
        capacitance, conductance = tank.series(at, POWER_CODE, code)
        note(f"tank at cap code {POWER_CODE}, dac code {code} ({dac.currents[code] * 1e3:.4f} mA): G_ab {conductance[0] * 1e3:+.4f} mS at 5.5 GHz")
    gap = np.abs(composed - whole) / np.abs(whole)
    sweep = (blocks.GRID >= procedure.SWEEP[0]) & (blocks.GRID <= procedure.SWEEP[-1])
    note(
        f"notch impedance composed from its blocks against the whole notch, cap code {POWER_CODE} at code {noise_code}: "
        f"largest gap {np.max(gap[blocks.GRID <= blocks.BAND[-1]]) * 100:.1f} % in the band, {np.max(gap[sweep]) * 100:.1f} % over the sweep"
    )
    for name, count in sorted(blocks.FALLBACKS.items()):
        note(f"block {name}: {count} operating points converged only by the transient fallback")

    # model against transistors
    errors = [abs(centre_error(trim.centre, centres[trim.cap_code])) for trim in prediction.trims]
    gaps = []
    for code in TRIM_CODES:
        trim = prediction.trims[code]
        error = centre_error(trim.centre, centres[code])
        chain_code = working.get(code)
        model_code = trim.working_code if trim.found else None
        note(
            f"cap code {code}: centre model {trim.centre / 1e9 if trim.centre else float('nan'):.4f} GHz, chain "
            f"{centres[code] / 1e9 if centres[code] else float('nan'):.4f} GHz ({error:+.3f} %); working code model "
            f"{model_code if model_code is not None else 'none'}, chain {chain_code if chain_code is not None else 'none'} "
            "(the chain's walked from the model's at the chain's centre)"
        )
        figure(f"fc_error_c{code}_pct", error)
        gaps.append(abs(model_code - chain_code) if model_code is not None and chain_code is not None else len(procedure.DAC_CODES))
    note(f"largest centre error over the 32 cap codes at cap code {int(np.argmax(errors))}")
    figure("fc_error_pct", max(errors))
    figure("code_gap", max(gaps))
    figure("fast_code_gap", max(fast_gap(trim, quick) for trim, (quick, _, _) in zip(prediction.trims, fast)))
    figure("fast_readings_max", max(readings for _, _, readings in fast))
    figure("nf_model_db", 10 * math.log10(1 + float(np.mean(lna_factor + notch_factor))))
    figure("notch_noise_share", float(np.mean(notch_factor / (lna_factor + notch_factor))))
    figure("model_cpu_s", block_cpu)
    note("\n".join(model_table(prediction, fast, centres)))


def both_modes(counter, cap_code):
    """Full and fast procedure on one cap code, with the readings each takes."""
    counter.reset()
    full = procedure.trim(counter, cap_code)
    readings = counter.readings
    counter.reset()
    quick = procedure.fast_trim(counter, cap_code)
    return full, readings, quick, counter.readings


def run_fast():
    """Full and fast procedure on the same die, with the readings each takes."""
    counter = procedure.CountingReader(open_reader("fast"))
    lines = ["| Cap code | Working code | Readings | Fast working code | Fast readings |", "|---|---|---|---|---|"]
    gaps = []
    for code in TRIM_CODES:
        full, readings, quick, quick_readings = both_modes(counter, code)
        if not full.found or not quick.found:
            raise TraceError(f"cap code {code}: the full mode gives {full.working_code}, the fast mode {quick.working_code}")
        gaps.append(abs(quick.working_code - full.working_code))
        lines.append(f"| {code} | {full.working_code} | {readings} | {quick.working_code} | {quick_readings} |")
        figure(f"fast_readings_c{code}", quick_readings)
    figure("code_gap", max(gaps))
    finish(counter.reader)
    note("\n".join(lines))


CURVES = np.linspace(2.0e9, 7.0e9, 501)
NOISE_CURVES = np.linspace(2.5e9, 7.0e9, 91)


def write_columns(path, columns):
    names = list(columns)
    rows = zip(*(np.asarray(columns[name], dtype=float) for name in names))
    Path(path).write_text(",".join(names) + "\n" + "".join(",".join(f"{value:.7g}" for value in row) + "\n" for row in rows))


def run_curves():
    """Traces for the datasheet: the chain's match, gain and noise with the notch on and off, and the trimmed notch."""
    reader = open_reader("curves")
    results = trim_all(reader, TRIM_CODES)
    missing = [result.cap_code for result in results if not result.found]
    if missing:
        raise TraceError(f"cap codes {missing} have no working code, so their curves cannot be drawn")
    middle = next(result for result in results if result.cap_code == POWER_CODE)

    names = ["v(emf)", "v(rfin)", "v(bufout)"]
    columns = {"frequency_hz": CURVES}
    for label, enable in (("on", True), ("off", False)):
        reader.set_codes(POWER_CODE, middle.working_code, enable)
        run = reader.ac(CURVES, names)
        s11, s21 = measure.s_parameters(run["v(emf)"], run["v(rfin)"], run["v(bufout)"])
        columns[f"s21_{label}_db"], columns[f"s11_{label}_db"] = measure.db20(s21), measure.db20(s11)
    write_columns(folder() / "curves_ac.csv", columns)

    columns = {"frequency_hz": NOISE_CURVES}
    for label, enable in (("on", True), ("off", False)):
        reader.set_codes(POWER_CODE, middle.working_code, enable)
        inoise = reader.noise("v(bufout)", "vsrc", NOISE_CURVES, "inoise_spectrum")
        columns[f"nf_{label}_db"] = 10 * np.log10(measure.noise_factor(inoise))
    write_columns(folder() / "curves_noise.csv", columns)

    columns = {"frequency_hz": procedure.SWEEP}
    off = reader.sweep(0, procedure.MIDSCALE, False, procedure.SWEEP)
    for result in results:
        on = reader.sweep(result.cap_code, result.working_code, True, procedure.SWEEP)
        columns[f"notch_c{result.cap_code}_db"] = measure.db20(on / off)
        figure(f"working_code_c{result.cap_code}", result.working_code)
    write_columns(folder() / "curves_notch.csv", columns)

    finish(reader)
    note("\n".join(trim_table(results)))


def signoff_header():
    path = os.environ.get("SIGNOFF_HEADER")
    if not path:
        raise SimulationError("SIGNOFF_HEADER is not set")
    if not Path(path).is_file():
        raise SimulationError(f"SIGNOFF_HEADER names {path}, which does not exist")
    return Path(path).read_text()


def header_file(name, condition, use):
    path = folder() / f"{name}.spice"
    path.write_text(field.header_at(signoff_header(), condition, expected=use))
    return path


def field_depth(on, off):
    """Depth of the notch-on reading below the notch-off one, in dB."""
    if on == 0 or off == 0:
        raise TraceError("a reading of exactly zero gives no depth")
    return 20 * math.log10(abs(off) / abs(on))


def largest_drift(drifts):
    drifts = list(drifts)
    if not drifts:
        raise TraceError("there is no code drift to take the largest of")
    return max(abs(drift) for drift in drifts)


def field_table(results, found):
    lines = [
        "| Cap code | Centre at room (GHz) | Working code at room | Code at use | Drift | Depth at use (dB) |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        cells = [str(result.cap_code), "none", "none", "none", "none", "none"]
        if result.centre is not None:
            cells[1] = f"{result.centre / 1e9:.4f}"
        if result.found:
            cells[2] = str(result.working_code)
        if result.cap_code in found:
            code, depth = found[result.cap_code]
            cells[3:] = [str(code), f"{code - result.working_code:+d}", f"{depth:.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def run_field():
    """One die trimmed at room, as on the tester, then read with the room codes at the corner's own condition."""
    start = time.process_time()
    use = field.use_condition()
    reader = open_reader("field", header=header_file("field_header", field.ROOM, use), condition=field.ROOM)

    # room trim, in the fast mode, whose working codes the fast bench holds to the full mode's at every corner
    results = trim_all(reader, trim=procedure.fast_trim)
    for result in results:
        if result.centre is not None:
            figure(f"fc_c{result.cap_code}_ghz", result.centre / 1e9)
        if result.found:
            figure(f"working_code_c{result.cap_code}", result.working_code)
    figure("codes_found", sum(result.found for result in results))

    # same die at the corner's temperature and supplies
    reader.move(use)
    note(f"read at {use} with the codes and centres of the room trim")
    misses, found, drifts = [], {}, {}
    for result in results:
        if not result.found:
            misses.append(f"cap code {result.cap_code} has no working code at room ({result.reason})")
            continue
        cap_code, centre = result.cap_code, result.centre
        on = procedure.read_point(reader, cap_code, result.working_code, True, centre)
        off = procedure.read_point(reader, cap_code, procedure.MIDSCALE, False, centre)
        depth = field_depth(on, off)
        code, _ = local_working_code(reader, cap_code, centre, result.working_code)
        if code in (procedure.DAC_CODES[0], procedure.DAC_CODES[-1]):
            note(f"cap code {cap_code}: the smallest output at use lies on the DAC edge at code {code}, so the drift is at least that far")
        found[cap_code] = (code, depth)
        drifts[cap_code] = code - result.working_code
        figure(f"depth_c{cap_code}_db", depth)
        figure("depth_db", depth)
        figure(f"code_drift_c{cap_code}", drifts[cap_code])
    if drifts:
        figure("code_drift", largest_drift(drifts.values()))

    # the first reading is taken again at room
    finish(reader)
    figure("field_cpu_s", time.process_time() - start)
    note("\n".join(field_table(results, found)))
    if misses:
        raise TraceError("the field row cannot be judged: " + "; ".join(misses))


# the chain's reading for the check of a move inside one run, against runs loaded at the condition
MOVE_CODES = (16, 40, True)
MOVE_HZ = 5.4e9
MOVE_AC = ("v(bufout)",)
MOVE_OP = ("i(vsup)",)
MOVES = (
    spice.Condition.of(85, vdd=1.2, vddb=1.2),
    spice.Condition.of(-20, vdd=1.2, vddb=1.2),
    spice.Condition.of(85, vdd=1.08, vddb=1.08),
    spice.Condition.of(-20, vdd=1.32, vddb=1.32),
)


def run_move():
    """The chain loaded at room and moved to each condition, against a fresh run loaded there, all on one header."""
    use = field.use_condition()
    decks = {}
    for number, condition in enumerate((field.ROOM, *MOVES)):
        header = header_file(f"move_{number}_header", condition, use)
        lines = spice.environment_deck(title=f"gienotch move check, loaded at {condition}", header=header)
        decks[condition] = folder() / f"move_{number}.sp"
        decks[condition].write_text("\n".join(lines) + "\n")

    def read(condition, conditions, name):
        return field.read_in_child(decks[condition], conditions, MOVE_HZ, MOVE_AC, MOVE_OP, MOVE_CODES, log=folder() / f"{name}.log")

    # the run loaded at room is the fresh reading there, and its return after the moves the moved one
    moved = read(field.ROOM, [field.ROOM, *MOVES, field.ROOM], "move_moved")
    room = moved[0]
    pairs = [(field.ROOM, moved[-1], room)]
    for number, condition in enumerate(MOVES, 1):
        (fresh,) = read(condition, [condition], f"move_fresh_{number}")
        pairs.append((condition, moved[number], fresh))

    lines = [
        "| Condition | Output, moved (dB) | Output, fresh (dB) | Supply current, moved (mA) | Supply current, fresh (mA) | Gap | Shift from room |",
        "|---|---|---|---|---|---|---|",
    ]
    gaps = []
    for condition, reading, fresh in pairs:
        gaps.append(field.gap(reading, fresh))
        shift = field.gap(fresh, room) if condition != field.ROOM else 0.0
        if condition == field.ROOM:
            figure("return_gap", gaps[-1])
        else:
            figure("gap", gaps[-1])
            figure("shift", shift)
        one, other = field.values(reading), field.values(fresh)
        lines.append(
            f"| {condition} | {measure.db20(one[MOVE_AC[0]]):.6f} | {measure.db20(other[MOVE_AC[0]]):.6f} | "
            f"{-one[MOVE_OP[0]] * 1e3:.6f} | {-other[MOVE_OP[0]] * 1e3:.6f} | {gaps[-1]:.2e} | {shift:.2e} |"
        )
    figure("largest_gap", max(gaps))
    note("\n".join(lines))


# the serial bench: the interface inside ngspice writes the trimmed codes, then the blocker is read with the
# notch off and on at cap code 16, and across a channel change to cap code 31
SERIAL_CHAIN = spice.PROJECT / "benches" / "chain_serial.sp"
SERIAL_RTL = (spice.PROJECT / "benches" / "notch_spi_cosim.sv", spice.PROJECT / "designs" / "src" / "notch_spi" / "notch_spi.sv")
SERIAL_CODES = (16, 31)
SERIAL_GAP = 20e-9
SERIAL_ENABLE_SETTLE = 300e-9
# the change burst runs 4 ns before the write, as the tones' windows do, and 20 ns after it, so a notch that
# takes longer to settle fails rather than reading as the run's length
CHANGE_LEAD = 4e-9
CHANGE_RUN = 20e-9
# the code flops and the pins' edges take about 1.2 ns after the master's edge
PIN_SETTLE = 2e-9
# one transient spans the frames, so its step is set by trap's truncation error rather than a fixed 2 ps. A
# relative tolerance of 2e-5 holds it near 1.7 ps while the tones run, where the tones bench's fixed step
# would, and lets it grow between them
SERIAL_RELTOL = 2e-5
SERIAL_STEP = 100e-12
SERIAL_MAX_STEP = 1e-9
# the bursts' sources in series from emf to ground: a tone or blocker starts with one source and is cancelled
# by a second of opposite sign a whole number of periods later
BURST_SOURCES = ("vt1", "vt1x", "vb1", "vb1x", "vc1", "vc1x", "vt2", "vt2x", "vb2", "vb2x", "vt3", "vb3")
DSOURCE_UNREAD = "was not read successfully"


def _burst_sources():
    names = ["vsrc", *BURST_SOURCES]
    nodes = ["emf", *(f"burst{index}" for index in range(1, len(names))), "0"]
    lines = [f"vsrc emf {nodes[1]} dc 0 ac 1"]
    for index, name in enumerate(BURST_SOURCES, start=1):
        lines.append(f"{name} {nodes[index]} {nodes[index + 1]} dc 0 sin(0 0 1e9 0)")
    return lines


def _cancel_time(start, frequency, length):
    """Start plus the whole number of periods nearest the length, where a second source cancels the first."""
    return start + round(length * frequency) / frequency


def serial_interface(vvp, source):
    """The master and the interface, for the deck of the transient only: icarus runs once in a process."""
    return (
        "amaster [rst_n cs_n sclk sdi] master",
        "ainterface [rst_n cs_n sclk sdi] [sdo en_q c4_q c3_q c2_q c1_q c0_q d5_q d4_q d3_q d2_q d1_q d0_q] interface",
        f'.model master d_source(input_file="{source}")',
        f'.model interface d_cosim simulation="ivlng" sim_args=["{vvp}"]',
    )


def compile_interface(path):
    command = ["iverilog", "-g2012", "-o", str(path), *map(str, SERIAL_RTL)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise SimulationError("iverilog is not installed") from None
    if done.returncode != 0 or not path.is_file():
        raise SimulationError("the interface did not compile: " + (done.stderr.strip() or done.stdout.strip())[-500:])


def serial_schedule(working_codes):
    """The master's frames and the bursts' times.

    The notch-off burst holds the blocker at cap code 16's centre, then at cap code 31's, so that both
    have a notch-off level; the notch-on burst follows en, and the change burst runs across the write
    of cap code 31.
    """
    master = serial.Master()
    master.release_reset(SERIAL_GAP)
    master.wait(SERIAL_GAP)
    master.write(serial.TABLE + 16, working_codes[16])
    master.wait(SERIAL_GAP)
    master.write(serial.CAP_CODE, 16)

    bursts = {}
    master.wait(SERIAL_GAP)
    bursts["off"] = master.now
    bursts["off 31"] = master.now + TONE_STOP
    master.wait(2 * TONE_STOP + SERIAL_GAP)
    enable = master.write(serial.CONTROL, serial.EN | serial.AUTO)

    bursts["on"] = enable + SERIAL_ENABLE_SETTLE
    master.wait(bursts["on"] + TONE_STOP + SERIAL_GAP - master.now)
    master.write(serial.TABLE + 31, working_codes[31])
    master.wait(SERIAL_GAP)
    change = master.write(serial.CAP_CODE, 31)
    bursts["change"] = change - CHANGE_LEAD
    return master, bursts, enable, change


def set_bursts(reader, bursts, centres):
    tone, blocker = measure.dbm_to_peak(TONE_DBM), measure.dbm_to_peak(BLOCKER_DBM)
    # name: amplitude, frequency, start and length, with no length for a source that runs to the end
    plan = {
        "vt1": (tone, TONE_HZ, bursts["off"], 2 * TONE_STOP),
        "vb1": (blocker, centres[16], bursts["off"], TONE_STOP),
        "vc1": (blocker, centres[31], bursts["off 31"], TONE_STOP),
        "vt2": (tone, TONE_HZ, bursts["on"], TONE_STOP),
        "vb2": (blocker, centres[16], bursts["on"], TONE_STOP),
        "vt3": (tone, TONE_HZ, bursts["change"], None),
        "vb3": (blocker, centres[31], bursts["change"], None),
    }
    values = {}
    for name, (amplitude, frequency, start, length) in plan.items():
        values[name] = (amplitude, frequency, start)
        if length is not None:
            values[name + "x"] = (-amplitude, frequency, _cancel_time(start, frequency, length))
    if set(values) != set(BURST_SOURCES):
        raise SimulationError("the burst plan does not match the deck's burst sources")

    # every value goes to ngspice with all its digits: a cancel source off by one part in a million leaves a
    # tone of microvolts that holds trap's step near 2 ps for the rest of the run
    for name, (amplitude, frequency, start) in values.items():
        reader.alter(f"@{name}[sin] = [ 0 {amplitude!r} {frequency!r} {start!r} ]")


def run_serial():
    run_folder = folder()
    vvp, source = run_folder / "notch_spi.vvp", run_folder / "master.txt"
    compile_interface(vvp)
    log = run_folder / "ngspice.log"
    log.write_text("")

    # the tester's trim, in the fast mode that the fast bench holds to the full one, on the chain without the
    # interface, because a process can run the compiled interface only once
    deck = spice.environment_deck(sources=_burst_sources(), title="gienotch serial bench", chain=SERIAL_CHAIN)
    (run_folder / "serial_trim.sp").write_text("\n".join(deck) + "\n")
    reader = spice.Reader(deck, log=log)
    start = time.process_time()
    results = {result.cap_code: result for result in trim_all(reader, SERIAL_CODES, trim=procedure.fast_trim)}
    figure("trim_cpu_s", time.process_time() - start)
    missing = [code for code, result in results.items() if not result.found]
    if missing:
        raise TraceError(f"cap codes {missing} have no working code, so the interface has nothing to write")
    codes = {code: result.working_code for code, result in results.items()}
    centres = {code: result.centre for code, result in results.items()}

    # the same deck with the interface and the master's frames; the same seed gives the same mismatch draw, and
    # the trim's first reading, taken again at the end, shows it
    master, bursts, enable, change = serial_schedule(codes)
    master.write_source(source)
    deck = deck[:-1] + list(serial_interface(vvp, source)) + [f".options reltol={SERIAL_RELTOL:g}"] + deck[-1:]
    (run_folder / "serial.sp").write_text("\n".join(deck) + "\n")
    first = reader.first
    reader = spice.Reader(deck, log=log)
    reader.first = first
    if any(DSOURCE_UNREAD in line for line in log.read_text().splitlines()):
        raise SimulationError("the master's d_source file was not read")

    set_bursts(reader, bursts, centres)
    reader.alter("vserial dc = 1")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    pins = ["v(en)"] + [f"v(c{bit})" for bit in range(5)] + [f"v(d{bit})" for bit in range(6)]
    stop = change + CHANGE_RUN
    start = time.process_time()
    run = reader.transient(0, 0, False, SERIAL_STEP, stop, ["v(bufout)", *pins], max_step=SERIAL_MAX_STEP, method=METHOD)
    figure("transient_cpu_s", time.process_time() - start)
    figure("transient_points", run["time"].size)
    marks = {"reset": 0.0, "off burst": bursts["off"], "en": enable, "on burst": bursts["on"],
             "after on burst": bursts["on"] + TONE_STOP, "change burst": bursts["change"], "change": change}
    counts = np.histogram(run["time"], bins=[*marks.values(), stop])[0]
    note("points from " + ", ".join(f"{name}: {count}" for name, count in zip(marks, counts)))
    if any(DSOURCE_UNREAD in line for line in log.read_text().splitlines()):
        raise SimulationError("the master's d_source file was not read")

    def window(begin):
        return begin + TONE_WINDOW[0], begin + TONE_WINDOW[1]

    # the codes on the pins over each window that is measured
    levels = {name[2:-1]: run[name] for name in pins}
    for name, span, expected in (
        ("notch-off", (window(bursts["off"])[0], window(bursts["off 31"])[1]), (0, 16, 32)),
        ("notch-on", window(bursts["on"]), (1, 16, codes[16])),
        ("before the change", (bursts["change"], change), (1, 16, codes[16])),
        ("after the change", (change + PIN_SETTLE, stop), (1, 31, codes[31])),
    ):
        found = measure.pin_codes(run["time"], levels, *span, vdd)
        if found != expected:
            raise TraceError(f"the pins hold en, cap, dac {found} in the {name} window, not {expected}")

    def blocker(begin, frequency):
        return measure.tone_amplitudes(run["time"], run["v(bufout)"], [TONE_HZ, frequency], *window(begin))

    _, blocker_off = blocker(bursts["off"], centres[16])
    _, blocker_off_31 = blocker(bursts["off 31"], centres[31])
    tone_on, blocker_on = blocker(bursts["on"], centres[16])
    figure("rejection_db", measure.rejection_db(blocker_off, blocker_on))
    figure("gain_4g_db", measure.gain_db(tone_on, measure.dbm_to_peak(TONE_DBM)))

    # the channel change, against cap code 31's blocker with the notch off
    settle, final_db = measure.notch_settle_time(run["time"], run["v(bufout)"], TONE_HZ, centres[31], change, blocker_off_31)
    figure("change_rejection_db", final_db)
    if settle is None:
        raise TraceError(f"the blocker at cap code 31 was not held 25 dB under its notch-off level by {CHANGE_RUN * 1e9:.0f} ns after the change")
    figure("change_settle_ns", settle * 1e9)

    reader.alter("vserial dc = 0")
    # the circuit is left loaded: ngspice's cleanup of a d_cosim instance can deadlock with icarus's thread,
    # so the process ends without it
    finish(reader, close=False)

BENCHES = {
    "model": run_model, "fast": run_fast, "curves": run_curves, "trim": run_trim, "ring": run_ring, "tones": run_tones,
    "desense": run_desense, "noise": run_noise, "sweep": run_sweep, "field": run_field, "move": run_move,
    "serial": run_serial,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m gienotch.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]]()
    except (SimulationError, TraceError, MeasureError, model.ModelError, OSError) as error:
        print(f"{arguments[0]} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    status = main(sys.argv[1:])
    # a run that loaded the interface must not reach ngspice's cleanup of it, which can hang, so the
    # serial bench leaves by _exit once its output is out
    if sys.argv[1:] == ["serial"]:
        sys.stdout.flush()
        sys.stderr.flush()
        os._exit(status)
    sys.exit(status)
