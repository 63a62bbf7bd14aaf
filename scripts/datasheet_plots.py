#!/usr/bin/env python3
"""Plots of the datasheet."""

import argparse
import csv
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
PLOTS = ("spectrum", "levels", "dc", "ring")

# Scale of the converter: mean code 3.5 + 10 V_id, one code is 25 % of full scale
DC_LEVELS = (("m50", -0.5), ("0", 0.0), ("p50", 0.5))
FULL_SCALE_PEAK_V = 0.2
CODES_PER_VOLT = 10.0
MID_CODE = 3.5
FULL_SCALE_CODES = 4.0

# Take the model's spectrum as its bench does
RECORD = 32768
SAMPLE_RATE = 100e6
BANDWIDTH = 1e6
TONE_FULL_SCALE = 2.0
SNDR_LIMIT_DB = 66.0
SNDR_TOLERANCE_DB = 0.02

# Printed figures carry four or five decimals, so a recomputed one may differ by rounding
PERCENT_TOLERANCE = 0.002
RING_INL_LIMIT_PCT = 0.5

WIDTH_INCHES = 6.4
HEIGHT_INCHES = 4.0
DPI = 100


class InputError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")


def read_values(path):
    """Rows of signoff's values.csv, keyed by (row, where): (value, netlist)."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise InputError(f"{path}: not a values table (header 'row,where,value,unit,netlist' expected)")
    values = {}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if not fields:
            continue
        if len(fields) != 5:
            raise InputError(f"{path}:{number}: expected 5 fields, found {len(fields)}")
        row, where, value, _, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise InputError(f"{path}:{number}: not a number: {value}")
        if not np.isfinite(number_value):
            raise InputError(f"{path}:{number}: not finite: {value}")
        values[(row, where)] = (number_value, netlist)
    return values


def source_name(netlist):
    if "extract" in netlist or "layout" in netlist:
        return "extracted layout"
    if netlist == "schematic":
        return "schematic"
    return netlist


def extracted_blocks(run_folder):
    """Subcircuits of a run's cells.spice that signoff took from a layout."""
    path = os.path.join(run_folder, "cells.spice")
    print(f"datasheet_plots: reading {path}")
    text = read_text(path)
    if not re.search(r"^\.subckt\s", text, re.MULTILINE | re.IGNORECASE):
        raise InputError(f"{path}: no subcircuit")
    return set(re.findall(r"^\*\s*(\S+), extracted by Magic\s*$", text, re.MULTILINE))


# values.csv names the configuration's netlist, which stays "schematic" when a
# listed block is simulated from its layout, so the run's cells name the drawn ring.
def run_source(netlist, run_folder):
    source = source_name(netlist)
    if source == "schematic" and "ring" in extracted_blocks(run_folder):
        return "schematic, ring extracted"
    return source


def value_of(values, row, where, path):
    if (row, where) not in values:
        raise InputError(f"{path}: no row {row} at {where}")
    return values[(row, where)]


def read_figures(path):
    """Lines 'name = number' of a bench's printed output."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise InputError(f"{path}:{number}: not a number: {match.group(2)}")
    return figures


def require(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return [figures[name] for name in names]


# Read the model's spectrum at its worst corner

def spectrum_data(build, values, values_path):
    rows = [(values[(row, where)][0], where) for (row, where) in values
            if row == "sndr_db" and where in CORNERS]
    if not rows:
        raise InputError(f"{values_path}: no sndr_db row, so the model bench did not run")
    sndr, corner = min(rows)
    path = os.path.join(build, "spec", "model", corner, "codes.txt")
    print(f"datasheet_plots: reading {path}")
    try:
        codes = spectrum.read_codes(path, RECORD)
        result = spectrum.analyse(codes, SAMPLE_RATE, BANDWIDTH, TONE_FULL_SCALE)
    except spectrum.RecordError as error:
        raise InputError(str(error))
    if abs(result["sndr_db"] - sndr) > SNDR_TOLERANCE_DB:
        raise InputError(f"{path} gives {result['sndr_db']:.2f} dB, but values.csv holds {sndr:.2f} dB at {corner}")

    # Scale so that a sine of full-scale peak reads 0 dBFS
    shape = spectrum.window(RECORD)
    amplitude = 2.0 * np.abs(np.fft.rfft((codes - np.mean(codes)) * shape)) / np.sum(shape)
    frequency = np.arange(len(amplitude)) * SAMPLE_RATE / RECORD
    dbfs = 20.0 * np.log10(np.maximum(amplitude / TONE_FULL_SCALE, 1e-12))
    return {
        "corner": corner,
        "sndr_db": result["sndr_db"],
        "tone_dbfs": result["tone_dbfs"],
        "frequency": frequency[1:],
        "dbfs": dbfs[1:],
    }


def draw_spectrum(plt, data, path):
    figure, axes = new_figure(plt)
    axes.semilogx(data["frequency"], data["dbfs"], linewidth=0.5, color="tab:blue")
    axes.axvline(BANDWIDTH, color="gray", linestyle="--", linewidth=0.8, label="band edge, 1 MHz")
    axes.set_xlim(data["frequency"][0], SAMPLE_RATE / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output (dBFS)")
    axes.set_title(f"Output spectrum at {data['corner']}, model (SNDR {data['sndr_db']:.2f} dB)")
    axes.legend(loc="lower right")
    save(plt, figure, path)


# Read the SNDR against input level from the model sweeps document

def levels_data(path):
    lines = read_text(path).splitlines()
    try:
        start = lines.index("Input level")
    except ValueError:
        raise InputError(f"{path}: no 'Input level' section, so make model-levels has not run")
    section = lines[start + 2:]
    for index, line in enumerate(section):
        if index > 0 and re.fullmatch(r"-+", line) and section[index - 1]:
            section = section[:index - 1]
            break

    text = " ".join(section)
    match = re.search(r"make model-levels`` at (\w+),", text)
    if not match:
        raise InputError(f"{path}: the 'Input level' section does not name its corner")
    corner = match.group(1)

    rules = [index for index, line in enumerate(section) if re.fullmatch(r"=+(\s+=+)+", line)]
    if len(rules) != 3:
        raise InputError(f"{path}: the 'Input level' table has {len(rules)} rule lines, expected 3")
    points = []
    failed = []
    for line in section[rules[1] + 1:rules[2]]:
        fields = line.split()
        try:
            level = float(fields[0])
        except (ValueError, IndexError):
            raise InputError(f"{path}: bad row in the 'Input level' table: '{line}'")
        if len(fields) > 1 and fields[1] == "failed:":
            failed.append(level)
            continue
        try:
            sndr, tone = float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise InputError(f"{path}: bad row in the 'Input level' table: '{line}'")
        if len(fields) != 3:
            raise InputError(f"{path}: bad row in the 'Input level' table: '{line}'")
        points.append((level, sndr, tone))
    if len(points) < 3:
        raise InputError(f"{path}: fewer than three measured points in the 'Input level' table")
    points.sort()
    return {
        "corner": corner,
        "level": np.array([point[0] for point in points]),
        "sndr_db": np.array([point[1] for point in points]),
        "failed": failed,
    }


def draw_levels(plt, data, path):
    figure, axes = new_figure(plt)
    axes.plot(data["level"], data["sndr_db"], marker="o", markersize=4, color="tab:blue", label="SNDR in 1 MHz")
    axes.plot([-3.0], [SNDR_LIMIT_DB], marker="v", linestyle="none", color="tab:red",
              label=f"limit at -3 dBFS, {SNDR_LIMIT_DB:.0f} dB")
    axes.set_xlabel("Input (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"SNDR against input level at {data['corner']}, model")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right")
    save(plt, figure, path)


# Read the DC transfer of the transistor modulator

def dc_data(build, values, values_path):
    inputs = np.array([fraction * FULL_SCALE_PEAK_V for _, fraction in DC_LEVELS])
    ideal = MID_CODE + CODES_PER_VOLT * inputs
    corners = {}
    for corner in CORNERS:
        path = os.path.join(build, "spec", "modulator", corner, "post.log")
        print(f"datasheet_plots: reading {path}")
        means = np.array(require(read_figures(path), [f"mean_{name}" for name, _ in DC_LEVELS], path))
        errors = 100.0 * (means - ideal) / FULL_SCALE_CODES
        worst = float(np.max(np.abs(errors)))
        printed, netlist = value_of(values, "dc_error_pct", corner, values_path)
        if abs(worst - printed) > PERCENT_TOLERANCE:
            raise InputError(f"{path}: the means give {worst:.4f} % at {corner}, but values.csv holds {printed:.4f} %")
        source = run_source(netlist, os.path.dirname(path))
        corners[corner] = {"means": means, "errors": errors, "worst_pct": worst, "source": source}
    sources = {entry["source"] for entry in corners.values()}
    if len(sources) != 1:
        raise InputError(f"{values_path}: the corners of dc_error_pct come from {', '.join(sorted(sources))}")
    return {"inputs": inputs, "ideal": ideal, "corners": corners, "source": sources.pop()}


def draw_dc(plt, data, path):
    figure, (transfer, error) = plt.subplots(1, 2, figsize=(WIDTH_INCHES, HEIGHT_INCHES), dpi=DPI)
    millivolts = 1e3 * data["inputs"]
    span = np.linspace(millivolts[0] - 20, millivolts[-1] + 20, 2)
    transfer.plot(span, MID_CODE + CODES_PER_VOLT * span / 1e3, color="gray", linewidth=0.8, label="3.5 + 10 V_id")
    markers = {"tt": "o", "slow_hot": "s", "slow_cold": "^", "fast_cold": "D"}
    for corner, entry in data["corners"].items():
        transfer.plot(millivolts, entry["means"], marker=markers[corner], linestyle="none", markersize=4, label=corner)
        error.plot(millivolts, entry["errors"], marker=markers[corner], markersize=4, linewidth=0.8, label=corner)
    transfer.set_xlabel("V_id (mV)")
    transfer.set_ylabel("Mean code")
    transfer.legend(loc="upper left", fontsize=7)
    transfer.grid(True, linewidth=0.3)
    for limit, style in ((0.75, ":"), (1.5, "--")):
        error.axhline(limit, color="tab:red", linestyle=style, linewidth=0.8)
        error.axhline(-limit, color="tab:red", linestyle=style, linewidth=0.8)
    error.set_xlabel("V_id (mV)")
    error.set_ylabel("Error (% of full scale)")
    error.set_ylim(-2.0, 2.0)
    error.grid(True, linewidth=0.3)
    figure.suptitle(f"DC transfer, {data['source']} (limits 0.75 % at tt, 1.5 %)", fontsize=10)
    save(plt, figure, path)


# Read the ring's phase per clock against duty

def ring_data(build, values, values_path):
    path = os.path.join(build, "spec", "ring", "tt", "post.log")
    print(f"datasheet_plots: reading {path}")
    figures = read_figures(path)
    duties = sorted(int(name[6:]) for name in figures if re.fullmatch(r"phase_\d\d", name))
    if len(duties) < 3:
        raise InputError(f"{path}: fewer than three phase_NN figures")
    duty = np.array(duties) / 100.0
    phase = np.array([figures[f"phase_{value:02d}"] for value in duties])
    slope, offset = np.polyfit(duty, phase, 1)
    residuals = phase - (offset + slope * duty)
    inl = float(100.0 * np.max(np.abs(residuals)) / FULL_SCALE_CODES)
    printed = require(figures, ["inl_pct"], path)[0]
    if abs(inl - printed) > PERCENT_TOLERANCE:
        raise InputError(f"{path}: the phases give an INL of {inl:.4f} %, but the file prints {printed:.4f} %")
    _, netlist = value_of(values, "ring_inl_pct", "tt", values_path)
    return {
        "duty": duty,
        "phase": phase,
        "slope": slope,
        "offset": offset,
        "residual_pct": 100.0 * residuals / FULL_SCALE_CODES,
        "inl_pct": inl,
        "source": run_source(netlist, os.path.dirname(path)),
    }


def draw_ring(plt, data, path):
    figure, (phase, residual) = plt.subplots(1, 2, figsize=(WIDTH_INCHES, HEIGHT_INCHES), dpi=DPI)
    percent = 100.0 * data["duty"]
    phase.plot(percent, data["phase"], marker="o", markersize=4, linestyle="none", label="ring")
    phase.plot([0, 100], [data["offset"], data["offset"] + data["slope"]], color="gray", linewidth=0.8,
               label=f"fit, {data['slope']:.3f} codes at full duty")
    phase.set_xlabel("PWM duty (%)")
    phase.set_ylabel("Phase per clock (codes)")
    phase.legend(loc="upper left", fontsize=7)
    phase.grid(True, linewidth=0.3)
    residual.plot(percent, data["residual_pct"], marker="o", markersize=4, linewidth=0.8)
    residual.axhline(RING_INL_LIMIT_PCT, color="tab:red", linestyle="--", linewidth=0.8)
    residual.axhline(-RING_INL_LIMIT_PCT, color="tab:red", linestyle="--", linewidth=0.8)
    residual.set_ylim(-0.6, 0.6)
    residual.set_xlabel("PWM duty (%)")
    residual.set_ylabel("Residual (% of full scale)")
    residual.grid(True, linewidth=0.3)
    figure.suptitle(f"Ring phase against duty at tt, {data['source']} (INL {data['inl_pct']:.2f} %)", fontsize=10)
    save(plt, figure, path)


# Draw with matplotlib, imported only when a plot is drawn

def load_pyplot():
    try:
        import matplotlib
    except ImportError:
        raise InputError("matplotlib is not installed (python3 -m pip install matplotlib)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9})
    return plt


def new_figure(plt):
    return plt.subplots(figsize=(WIDTH_INCHES, HEIGHT_INCHES), dpi=DPI)


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path} ({os.path.getsize(path) // 1024} kB)")


# Print the figures that the tests check

def report(name, data):
    if name == "spectrum":
        print(f"spectrum_corner = {data['corner']}")
        print(f"spectrum_sndr_db = {data['sndr_db']:.2f}")
        print(f"spectrum_tone_dbfs = {data['tone_dbfs']:.2f}")
    elif name == "levels":
        print(f"levels_corner = {data['corner']}")
        print(f"levels_points = {len(data['level'])}")
        print(f"levels_failed = {len(data['failed'])}")
        best = int(np.argmax(data["sndr_db"]))
        print(f"levels_best_dbfs = {data['level'][best]:g}")
    elif name == "dc":
        for corner, entry in data["corners"].items():
            print(f"dc_error_{corner}_pct = {entry['worst_pct']:.4f}")
        print(f"dc_source = {data['source']}")
    elif name == "ring":
        print(f"ring_inl_pct = {data['inl_pct']:.4f}")
        print(f"ring_slope_codes = {data['slope']:.5f}")
        print(f"ring_source = {data['source']}")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default=os.path.join(ROOT, "build", "signoff", "lazuli_gate"),
                        help="signoff build folder of the models configuration")
    parser.add_argument("--sweeps", default=os.path.join(ROOT, "doc", "model_sweeps.rst"),
                        help="document that make model-levels writes")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc"), help="folder for the PNG files")
    parser.add_argument("--plots", default=",".join(PLOTS), help="comma-separated subset of " + ", ".join(PLOTS))
    parser.add_argument("--print-only", action="store_true", help="print the figures and draw nothing")
    options = parser.parse_args(arguments)
    sys.stdout.reconfigure(line_buffering=True)

    chosen = [name for name in options.plots.split(",") if name]
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        print(f"datasheet_plots: unknown plot {', '.join(unknown)}", file=sys.stderr)
        return 2

    # Read and draw every chosen plot
    values_path = os.path.join(options.build, "spec", "values.csv")
    readers = {
        "spectrum": lambda values: spectrum_data(options.build, values, values_path),
        "levels": lambda values: levels_data(options.sweeps),
        "dc": lambda values: dc_data(options.build, values, values_path),
        "ring": lambda values: ring_data(options.build, values, values_path),
    }
    drawers = {"spectrum": draw_spectrum, "levels": draw_levels, "dc": draw_dc, "ring": draw_ring}
    failures = 0
    values = None
    values_error = None
    plt = None
    for name in chosen:
        try:
            if name != "levels":
                if values is None and values_error is None:
                    print(f"datasheet_plots: reading {values_path}")
                    try:
                        values = read_values(values_path)
                    except InputError as error:
                        values_error = error
                if values_error is not None:
                    raise values_error
            data = readers[name](values)
            report(name, data)
            if not options.print_only:
                if plt is None:
                    plt = load_pyplot()
                os.makedirs(options.output, exist_ok=True)
                drawers[name](plt, data, os.path.join(options.output, f"datasheet_{name}.png"))
        except InputError as error:
            print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
            failures += 1
    if failures:
        print(f"datasheet_plots: {failures} of {len(chosen)} plots failed", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
