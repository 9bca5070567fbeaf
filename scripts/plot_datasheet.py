#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet.py : datasheet curves from a sign-off run
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
CORNER_LABELS = {
    "tt":        "tt, 1.8 V, 27 °C",
    "slow_cold": "slow_cold, 1.62 V, −40 °C",
    "fast_hot":  "fast_hot, 1.98 V, 125 °C",
}
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (6, 3.5)
DPI = 100


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

class Runs:
    """Run folders of a finished build, spec/BENCH/CORNER, with a build of
    its own for any bench given one."""

    def __init__(self, build, overrides=()):
        self.build = Path(build)
        self.overrides = {}
        for item in overrides:
            bench, _, folder = item.partition("=")
            if not bench or not folder:
                raise PlotError(f"--runs takes BENCH=FOLDER, not '{item}'")
            self.overrides[bench] = Path(folder)

    def file(self, bench, corner, name):
        path = self.overrides.get(bench, self.build) / "spec" / bench / corner / name
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        return path


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_columns(path, names, least=10):
    """Named columns of a whitespace table with a header line (ngspice wrdata
    with wr_vecnames and wr_singlescale), or of a CSV with a header line."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path} is empty")
    split = (lambda line: [field.strip() for field in line.split(",")]) \
        if "," in lines[0] else str.split
    header = split(lines[0])
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = split(line)
        if len(fields) != len(header):
            raise PlotError(f"{path}:{number}: {len(fields)} fields under {len(header)} names")
        for name in names:
            try:
                value = float(fields[header.index(name)])
            except ValueError:
                raise PlotError(f"{path}:{number}: '{fields[header.index(name)]}' is not a number")
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: {name} is {value}")
            columns[name].append(value)
    if len(lines) - 1 < least:
        raise PlotError(f"{path} holds {len(lines) - 1} rows, fewer than {least}")
    return columns


def read_points(path, word, least):
    """The 'WORD X vref V' lines of a bench log, as X and V lists."""
    pattern = re.compile(rf"^{word} (\S+) vref (\S+)\s*$")
    xs, vrefs = [], []
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line)
        if not match:
            continue
        try:
            x, vref = float(match.group(1)), float(match.group(2))
        except ValueError:
            raise PlotError(f"{path}: garbled line '{line}'")
        if not (math.isfinite(vref) and 0.5 < vref < 2.0):
            raise PlotError(f"{path}: VREF {vref} V is no settled reference")
        xs.append(x)
        vrefs.append(vref)
    if len(xs) < least:
        raise PlotError(f"{path} holds {len(xs)} '{word}' points, fewer than {least}")
    if any(later <= earlier for earlier, later in zip(xs, xs[1:])):
        raise PlotError(f"{path}: the '{word}' points do not rise")
    return xs, vrefs


def read_figure(path, name):
    """The last 'name = number' line of a bench log."""
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", Path(path).read_text(), re.M)
    if not values:
        raise PlotError(f"{path} prints no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise PlotError(f"{path}: {name} = '{values[-1]}' is not a number")


def read_trimmed_code(path):
    match = re.search(r"^trimmed to code (\d+)", Path(path).read_text(), re.M)
    if not match:
        raise PlotError(f"{path} prints no trimmed code")
    return int(match.group(1))


# ------------------------------------------------------------------------------
# Curve arithmetic
# ------------------------------------------------------------------------------

def value_at(frequency, values, target):
    """values at target, interpolated in log frequency."""
    for low in range(len(frequency) - 1):
        f1, f2 = frequency[low], frequency[low + 1]
        if f1 <= target <= f2:
            if f2 == f1:
                return values[low]
            share = (math.log10(target) - math.log10(f1)) / (math.log10(f2) - math.log10(f1))
            return values[low] + share * (values[low + 1] - values[low])
    raise PlotError(f"{target:g} Hz is outside the sweep")


def first_fall_through(frequency, values, level):
    """The first frequency at which values falls through level, or None."""
    for low in range(len(frequency) - 1):
        v1, v2 = values[low], values[low + 1]
        if v1 >= level > v2:
            share = (v1 - level) / (v1 - v2)
            return 10 ** (math.log10(frequency[low])
                          + share * (math.log10(frequency[low + 1]) - math.log10(frequency[low])))
    return None


# ------------------------------------------------------------------------------
# Data of each plot
# ------------------------------------------------------------------------------

def tempco_data(runs):
    curves = {}
    for corner in CORNERS:
        log = runs.file("tempco", corner, "run.log")
        curves[corner] = (*read_points(log, "temp", 13), read_trimmed_code(log),
                          read_figure(log, "tc_ppm"))
    return curves


def codes_data(runs):
    return {corner: read_points(runs.file("codes", corner, "run.log"), "code", 32)
            for corner in CORNERS}


def startup_data(runs):
    panels = [
        ("1 µs ramp from all-zero", runs.file("ramp_fast", "tt", "power_up.txt")),
        ("1 ms ramp from all-zero, code 31", runs.file("ramp_slow", "tt", "power_up.txt")),
        ("dip to 0 V, 1 µs hold", runs.file("dip", "tt", "dip_1u.txt")),
        ("dip to 0 V, 50 µs hold", runs.file("dip", "tt", "dip_50u.txt")),
    ]
    return [(title, read_columns(path, ["time", "v(vdd)", "v(vref)"], least=100))
            for title, path in panels]


def psrr_data(runs):
    curves = {}
    for corner in CORNERS:
        path = runs.file("psrr", f"{corner}_vdd_1.62", "psrr.txt")
        columns = read_columns(path, ["frequency", "psrr_curve"])
        curves[corner] = (columns["frequency"], columns["psrr_curve"],
                          value_at(columns["frequency"], columns["psrr_curve"], 100.0))
    return curves


def loop_data(runs):
    curves = {}
    for corner in CORNERS:
        path = runs.file("loop", corner, "loop_gain.txt")
        curves[corner] = read_columns(path, ["frequency", "gain_db", "phase_deg"])
    return curves


def noise_data(runs):
    path = runs.file("noise", "tt", "noise_density.txt")
    columns = read_columns(path, ["frequency", "onoise_spectrum"])
    if min(columns["onoise_spectrum"]) <= 0:
        raise PlotError(f"{path}: a noise density is not positive")
    return columns


def model_data(runs):
    path = runs.file("model", "tt", "model_samples.csv")
    columns = read_columns(path, ["sample", "error_mv", "tc_ppm"], least=1000)
    if len(set(columns["sample"])) != len(columns["sample"]):
        raise PlotError(f"{path} repeats a sample")
    return columns


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def figure(plt, rows=1, columns=1, size=SIZE, **options):
    return plt.subplots(rows, columns, figsize=size, dpi=DPI, **options)


def save(fig, output, name):
    fig.tight_layout()
    fig.savefig(output / name, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    return output / name


def draw_tempco(plt, curves, output):
    fig, axis = figure(plt)
    for corner, (temps, vrefs, code, tc_ppm) in curves.items():
        axis.plot(temps, vrefs, "o-", markersize=3, color=COLOURS[corner],
                  label=f"{corner}, code {code}, {tc_ppm:.1f} ppm/°C")
    axis.set_xlabel("Junction temperature (°C)")
    axis.set_ylabel("VREF (V)")
    axis.set_title("VREF after trim at 27 °C")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    return save(fig, output, "vref_temperature.png")


def draw_codes(plt, curves, output):
    fig, axis = figure(plt)
    for corner, (codes, vrefs) in curves.items():
        axis.plot(codes, vrefs, ".-", color=COLOURS[corner], label=CORNER_LABELS[corner])
    axis.axhline(1.2, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("Trim code")
    axis.set_ylabel("VREF (V)")
    axis.set_title("VREF against trim code")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    return save(fig, output, "vref_code.png")


def draw_startup(plt, panels, output):
    fig, axes = figure(plt, 2, 2, size=(7.5, 5))
    for axis, (title, columns) in zip(axes.flat, panels):
        time_us = [t * 1e6 for t in columns["time"]]
        axis.plot(time_us, columns["v(vdd)"], color="grey", linewidth=1, label="VDD")
        axis.plot(time_us, columns["v(vref)"], color="tab:blue", linewidth=1.2, label="VREF")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("Time (µs)", fontsize=8)
        axis.set_ylabel("V", fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
    axes.flat[0].legend(fontsize=8, loc="lower right")
    return save(fig, output, "startup.png")


def draw_psrr(plt, curves, output):
    fig, axis = figure(plt)
    for corner, (frequency, psrr_db, at_100) in curves.items():
        axis.semilogx(frequency, psrr_db, color=COLOURS[corner],
                      label=f"{corner}, 1.62 V: {at_100:.1f} dB at 100 Hz")
        axis.plot([100], [at_100], "o", color=COLOURS[corner], markersize=4)
    axis.axhline(40, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Supply rejection (dB)")
    axis.set_title("Supply rejection at VDD = 1.62 V")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    return save(fig, output, "psrr.png")


def draw_loop(plt, curves, output):
    fig, (gain, phase) = figure(plt, 2, 1, size=(6, 4.2), sharex=True)
    for corner, columns in curves.items():
        crossing = first_fall_through(columns["frequency"], columns["gain_db"], 0.0)
        label = corner if crossing is None else f"{corner}, unity gain at {crossing / 1e3:.0f} kHz"
        gain.semilogx(columns["frequency"], columns["gain_db"], color=COLOURS[corner], label=label)
        phase.semilogx(columns["frequency"], columns["phase_deg"], color=COLOURS[corner])
    gain.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (°)")
    phase.set_xlabel("Frequency (Hz)")
    gain.set_title("Loop gain at the gate line, Middlebrook injection")
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    gain.legend(fontsize=8)
    return save(fig, output, "loop_gain.png")


def draw_noise(plt, columns, output):
    from matplotlib import ticker

    fig, axis = figure(plt)
    density = [value * 1e9 for value in columns["onoise_spectrum"]]
    axis.loglog(columns["frequency"], density, color="tab:blue", label=CORNER_LABELS["tt"])
    axis.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(ticker.FormatStrFormatter("%g"))
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (nV/√Hz)")
    axis.set_title("VREF noise density, .noise estimate")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    return save(fig, output, "noise_density.png")


def draw_model(plt, columns, output):
    fig, (error, slope) = figure(plt, 1, 2, size=(7, 3.2))
    error.hist(columns["error_mv"], bins=40, color="tab:blue")
    error.set_xlabel("VREF error after one trim (mV)")
    error.set_ylabel("Samples")
    slope.hist(columns["tc_ppm"], bins=40, color="tab:green")
    slope.set_xlabel("Trimmed coefficient (ppm/°C)")
    for limit in (-5, 5):
        error.axvline(limit, color="grey", linewidth=0.8, linestyle="--")
    slope.axvline(60, color="grey", linewidth=0.8, linestyle="--")
    fig.suptitle(f"Model, {len(columns['sample'])} mismatch samples at tt", fontsize=10)
    for axis in (error, slope):
        axis.grid(alpha=0.3)
    return save(fig, output, "model_samples.png")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's curves from a sign-off run.")
    parser.add_argument("--build", default="build/signoff/rufref")
    parser.add_argument("--runs", action="append", default=[], metavar="BENCH=FOLDER",
                        help="read BENCH from another build folder, such as a signoff sim's")
    parser.add_argument("--output", default="doc")
    parser.add_argument("--without-model", action="store_true",
                        help="leave out the model histogram")
    args = parser.parse_args(argv)

    # Every input is read before anything is drawn, so a bad file leaves the
    # committed plots as they were.
    try:
        runs = Runs(args.build, args.runs)
        plots = [
            (draw_tempco, tempco_data(runs)),
            (draw_codes, codes_data(runs)),
            (draw_startup, startup_data(runs)),
            (draw_psrr, psrr_data(runs)),
            (draw_loop, loop_data(runs)),
            (draw_noise, noise_data(runs)),
        ]
        if not args.without_model:
            plots.append((draw_model, model_data(runs)))
    except (PlotError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    for draw, data in plots:
        print(f"wrote {draw(plt, data, output)}")
        plt.close("all")
    if args.without_model:
        print("plot_datasheet: model histogram left out (--without-model)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
