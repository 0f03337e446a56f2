#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet.py : datasheet plots from the bench runs
# ==============================================================================

import argparse
import csv
import math
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "garpix.limits.toml"

GAIN_CORNERS  = ["tt", "ss_cold", "ff_hot", "ff_hot_low", "ss_hot_low"]
GAIN_POINTS   = [(1.08, 0.0), (1.32, 0.0), (1.08, 70.0), (1.32, 70.0)]
SAMPLE_TIME_S = 8.8e-6
CYCLE_S       = 10e-6
SETTLE_SPAN_S = 1.2e-6
PHASE_TICKS_S = [("eq", 100e-9), ("rst", 100e-9), ("oos1", 600e-9), ("oos2", 1e-6), ("thr", 1.1e-6)]
SETTLE_NODES  = ["o1p", "o1n", "o2p", "o2n", "lp", "ln"]
MODEL_COMMAND = "make model-curve"

SIZE_IN      = (6.4, 4.0)
DPI          = 100
FOOTER_WIDTH = 150


class SourceError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def text_of(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SourceError(f"{path}: {error.strerror or error}") from None


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise SourceError(f"{path}:{line}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SourceError(f"{path}:{line}: '{text}' is not finite")
    return value


def read_values(path):
    """Rows of a signoff values.csv as (row, where, value, unit)."""
    lines = text_of(path).splitlines()
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or header[:4] != ["row", "where", "value", "unit"]:
        raise SourceError(f"{path}: not a values table (header {header})")
    values = []
    for line, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise SourceError(f"{path}:{line}: {len(fields)} fields, expected {len(header)}")
        values.append((fields[0], fields[1], number(fields[2], path, line), fields[3]))
    if not values:
        raise SourceError(f"{path}: no values")
    return values


def split_where(where):
    """'ss_cold temp=0 vdd=1.08' as ('ss_cold', {'temp': 0.0, 'vdd': 1.08})."""
    words = where.split()
    if not words or "=" in words[0]:
        raise SourceError(f"'{where}' names no corner")
    settings = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise SourceError(f"'{where}': '{word}' is not NAME=VALUE")
        settings[name] = number(value, where, 0)
    return words[0], settings


def row_value(values, row, corner, path="values.csv"):
    """The one value of a row at a corner."""
    found = [value for name, where, value, _ in values if name == row and split_where(where)[0] == corner]
    if len(found) != 1:
        raise SourceError(f"{path}: {len(found)} values of row {row} at {corner}, expected 1")
    return found[0]


def gain_points(values, corners=GAIN_CORNERS, points=GAIN_POINTS, path="values.csv"):
    """{corner: {(vdd, temp): A12}} with every corner and point present."""
    gains = {corner: {} for corner in corners}
    for row, where, value, _ in values:
        if row != "gain":
            continue
        corner, settings = split_where(where)
        if corner not in gains or "vdd" not in settings or "temp" not in settings:
            raise SourceError(f"{path}: gain value at '{where}' is not a point of the plot")
        key = (settings["vdd"], settings["temp"])
        if key in gains[corner]:
            raise SourceError(f"{path}: two gain values at '{where}'")
        gains[corner][key] = value
    for corner in corners:
        missing = [point for point in points if point not in gains[corner]]
        if missing or len(gains[corner]) != len(points):
            raise SourceError(f"{path}: gain at {corner} lacks the points (vdd, temp) {missing}")
    return gains


def read_columns(path, count):
    """A whitespace table of floats with count columns on every line."""
    rows = []
    for line, text in enumerate(text_of(path).splitlines(), start=1):
        words = text.split()
        if not words:
            continue
        if len(words) != count:
            raise SourceError(f"{path}:{line}: {len(words)} columns, expected {count}")
        rows.append([number(word, path, line) for word in words])
    if len(rows) < 2:
        raise SourceError(f"{path}: fewer than two rows")
    return np.array(rows)


def read_density(path):
    """Frequency (Hz) and output noise density (V/rtHz) of a wrdata file."""
    table = read_columns(path, 2)
    frequency, density = table[:, 0], table[:, 1]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SourceError(f"{path}: the frequencies are not positive and rising")
    if np.any(density < 0):
        raise SourceError(f"{path}: a negative noise density")
    return frequency, density


def read_waveforms(path, names=SETTLE_NODES):
    """Time (s) and {name: trace (V)} of a wrdata file of len(names) vectors."""
    table = read_columns(path, 2 * len(names))
    time = table[:, 0]
    for column in range(2, 2 * len(names), 2):
        if not np.array_equal(table[:, column], time):
            raise SourceError(f"{path}: the vectors do not share one time scale")
    if np.any(np.diff(time) <= 0):
        raise SourceError(f"{path}: the time is not rising")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def read_table(path, columns):
    """A CSV file with exactly these columns, as {column: array}."""
    reader = csv.reader(text_of(path).splitlines())
    header = next(reader, None)
    if header != columns:
        raise SourceError(f"{path}: header {header}, expected {columns}")
    rows = []
    for line, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(columns):
            raise SourceError(f"{path}:{line}: {len(fields)} fields, expected {len(columns)}")
        rows.append([number(field, path, line) for field in fields])
    if len(rows) < 2:
        raise SourceError(f"{path}: fewer than two rows")
    return {name: np.array([row[index] for row in rows]) for index, name in enumerate(columns)}


def read_model_curve(path):
    """Charge (e) and hit probability of the model's S-curve."""
    table = read_table(path, ["charge_e", "probability"])
    charge, probability = table["charge_e"], table["probability"]
    if np.any(np.diff(charge) <= 0):
        raise SourceError(f"{path}: the charge is not rising")
    if np.any((probability < 0) | (probability > 1)) or np.any(np.diff(probability) < 0):
        raise SourceError(f"{path}: the probability is not a rising fraction")
    return charge, probability


def read_scurve_record(path):
    """Charge (e), cycles and hits of a transistor S-curve record."""
    table = read_table(path, ["charge_e", "cycles", "hits", "fraction"])
    cycles, hits = table["cycles"], table["hits"]
    if np.any(cycles < 1) or np.any(hits < 0) or np.any(hits > cycles):
        raise SourceError(f"{path}: hits outside 0 to cycles")
    if np.any(np.abs(table["fraction"] - hits / cycles) > 1e-3):
        raise SourceError(f"{path}: the fraction is not hits / cycles")
    return table["charge_e"], cycles, hits


# ------------------------------------------------------------------------------
# Figures from the sources
# ------------------------------------------------------------------------------

def double_sampling_weight(frequency):
    """The noise bench's weight, 4 sin^2(pi f T) below 1 MHz and its mean of 2 above."""
    frequency = np.asarray(frequency, dtype=float)
    return np.where(frequency < 1e6, 4 * np.sin(np.pi * frequency * SAMPLE_TIME_S) ** 2, 2.0)


def cycle_window(time, traces, start=CYCLE_S, span=SETTLE_SPAN_S):
    """Time from the cycle start and the traces over the first span of it."""
    inside = (time >= start - 1e-12) & (time <= start + span + 1e-12)
    if inside.sum() < 2 or time[-1] < start + span - 1e-12:
        raise SourceError(f"the waveforms end before {(start + span) * 1e6:g} us")
    return time[inside] - start, {name: trace[inside] for name, trace in traces.items()}


def curve_points(charge, probability):
    """Q50 and sigma (e) of an S-curve, read at 50 % and at 15.87 % and 84.13 %."""
    low, high = 0.5 * (1 - math.erf(1 / math.sqrt(2))), 0.5 * (1 + math.erf(1 / math.sqrt(2)))
    if probability[0] > low or probability[-1] < high:
        raise SourceError("the S-curve does not span one sigma either side of 50 %")
    # Rounded tails can repeat a probability, and interp needs a rising abscissa.
    rising = probability + np.arange(len(probability)) * 1e-12
    q50, q_low, q_high = np.interp([0.5, low, high], rising, charge)
    return float(q50), float((q_high - q_low) / 2)


def wilson_interval(hits, cycles, z=1.0):
    """Lower and upper ends of the binomial (Wilson) interval of hits / cycles."""
    hits, cycles = np.asarray(hits, dtype=float), np.asarray(cycles, dtype=float)
    fraction = hits / cycles
    centre = (fraction + z * z / (2 * cycles)) / (1 + z * z / cycles)
    half = z / (1 + z * z / cycles) * np.sqrt(fraction * (1 - fraction) / cycles + z * z / (4 * cycles * cycles))
    return np.clip(centre - half, 0, 1), np.clip(centre + half, 0, 1)


def spec_limit(row, bound, path=LIMITS):
    """A row's min or max in a limits file."""
    try:
        table = tomllib.loads(text_of(path))
    except tomllib.TOMLDecodeError as error:
        raise SourceError(f"{path}: {error}") from None
    found = [entry[bound] for entry in table.get("spec", []) if entry.get("name") == row and bound in entry]
    if len(found) != 1:
        raise SourceError(f"{path}: no {bound} of the row {row}")
    return float(found[0])


def read_command(folder):
    path = Path(folder) / "command.txt"
    command = text_of(path).strip()
    if not command:
        raise SourceError(f"{path}: empty")
    return command


def commit_label(root=ROOT):
    try:
        completed = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                                   capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "uncommitted tree"
    commit = completed.stdout.strip()
    return f"commit {commit}" if completed.returncode == 0 and commit else "uncommitted tree"


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise SystemExit("plot_datasheet: matplotlib is not installed; "
                         "install it with python3 -m pip install matplotlib") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt


def new_figure(plt, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def finish(figure, footer, path):
    lines = textwrap.wrap(footer, FOOTER_WIDTH, break_on_hyphens=False)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.015 + 0.025 * len(lines), 1, 1))
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    print(f"wrote {path}")


def plot_gain(gains, limit, footer, path):
    plt = pyplot()
    figure, (axis,) = new_figure(plt)
    markers = ["v", "^", "s", "D"]
    for index, (vdd, temp) in enumerate(GAIN_POINTS):
        x = np.arange(len(GAIN_CORNERS)) + (index - 1.5) * 0.12
        y = [gains[corner][(vdd, temp)] for corner in GAIN_CORNERS]
        axis.plot(x, y, markers[index], label=f"{vdd:.2f} V, {temp:g} C")
    axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1, label=f"limit {limit:g}")
    everything = [value for corner in GAIN_CORNERS for value in gains[corner].values()]
    axis.set_ylim(min(limit, min(everything)) - 5, max(everything) + 10)
    axis.set_xticks(range(len(GAIN_CORNERS)), GAIN_CORNERS)
    axis.set_xlabel("process corner")
    axis.set_ylabel("A12 at the decision (V/V)")
    axis.set_title(f"Pre-amplifier gain A12, worst {min(everything):.1f}, best {max(everything):.1f}")
    axis.grid(True, axis="y", linewidth=0.4)
    axis.legend(loc="upper right", ncol=5, columnspacing=1)
    finish(figure, footer, path)


def plot_noise(frequency, density, noise_e, footer, path):
    plt = pyplot()
    figure, (axis,) = new_figure(plt)
    weighted = density * np.sqrt(double_sampling_weight(frequency))
    axis.loglog(frequency, density * 1e9, label="output density at lp - ln")
    axis.loglog(frequency, weighted * 1e9, linewidth=0.6,
                label=f"weighted by 4 sin\u00b2(\u03c0 f {SAMPLE_TIME_S * 1e6:g} \u00b5s), by its mean 2 above 1 MHz")
    axis.plot([], [], " ", label=f"noise_e = {noise_e:.1f} e rms, input-referred with kTC")

    # The weight has notches at every multiple of 1/T, so the scale stops
    # 80 dB under the peak.
    floor = max(weighted[weighted > 0].min(), density.max() * 1e-4)
    axis.set_ylim(floor * 1e9 * 0.5, density.max() * 1e9 * 3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (nV/\u221aHz)")
    axis.set_title("Output noise at the latch input, tt, 70 C")
    axis.grid(True, which="major", linewidth=0.4)
    axis.legend(loc="lower left")
    finish(figure, footer, path)


def plot_settle(hit, empty, settle_us, footer, path):
    plt = pyplot()
    figure, axes = new_figure(plt, rows=3)
    (time, traces), (time_empty, traces_empty) = hit, empty
    for axis, (positive, negative), colour in zip(axes, [("o1p", "o1n"), ("o2p", "o2n"), ("lp", "ln")],
                                                   ["tab:blue", "tab:orange", "tab:green"]):
        after = (traces[positive] - traces[negative]) * 1e3
        before = (traces_empty[positive] - traces_empty[negative]) * 1e3
        axis.plot(time * 1e6, after, color=colour, label="after a 100 ke hit")
        axis.plot(time_empty * 1e6, before, color=colour, linestyle="--", linewidth=0.9,
                  label="after an empty cycle")
        for name, tick in PHASE_TICKS_S:
            axis.axvline(tick * 1e6, color="0.6", linewidth=0.5, linestyle=":")

        # The hit's first nanoseconds span hundreds of millivolts, so the scale
        # follows the traces from 20 ns on and the start is written out.
        late = np.concatenate([after[time >= 20e-9], before[time_empty >= 20e-9]])
        low, high = late.min(), late.max()
        pad = max(0.15 * (high - low), 2.0)
        axis.set_ylim(low - pad, high + pad)
        if after[0] > high + pad or after[0] < low - pad:
            axis.text(0.99, 0.9, f"hit starts at {after[0]:.0f} mV", transform=axis.transAxes,
                      fontsize=6, color=colour, ha="right", va="top")
        axis.set_ylabel(f"{positive} - {negative}\n(mV)")
        axis.grid(True, linewidth=0.3)
    axes[1].legend(loc="lower left", ncol=2)
    for name, tick in PHASE_TICKS_S:
        axes[0].text(tick * 1e6, 1.02, name, transform=axes[0].get_xaxis_transform(),
                     fontsize=6, ha="center", va="bottom", color="0.4")
    axes[-1].set_xlim(0, SETTLE_SPAN_S * 1e6)
    axes[-1].set_xlabel("time from the cycle start (\u00b5s)")
    figure.suptitle(f"Settling after a 100 ke hit, ss_cold, settle_us = {settle_us:g} us over the cycle",
                    fontsize=9)
    finish(figure, footer, path)


def plot_scurve(model, record, footer, path):
    plt = pyplot()
    figure, (axis,) = new_figure(plt)
    (charge, probability), (q50, sigma) = model
    axis.plot(charge, probability, color="tab:blue",
              label=f"model, Q50 = {q50:.0f} e, sigma = {sigma:.1f} e")
    if record is not None:
        points, cycles, hits = record
        low, high = wilson_interval(hits, cycles)
        fraction = hits / cycles
        axis.errorbar(points, fraction, yerr=[fraction - low, high - fraction], fmt="o", markersize=3,
                      color="tab:orange", capsize=2, label="transistors, hits / cycles, 1 sigma binomial")
    axis.axhline(0.5, color="0.6", linewidth=0.5, linestyle=":")
    axis.set_ylim(-0.03, 1.03)
    axis.set_xlabel("charge on the input (e)")
    axis.set_ylabel("hit probability")
    axis.set_title("S-curve at the 500 e setting, tt")
    axis.grid(True, linewidth=0.4)
    axis.legend(loc="upper left")
    finish(figure, footer, path)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run_folder(folder, bench, corner):
    """The one run folder of a bench at a corner, as signoff sim names it."""
    found = sorted(path for path in (Path(folder) / "spec" / bench).glob(f"{corner}*") if path.is_dir())
    if len(found) != 1:
        raise SourceError(f"{Path(folder) / 'spec' / bench}: {len(found)} run folders of {corner}, expected 1")
    return found[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the bench runs")
    parser.add_argument("--gain", type=Path, default=Path("build/plots/gain"), help="signoff sim output of the gain bench")
    parser.add_argument("--noise", type=Path, default=Path("build/plots/noise"), help="signoff sim output of the noise bench")
    parser.add_argument("--settle", type=Path, default=Path("build/plots/settle"), help="signoff sim output of the settle bench")
    parser.add_argument("--records", type=Path, default=Path("build/records"), help="folder of the S-curve records")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder of the PNG files")
    args = parser.parse_args(argv)

    commit = commit_label()
    try:
        gains = gain_points(read_values(args.gain / "spec" / "values.csv"), path=args.gain / "spec" / "values.csv")
        gain_limit = spec_limit("gain", "min")
        gain_footer = f"{read_command(args.gain)}, {commit}"

        noise_values = read_values(args.noise / "spec" / "values.csv")
        noise_e = row_value(noise_values, "noise", "tt", args.noise / "spec" / "values.csv")
        frequency, density = read_density(run_folder(args.noise, "noise", "tt") / "noise_density.txt")
        noise_footer = f"{read_command(args.noise)}, {commit}"

        settle_values = read_values(args.settle / "spec" / "values.csv")
        settle_us = row_value(settle_values, "settle", "ss_cold", args.settle / "spec" / "values.csv")
        settle_run = run_folder(args.settle, "settle", "ss_cold")
        hit = cycle_window(*read_waveforms(settle_run / "settle_hit.txt"))
        empty = cycle_window(*read_waveforms(settle_run / "settle_empty.txt"))
        settle_footer = f"{read_command(args.settle)}, {commit}"

        curve = read_model_curve(args.records / "scurve_model_tt.csv")
        model = (curve, curve_points(*curve))
        record_path = args.records / "scurve_tt.csv"
        record = read_scurve_record(record_path) if record_path.exists() else None
        scurve_footer = f"{MODEL_COMMAND}, " + (f"transistor points from {record_path}" if record is not None
                                                else f"model only, no transistor record {record_path}")
        scurve_footer += f", {commit}"
    except SourceError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    plot_gain(gains, gain_limit, gain_footer, args.out / "plot_gain_corners.png")
    plot_noise(frequency, density, noise_e, noise_footer, args.out / "plot_noise_density.png")
    plot_settle(hit, empty, settle_us, settle_footer, args.out / "plot_settle.png")
    plot_scurve(model, record, scurve_footer, args.out / "plot_scurve.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
