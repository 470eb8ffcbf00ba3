#!/usr/bin/env python3
import argparse
import glob
import math
import os
import re
import sys

import matplotlib
import matplotlib.ticker
import numpy as np
from matplotlib.figure import Figure

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
SIZE = (6.4, 4.0)
DPI = 100
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER}|[-+]?nan|[-+]?inf)(?![\w.])", re.IGNORECASE)
HOUR = 3600.0
RESET_CODE = 16
COUNT_WINDOW = 0.1  # s, the noise bench's count from 5 ms to 105 ms

# The step bench under-reads small carriers. At 1 mV and tt it gives -0.11 mV, where a 50 ns step
# limit gives 0.52 mV and reltol 1e-5 with vntol 1 nV gives 0.57 mV, so smaller amplitudes are
# drawn as unresolved.
RESOLVED_FROM_MV = 2.0


class PlotError(Exception):
    pass


# READING RUN FOLDERS

def shown(path):
    relative = os.path.relpath(path)
    return path if relative.startswith("..") else relative


def need(path):
    if not os.path.isfile(path):
        raise PlotError(f"no {shown(path)}")
    return path


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise PlotError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def figures(path):
    """Every 'name = number' line of a log; a name printed twice keeps its last value."""
    found = {}
    with open(need(path)) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                found[match[1]] = float(match[2])
    return found


def figure(found, name, path):
    value = found.get(name)
    if value is None or not math.isfinite(value):
        raise PlotError(f"{shown(path)} prints no {name}")
    return value


def record(path, count, least=20):
    """A wrdata record written with wr_singlescale: the scale, then count columns."""
    rows = []
    with open(need(path)) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                values = []
            if len(values) != count + 1 or not all(map(math.isfinite, values)):
                raise PlotError(f"{shown(path)}:{number}: unparsed line {line.strip()[:60]!r}")
            rows.append(values)
    if len(rows) < least:
        raise PlotError(f"{shown(path)}: only {len(rows)} points")
    data = np.array(rows)
    return data[:, 0], [data[:, index] for index in range(1, count + 1)]


def vector(path, name):
    """A vector printed by ngspice's print: a table under a header of Index, the plot's scale in
    a transient, and the name. Rows past the vector's own length leave its column empty."""
    values, column = [], None
    with open(need(path)) as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] == ["Index"]:
                column = fields.index(name) if name in fields else None
            elif column is not None and fields and fields[0].isdigit() and len(fields) > column:
                index = int(fields[0])
                if index == 0:
                    values = []
                if index != len(values):
                    raise PlotError(f"{shown(path)}: {name} skips from index {len(values)} to {index}")
                values.append(float(fields[column]))
    if not values:
        raise PlotError(f"{shown(path)} prints no vector {name}")
    return np.array(values)


def deck_parameter(path, name):
    """A parameter's value on the first .param line of a run's deck that sets it."""
    with open(need(path)) as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                match = re.search(rf"\b{name}\s*=\s*(\S+)", line, re.IGNORECASE)
                if match:
                    return spice_number(match[1])
    raise PlotError(f"{shown(path)} sets no .param {name}")


def netlist_source(folder):
    """What each cell of a run was simulated from, read from the run's cells.spice."""
    path = need(os.path.join(folder, "cells.spice"))
    kinds = {"extracted layout": [], "schematic": [], "configured netlist": []}
    previous = ""
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            included = re.match(r'\.include\s+"?([^"\s]+)', line, re.IGNORECASE)
            subcircuit = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
            if included:
                kinds["configured netlist"].append(os.path.basename(included[1]))
            elif subcircuit and previous == f"* {subcircuit[1]}, extracted by Magic":
                kinds["extracted layout"].append(subcircuit[1])
            elif subcircuit and previous == f"* {subcircuit[1]}":
                kinds["schematic"].append(subcircuit[1])
            previous = line
    if not any(kinds.values()):
        raise PlotError(f"{shown(path)} names no cell")
    parts = []
    for kind, names in kinds.items():
        if names:
            short = [re.sub(r"^(arcwake_|sky130_fd_sc_hd__)", "", name) for name in names]
            parts.append(f"{kind}: {', '.join(short)}")
    return "; ".join(parts)


def corners_of(root, bench):
    return {corner: os.path.join(root, "spec", bench, corner) for corner in CORNERS}


def folder_list(folders):
    """Folders that differ only in their last part are written once, with the parts in braces."""
    names = [shown(folder) for folder in folders]
    parents = list(dict.fromkeys(os.path.dirname(name) for name in names))
    if len(names) > 1 and len(parents) == 1:
        return f"{parents[0]}/{{{','.join(os.path.basename(name) for name in names)}}}"
    return ", ".join(names)


def hertz(value):
    for scale, prefix in ((1e6, "M"), (1e3, "k"), (1.0, "")):
        if value >= scale:
            return f"{value / scale:g} {prefix}Hz"
    return f"{value:g} Hz"


def plain_ticks(axis, values):
    axis.set_major_locator(matplotlib.ticker.FixedLocator(values))
    axis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.set_minor_locator(matplotlib.ticker.NullLocator())


# FIGURE FRAME

def new_figure():
    matplotlib.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    figure_ = Figure(figsize=SIZE, dpi=DPI)
    return figure_, figure_.subplots()


def finish(figure_, axes, path, folders, runs=None, note=None):
    """The footer says what every run simulated and where the runs are."""
    lines = [f"Simulated from {source}" for source in dict.fromkeys(netlist_source(folder) for folder in folders)]
    lines.append(f"Runs: {runs or folder_list(folders)}")
    if note:
        lines += note.split("\n")
    axes.grid(True, which="major", alpha=0.3)
    figure_.text(0.01, 0.01, "\n".join(lines), fontsize=6, va="bottom", ha="left", color="0.3")
    figure_.tight_layout(rect=(0, 0.032 * len(lines) + 0.01, 1, 1))
    figure_.savefig(path, dpi=DPI, metadata={"Comment": "Generated by doc/plots.py from the run folders it names"})
    print(f"wrote {shown(path)}")


# STEP AGAINST AMPLITUDE

def step_amplitude(arguments, path):
    pattern = os.path.join(arguments.curves, "spec", "step", "*_amp_*")
    points = {}
    for folder in sorted(glob.glob(pattern)):
        corner = os.path.basename(folder).split("_amp_")[0]
        if corner in CORNERS:
            log = os.path.join(folder, "run.log")
            found = figures(log)
            amplitude = math.sqrt(2) * figure(found, "pin_rms", log) * 1e3
            points.setdefault(corner, []).append(
                (amplitude, figure(found, "vstep_mv", log), figure(found, "law_mv", log), folder))
    if "tt" not in points:
        raise PlotError(f"no step runs at tt, {shown(pattern)} (make curves)")
    for corner in CORNERS:
        if corner not in points:
            print(f"plots: step_amplitude: no {corner} runs in {shown(pattern)}, drawn without them", file=sys.stderr)

    figure_, axes = new_figure()
    hidden, folders = [], []
    for corner in (corner for corner in CORNERS if corner in points):
        rows = sorted(points[corner])
        if len(rows) < 3:
            raise PlotError(f"only {len(rows)} step runs at {corner} in {shown(pattern)}")
        amplitude, step, law = (np.array([row[index] for row in rows]) for index in range(3))
        folders += [row[3] for row in rows]
        positive = step > 0
        resolved = positive & (amplitude >= RESOLVED_FROM_MV * 0.99)
        hidden += [f"{corner} at {a:.3g} mV ({s:.3g} mV)" for a, s in zip(amplitude[~positive], step[~positive])]
        axes.plot(amplitude[positive], step[positive], "-", color=COLOURS[corner], linewidth=1.0)
        axes.plot(amplitude[resolved], step[resolved], "o", color=COLOURS[corner], markersize=3.5, label=corner)
        axes.plot(amplitude[positive & ~resolved], step[positive & ~resolved], "o", color=COLOURS[corner],
                  markerfacecolor="white", markersize=3.5)
        axes.plot(amplitude, law, "--", color=COLOURS[corner], linewidth=0.8, label=f"{corner}, source-driven law")
    axes.set_xscale("log")
    axes.set_yscale("log")
    plain_ticks(axes.xaxis, (1, 2, 3, 5, 7, 10, 15, 20))
    plain_ticks(axes.yaxis, (0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100, 200, 500))
    axes.set_xlabel("carrier amplitude at RFIN, 1 MHz (mV)")
    axes.set_ylabel("rectified step at OUTAMP (mV)")
    axes.set_title("Rectified step after 5 ms of carrier, reset code")
    axes.legend(ncol=2)
    parents = list(dict.fromkeys(os.path.dirname(folder) for folder in folders))
    runs = ", ".join(shown(os.path.join(parent, "*_amp_*")) for parent in parents)
    note = f"Open markers: under {RESOLVED_FROM_MV:g} mV the bench's step limit and tolerances do not resolve the step"
    if hidden:
        note += "\nNot drawn, step not positive: " + ", ".join(hidden)
    finish(figure_, axes, path, folders, runs, note)


# PACKET

def packet(arguments, path):
    folder = os.path.join(arguments.runs, "spec", "packet", "tt")
    time, (dout, envelope, _) = record(os.path.join(folder, "packet.txt"), 3, least=100)
    bits = {}
    with open(need(os.path.join(folder, "post.log"))) as handle:
        for line in handle:
            match = re.match(r"bits (sent|received)\s+([01]+)\s*$", line)
            if match:
                bits[match[1]] = match[2]
    if set(bits) != {"sent", "received"}:
        raise PlotError(f"{shown(os.path.join(folder, 'post.log'))} prints no bits sent and received")
    errors = sum(a != b for a, b in zip(bits["sent"], bits["received"]))

    figure_, axes = new_figure()
    envelope_axes = axes.twinx()
    envelope_axes.fill_between(time * 1e3, envelope * 1e3, color="tab:orange", alpha=0.25, linewidth=0)
    envelope_axes.set_ylabel("carrier amplitude at the generator (mV)", color="tab:orange")
    envelope_axes.set_ylim(0, 4 * max(envelope.max() * 1e3, 1e-3))
    axes.plot(time * 1e3, dout, color="black", linewidth=1.0)
    axes.set_ylim(-0.05 * dout.max(), 1.6 * dout.max())
    axes.set_zorder(envelope_axes.get_zorder() + 1)
    axes.patch.set_visible(False)
    axes.set_xlim(time[0] * 1e3, time[-1] * 1e3)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("DOUT (V)")
    axes.set_title("7 mV packet at 1 kbit/s with the detector's noise, tt")
    axes.text(0.01, 0.97, f"{'sent':9}{bits['sent']}\n{'received':9}{bits['received']}, {errors} bit errors",
              transform=axes.transAxes, va="top", fontsize=7, family="monospace")
    finish(figure_, axes, path, [folder])


# TRIM

def trim(arguments, path):
    folders = corners_of(arguments.runs, "trim")
    figure_, axes = new_figure()
    for corner, folder in folders.items():
        thresholds = vector(os.path.join(folder, "run.log"), "thresholds")
        if len(thresholds) != 32:
            raise PlotError(f"{shown(os.path.join(folder, 'run.log'))}: {len(thresholds)} thresholds, not 32")
        axes.plot(np.arange(32), thresholds, "o-", color=COLOURS[corner], markersize=2.5, linewidth=0.8, label=corner)
    axes.axvline(RESET_CODE, color="0.5", linestyle=":", linewidth=0.8)
    axes.annotate("reset code", (RESET_CODE, 0.02), xycoords=("data", "axes fraction"), xytext=(3, 0),
                  textcoords="offset points", fontsize=7, color="0.4")
    axes.set_xlabel("trim code SEL[4:0]")
    axes.set_ylabel("threshold, INN against VREF (mV)")
    axes.set_xticks(range(0, 32, 4))
    axes.set_title("Comparator threshold against trim code")
    axes.legend()
    finish(figure_, axes, path, list(folders.values()))


# NOISE SPECTRUM

def noise_spectrum(arguments, path):
    folders = corners_of(arguments.runs, "noise")
    figure_, axes = new_figure()
    bands = set()
    for corner, folder in folders.items():
        frequency, (density, _) = record(os.path.join(folder, "spectrum.txt"), 2)
        power = density ** 2
        total = math.sqrt(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2))
        bands.add(f"{hertz(frequency[0])} to {hertz(frequency[-1])}")
        axes.loglog(frequency, density * 1e6, color=COLOURS[corner], linewidth=1.0,
                    label=f"{corner}, {total * 1e3:.2f} mV rms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density at OUTAMP ($\\mu$V/$\\sqrt{\\mathrm{Hz}}$)")
    axes.set_title("Noise of OUTAMP against VREF, no carrier, C_ext leakage removed")
    axes.legend(title=f"total over {' and '.join(sorted(bands))}", title_fontsize=7)
    finish(figure_, axes, path, list(folders.values()))


# FALSE WAKE-UPS

def false_wakeups(arguments, path):
    pattern = os.path.join(arguments.records, "noise.tt_code*", "spec", "noise", "tt_code*")
    counted = [("tt", *wakeup_check(folder), folder) for folder in sorted(glob.glob(pattern))]
    if not counted:
        raise PlotError(f"no noise records {shown(pattern)} (make false-wakeups)")
    codes = ",".join(str(row[1]) for row in sorted(counted))
    runs = [shown(os.path.join(arguments.records, "noise.tt_codeNN", "spec", "noise", "tt_codeNN")) + f" (NN = {codes})"]
    resets, ci = {}, []
    for corner, folder in corners_of(arguments.runs, "noise").items():
        post = os.path.join(folder, "post.log")
        if not os.path.isfile(post):
            print(f"plots: false_wakeups: no {shown(post)}, drawn without the {corner} run", file=sys.stderr)
            continue
        resets[corner] = figure(figures(post), "rate_reset_hz", post)
        counted.append((corner, *wakeup_check(folder), folder))
        ci.append(folder)
    if ci:
        runs.append(folder_list(ci))

    figure_, axes = new_figure()
    for corner in CORNERS:
        rows = sorted(row for row in counted if row[0] == corner)
        if not rows:
            continue
        label = f"{corner}, estimate" + (f" ({resets[corner] * HOUR:.1e}/h at reset)" if corner in resets else "")
        axes.semilogy([row[1] for row in rows], [row[2] for row in rows], "o-", color=COLOURS[corner],
                      markersize=4, linewidth=0.8, label=label)
        if corner in resets:
            axes.semilogy([RESET_CODE], [resets[corner]], "o", color=COLOURS[corner], markersize=4)
        seen = [(row[1], row[3] / COUNT_WINDOW) for row in rows if row[3] > 0]
        unseen = [row[1] for row in rows if row[3] == 0]
        if seen:
            axes.semilogy(*zip(*seen), "s", color=COLOURS[corner], markerfacecolor="none", markersize=6,
                          label=f"{corner}, counted")
        if unseen:
            axes.semilogy(unseen, [1 / COUNT_WINDOW] * len(unseen), "v", color=COLOURS[corner],
                          markerfacecolor="none", markersize=6, label=f"{corner}, none counted (below)")
    axes.axhline(1 / HOUR, color="0.5", linestyle=":", linewidth=0.8)
    axes.annotate("one an hour", (RESET_CODE - 0.3, 1 / HOUR), xytext=(0, 3), textcoords="offset points",
                  fontsize=7, color="0.4")
    axes.set_xlim(RESET_CODE - 0.5, 31.5)
    axes.set_xticks(range(RESET_CODE, 32))
    axes.set_xlabel("trim code SEL[4:0]")
    axes.set_ylabel("DOUT rises from noise alone (1/s)")
    axes.set_title(f"False wake-ups, Rice estimate and {COUNT_WINDOW * 1e3:.0f} ms count, reset code 16")
    axes.legend(loc="lower right")
    finish(figure_, axes, path, [row[-1] for row in counted], "; ".join(runs))


def wakeup_check(folder):
    """Counted code, its estimate (1/s) and its count, from a noise run."""
    log, post = os.path.join(folder, "run.log"), os.path.join(folder, "post.log")
    code = figure(figures(log), "check_code", log)
    found = figures(post)
    counted = figure(found, "wakeups_counted", post)
    rate = figure(found, "rate_counted_hz", post)
    if counted > 0 and not math.isclose(rate * COUNT_WINDOW, counted, rel_tol=1e-3):
        raise PlotError(f"{shown(post)}: {counted:g} rises at {rate:g}/s do not span {COUNT_WINDOW * 1e3:g} ms")
    return int(code), figure(found, "rate_check_hz", post), counted


# START-UP

def startup(arguments, path):
    """The lines overshoot far above their settled currents while the supply ramps, so the scale
    stops at twice the settled current and the peaks are given in the footer."""
    folders = corners_of(arguments.runs, "startup")
    figure_, axes = new_figure()
    ramps, peaks, top = set(), [], 0.0
    for corner, folder in folders.items():
        time, (vbp, vbn, *_) = record(os.path.join(folder, "startup.txt"), 6)
        post = os.path.join(folder, "post.log")
        settled = figure(figures(post), "t_start_ms", post)
        ramps.add(deck_parameter(os.path.join(folder, "run.sp"), "ramp"))
        tail = time >= 0.95 * time[-1]
        top = max(top, vbp[tail].mean(), vbn[tail].mean())
        peaks.append(f"{max(vbp.max(), vbn.max()):.3g} nA at {corner}")
        axes.plot(time * 1e3, vbp, color=COLOURS[corner], linewidth=1.0, label=f"{corner} VBP")
        axes.plot(time * 1e3, vbn, color=COLOURS[corner], linewidth=1.0, linestyle="--", label=f"{corner} VBN")
        axes.axvline(settled, color=COLOURS[corner], linestyle=":", linewidth=0.8, label=f"{corner}, {settled:.2f} ms")
    if len(ramps) != 1:
        raise PlotError("the start-up runs differ in their supply ramps")
    ramp = ramps.pop()
    axes.axvspan(0, ramp * 1e3, color="0.85")
    axes.set_ylim(0, 2 * top)
    axes.set_xlabel(f"time from the start of the {ramp * 1e6:.0f} $\\mu$s supply ramp (ms)")
    axes.set_ylabel("unit device current on the bias line (nA)")
    axes.set_title("Reference start-up, dotted where every bias output is within 5%")
    axes.legend(ncol=3, loc="lower right")
    finish(figure_, axes, path, list(folders.values()), note=f"Off scale during the ramp: peaks of {', '.join(peaks)}")


# MAIN

PLOTS = {
    "step_amplitude": step_amplitude,
    "packet": packet,
    "trim": trim,
    "noise_spectrum": noise_spectrum,
    "false_wakeups": false_wakeups,
    "startup": startup,
}


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the benches' run folders.")
    parser.add_argument("--runs", default="build/signoff/arcwake", help="a signoff run's folder, holding spec/BENCH/CORNER")
    parser.add_argument("--curves", default="build/curves", help="the folder of make curves")
    parser.add_argument("--records", default="build/records", help="the folder of make false-wakeups")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--only", choices=sorted(PLOTS), action="append", help="make this plot alone")
    arguments = parser.parse_args()

    os.makedirs(arguments.out, exist_ok=True)
    failed = []
    for name in arguments.only or PLOTS:
        try:
            PLOTS[name](arguments, os.path.join(arguments.out, f"{name}.png"))
        except PlotError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
