import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

from .model import CAP_CODES, DAC_CODES
from .post import BAND

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:purple"}
MARKERS = {"tt": "o", "ss_cold": "s", "ss_hot": "^", "ff_cold": "D"}
NOTCH_CODES = (0, 16, 31)
LEAST_DEPTH_DB = 25.0
CURVES_RUN = "datasheet/curves"
MODEL_RUN = "datasheet/model_{corner}"
SWEEP_RUN = "sweep/{corner}"

NUMBER = r"[+-]?\d+(?:\.\d+)?"
FOUND = re.compile(
    rf"cap code (\d+): centre ({NUMBER}) GHz, working code (\d+), delta estimate ({NUMBER}), depth ({NUMBER}) dB"
)
MISSED = re.compile(rf"cap code (\d+): (?:centre ({NUMBER}) GHz, )?no working code, .+")


class PlotError(ValueError):
    pass


# inputs

def curves_file(build, name):
    return Path(build) / CURVES_RUN / "spec/curves/tt" / f"curves_{name}.csv"


def model_folder(build, corner):
    return Path(build) / MODEL_RUN.format(corner=corner) / "spec/model" / corner


def sweep_log(build, corner):
    return Path(build) / SWEEP_RUN.format(corner=corner) / "spec/sweep" / corner / "command.log"


def read_table(path, names, gaps=()):
    """Named columns of a CSV file as float arrays; nan is allowed only in the gap columns."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror})") from None
    if len(rows) < 2:
        raise PlotError(f"{path}: no header or no data rows")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")

    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise PlotError(f"{path} line {number}: {len(row)} fields, the header has {len(header)}")
        for name in names:
            text = row[header.index(name)]
            try:
                value = float(text)
            except ValueError:
                raise PlotError(f"{path} line {number}: {name} is {text!r}, not a number") from None
            if not math.isfinite(value) and not (math.isnan(value) and name in gaps):
                raise PlotError(f"{path} line {number}: {name} is {text!r}, not a finite number")
            columns[name].append(value)
    return {name: np.array(values) for name, values in columns.items()}


def read_codes(path, names, column, count, gaps=()):
    table = read_table(path, names, gaps)
    if not np.array_equal(table[column], np.arange(count)):
        raise PlotError(f"{path}: {column} holds {table[column].size} rows, expected the codes 0 to {count - 1} in order")
    return table


def read_curves(build):
    return (
        read_table(curves_file(build, "ac"), ["frequency_hz", "s21_on_db", "s11_on_db", "s21_off_db", "s11_off_db"]),
        read_table(curves_file(build, "noise"), ["frequency_hz", "nf_on_db", "nf_off_db"]),
        read_table(curves_file(build, "notch"), ["frequency_hz"] + [f"notch_c{code}_db" for code in NOTCH_CODES]),
    )


def read_model(build, corner):
    folder = model_folder(build, corner)
    trims = read_codes(
        folder / "model_trims.csv",
        ["cap_code", "centre_hz", "working_code", "depth_db"],
        "cap_code",
        CAP_CODES,
        gaps=("centre_hz", "working_code", "depth_db"),
    )
    known = trims["working_code"][~np.isnan(trims["working_code"])]
    if np.any((known != np.round(known)) | (known < 0) | (known >= DAC_CODES)):
        raise PlotError(f"{folder / 'model_trims.csv'}: a working code is not a DAC code from 0 to {DAC_CODES - 1}")
    dac = read_codes(folder / "model_dac.csv", ["dac_code", "current_a"], "dac_code", DAC_CODES)
    return trims, dac


def parse_sweep(lines, source):
    """Cap code to (centre_hz, working_code) from the sweep bench's log; None where the bench found none."""
    found = {}
    for number, line in enumerate(lines, start=1):
        line = line.strip()
        if not line.startswith("cap code"):
            continue
        if match := FOUND.fullmatch(line):
            code, result = int(match[1]), (float(match[2]) * 1e9, int(match[3]))
        elif match := MISSED.fullmatch(line):
            code, result = int(match[1]), (None if match[2] is None else float(match[2]) * 1e9, None)
        else:
            raise PlotError(f"{source} line {number}: cannot parse {line!r}")
        if code in found:
            raise PlotError(f"{source} line {number}: cap code {code} appears twice")
        found[code] = result
    return found


def read_sweep(build, corner):
    path = sweep_log(build, corner)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror})") from None
    found = parse_sweep(text.splitlines(), path)
    if sorted(found) != list(range(CAP_CODES)):
        raise PlotError(f"{path}: holds {len(found)} cap codes, expected codes 0 to {CAP_CODES - 1}")
    return found


# centre gap, transistors against model

def gap_table(sweep, trims):
    """Rows of (cap code, transistor centre, model centre, gap in %, transistor code, model code), None where missing."""
    rows = []
    for index, code in enumerate(trims["cap_code"].astype(int)):
        centre, working_code = sweep[code]
        model_centre = trims["centre_hz"][index]
        model_code = trims["working_code"][index]
        model_centre = None if math.isnan(model_centre) else float(model_centre)
        model_code = None if math.isnan(model_code) else int(model_code)
        gap = None if centre is None or model_centre is None else 100 * (model_centre / centre - 1)
        rows.append((code, centre, model_centre, gap, working_code, model_code))
    return rows


def largest_gap(rows):
    """(cap code, gap) of the largest gap in size, over the cap codes with both centres."""
    gaps = [(code, gap) for code, _, _, gap, _, _ in rows if gap is not None]
    if not gaps:
        raise PlotError("no cap code has a centre from both the transistors and the model")
    return max(gaps, key=lambda pair: abs(pair[1]))


def gap_markdown(corner, rows):
    def cell(value, form):
        return "none" if value is None else format(value, form)

    lines = [
        f"### {corner}",
        "",
        "| Cap code | Transistor centre (GHz) | Model centre (GHz) | Gap (%) | Transistor working code | Model working code |",
        "|---|---|---|---|---|---|",
    ]
    for code, centre, model_centre, gap, working_code, model_code in rows:
        cells = [
            str(code),
            cell(None if centre is None else centre / 1e9, ".4f"),
            cell(None if model_centre is None else model_centre / 1e9, ".4f"),
            cell(None if gap is None else round(gap, 3) + 0.0, "+.3f"),
            cell(working_code, "d"),
            cell(model_code, "d"),
        ]
        lines.append("| " + " | ".join(cells) + " |")
    code, gap = largest_gap(rows)
    lines += ["", f"Largest centre gap at {corner}: {gap:+.3f} % at cap code {code}.", ""]
    return lines


# figures

def tree_version():
    root = Path(__file__).resolve().parent.parent
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unversioned tree"
    return f"commit {head.stdout.strip()}" + ("-dirty" if status.stdout.strip() else "")


def every_corner(run):
    return run.format(corner="{" + ",".join(CORNERS) + "}")


def new_figure():
    plt.rcParams.update({"axes.titlesize": 10, "axes.labelsize": 9, "xtick.labelsize": 8, "ytick.labelsize": 8})
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.grid(True, color="0.88", linewidth=0.6)
    return figure, axes


def save(figure, path, runs, version):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.012, f"Generated by gienotch/plots.py from {' and '.join(runs)}, {version}", fontsize=6, color="grey")
    figure.savefig(path, dpi=100)
    plt.close(figure)


def shade_band(axes):
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92", label="3.1 to 4.8 GHz band", zorder=0)


def plot_gain(ac, path, version):
    figure, axes = new_figure()
    shade_band(axes)
    frequency = ac["frequency_hz"] / 1e9
    for state, style in (("on", "-"), ("off", "--")):
        axes.plot(frequency, ac[f"s21_{state}_db"], style, color="tab:blue", label=f"S21, notch {state}")
        axes.plot(frequency, ac[f"s11_{state}_db"], style, color="tab:orange", label=f"S11, notch {state}")
    axes.set(xlabel="Frequency (GHz)", ylabel="dB", title="Gain and input match, tt, cap code 16 at its working code")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    save(figure, path, [CURVES_RUN], version)


def plot_noise(noise, path, version):
    figure, axes = new_figure()
    shade_band(axes)
    frequency = noise["frequency_hz"] / 1e9
    axes.plot(frequency, noise["nf_on_db"], "-", color="tab:blue", label="notch on")
    axes.plot(frequency, noise["nf_off_db"], "--", color="tab:blue", label="notch off")
    axes.set(xlabel="Frequency (GHz)", ylabel="Noise figure (dB)", title="Noise figure, tt, cap code 16 at its working code")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.legend(fontsize=7, loc="upper left")
    save(figure, path, [CURVES_RUN], version)


def plot_notch(notch, path, version):
    figure, axes = new_figure()
    shade_band(axes)
    frequency = notch["frequency_hz"] / 1e9
    for code in NOTCH_CODES:
        axes.plot(frequency, notch[f"notch_c{code}_db"], label=f"cap code {code}")
    axes.set(xlabel="Frequency (GHz)", ylabel="Notch on / notch off (dB)", title="Notch response, tt, each cap code at its working code")
    axes.set_xlim(frequency[0], frequency[-1])

    # the legend goes in a row above the traces, because the dips can fall anywhere below
    low, high = axes.get_ylim()
    axes.set_ylim(low, high + 0.2 * (high - low))
    axes.legend(fontsize=7, loc="upper center", ncol=4)
    save(figure, path, [CURVES_RUN], version)


def corner_legend(axes, extra=(), markers=False, **options):
    handles = [
        Line2D([], [], color=COLOURS[corner], marker=MARKERS[corner] if markers else None, markerfacecolor="none", label=corner)
        for corner in CORNERS
    ]
    axes.legend(handles=handles + list(extra), fontsize=7, **({"loc": "best"} | options))


def plot_centre(models, sweeps, path, version):
    figure, axes = new_figure()
    codes = np.arange(CAP_CODES)
    for corner in CORNERS:
        trims, _ = models[corner]
        axes.plot(trims["cap_code"], trims["centre_hz"] / 1e9, color=COLOURS[corner], linewidth=1)
        centres = [np.nan if sweeps[corner][code][0] is None else sweeps[corner][code][0] / 1e9 for code in codes]
        axes.plot(codes, centres, MARKERS[corner], color=COLOURS[corner], markersize=4, markerfacecolor="none")
    corner_legend(axes, markers=True)
    axes.set(xlabel="Cap code", ylabel="Notch centre (GHz)", title="Notch centre, transistors (markers) and model (lines)")
    axes.set_xlim(-0.5, CAP_CODES - 0.5)
    save(figure, path, [every_corner(SWEEP_RUN), every_corner(MODEL_RUN)], version)


def plot_depth(models, path, version):
    figure, axes = new_figure()
    for corner in CORNERS:
        trims, _ = models[corner]
        axes.plot(trims["cap_code"], trims["depth_db"], ".-", color=COLOURS[corner], linewidth=1, markersize=4)
    least = axes.axhline(LEAST_DEPTH_DB, color="black", linestyle="--", linewidth=1, label=f"least depth, {LEAST_DEPTH_DB:.0f} dB")
    # the legend takes one row under the least-depth line, clear of the traces
    corner_legend(axes, [least], loc="lower center", ncol=5)
    axes.set(xlabel="Cap code", ylabel="Depth after trim (dB)", title="Notch depth after trim, model")
    axes.set_xlim(-0.5, CAP_CODES - 0.5)
    low, high = axes.get_ylim()
    axes.set_ylim(min(low, LEAST_DEPTH_DB - 5), high)
    save(figure, path, [every_corner(MODEL_RUN)], version)


def plot_dac(models, path, version):
    figure, axes = new_figure()
    for corner in CORNERS:
        _, dac = models[corner]
        axes.plot(dac["dac_code"], dac["current_a"] * 1e3, color=COLOURS[corner], linewidth=1.2)
    corner_legend(axes)
    axes.set(xlabel="DAC code", ylabel="Current (mA)", title="Q-enhancement DAC current, model block runs")
    axes.set_xlim(0, DAC_CODES - 1)
    save(figure, path, [every_corner(MODEL_RUN)], version)


def run(build, out):
    # every input is read before the first figure is drawn
    ac, noise, notch = read_curves(build)
    models = {corner: read_model(build, corner) for corner in CORNERS}
    sweeps = {corner: read_sweep(build, corner) for corner in CORNERS}
    tables = {corner: gap_markdown(corner, gap_table(sweeps[corner], models[corner][0])) for corner in CORNERS}

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    version = tree_version()
    plot_gain(ac, out / "plot_gain.png", version)
    plot_noise(noise, out / "plot_noise.png", version)
    plot_notch(notch, out / "plot_notch.png", version)
    plot_centre(models, sweeps, out / "plot_centre.png", version)
    plot_depth(models, out / "plot_depth.png", version)
    plot_dac(models, out / "plot_dac.png", version)

    for corner in CORNERS:
        print("\n".join(tables[corner]))


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m gienotch.plots BUILD OUT", file=sys.stderr)
        return 2
    try:
        run(arguments[0], arguments[1])
    except (PlotError, OSError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
