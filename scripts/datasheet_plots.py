#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py: datasheet curves from the datasheet sweep runs
# ==============================================================================

import argparse
import math
import os
import re
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

# the lowest CMRR at 1 kHz of the 30 samples at tt of the cmrr row, extracted
CMRR_SAMPLE  = 21
DRAWN        = ("wb_mdoa", "wb_feedback", "wb_hold", "wb_bias")
SWING_SLOPE  = 98         # V/V, the swing bench's incremental gain at gain 100
NOISE_LIMIT  = 80e-9      # V/rtHz at 1 kHz
CMRR_LIMIT   = 66         # dB at 1 kHz
LOGIC_HALF   = 0.5        # of DVDD

WIDTH_IN   = 6.4
HEIGHT_IN  = 4.0
DPI        = 100

RUN_LINE = re.compile(r"^\*\s*run at (\S+), ([-+0-9.eE]+) V, ([-+0-9.eE]+) C\s*$")


class DataError(Exception):
    """A run output that cannot be read."""


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_folder(runs, bench, where):
    """Folder of one run of a bench, such as tt or tt_sample_26."""
    folder = os.path.join(runs, "spec", bench, where)
    if not os.path.isdir(folder):
        raise DataError(f"{folder}: no run of bench {bench} at {where}")
    return folder


def last_sample(runs, bench, corner="tt"):
    """Highest mismatch sample run of a bench at a corner."""
    folder = os.path.join(runs, "spec", bench)
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    try:
        names = os.listdir(folder)
    except OSError as err:
        raise DataError(f"{folder}: {err}") from err
    samples = [int(match.group(1)) for match in map(pattern.match, names) if match]
    if not samples:
        raise DataError(f"{folder}: no mismatch sample at {corner}")
    return max(samples)


def read_corner(folder):
    """(corner, vdd, temp) from the first lines of the run's deck."""
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as handle:
            head = [next(handle, "") for _ in range(5)]
    except OSError as err:
        raise DataError(f"{path}: {err}") from err
    for line in head:
        match = RUN_LINE.match(line.strip())
        if match:
            return match.group(1), float(match.group(2)), float(match.group(3))
    raise DataError(f"{path}: no line '* run at CORNER, VDD V, TEMP C' at the top")


def cell_view(runs, cell):
    """'extracted' or 'schematic', from the netlist of one cell that the run used."""
    netlists = os.path.join(runs, "netlists")
    extracted = os.path.isfile(os.path.join(netlists, f"{cell}.spice"))
    schematic = os.path.isfile(os.path.join(netlists, f"{cell}.schematic.spice"))
    if extracted == schematic:
        raise DataError(f"{netlists}: expected exactly one netlist of {cell}, "
                        f"extracted or schematic")
    return "extracted" if extracted else "schematic"


def blocks_view(runs, cells=DRAWN):
    """Which drawn blocks the run simulated extracted, in words for a footnote."""
    extracted = [cell for cell in cells if cell_view(runs, cell) == "extracted"]
    if len(extracted) == len(cells):
        return "every analog block extracted from layout"
    if not extracted:
        return "every analog block from its schematic"
    return f"{', '.join(extracted)} extracted from layout, the other blocks from their schematics"


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    names lists the expected header, scale first; the scale must rise or fall
    monotonically. Returns {name: [values]}.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as err:
        raise DataError(f"{path}: {err}") from err
    if not lines:
        raise DataError(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    if header != [name.lower() for name in names]:
        raise DataError(f"{path}: header {' '.join(lines[0])!r}, expected {' '.join(names)!r}")

    columns = [[] for _ in names]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for column, text in zip(columns, fields):
            try:
                value = float(text)
            except ValueError as err:
                raise DataError(f"{path}:{number}: {text!r} is not a number") from err
            if not math.isfinite(value):
                raise DataError(f"{path}:{number}: {text!r} is not finite")
            column.append(value)

    scale = columns[0]
    if len(scale) < 2:
        raise DataError(f"{path}: fewer than two points")
    steps = [b - a for a, b in zip(scale, scale[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise DataError(f"{path}: the scale {names[0]} is not monotonic")
    return dict(zip(names, columns))


# ------------------------------------------------------------------------------
# Figures from the curves
# ------------------------------------------------------------------------------

def cmrr_db(differential, common):
    """CMRR in dB at each frequency, from two (frequency, gain) column pairs."""
    freq_d, gain_d = differential
    freq_c, gain_c = common
    if len(freq_d) != len(freq_c):
        raise DataError(f"differential and common-mode sweeps have {len(freq_d)} "
                        f"and {len(freq_c)} points")
    result = []
    for f_d, f_c, g_d, g_c in zip(freq_d, freq_c, gain_d, gain_c):
        if abs(f_d - f_c) > 1e-9 * abs(f_d):
            raise DataError(f"frequencies {f_d:g} and {f_c:g} Hz do not match")
        if g_d <= 0 or g_c <= 0:
            raise DataError(f"gain at {f_d:g} Hz is not positive")
        result.append(20 * math.log10(g_d / g_c))
    return result


def value_at_log(scale, values, at):
    """values at `at`, linear in log(scale) between the two nearest points."""
    pairs = sorted(zip(scale, values))
    if not pairs[0][0] <= at <= pairs[-1][0] or pairs[0][0] <= 0:
        raise DataError(f"{at:g} lies outside the sweep from {pairs[0][0]:g} to {pairs[-1][0]:g}")
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= at <= x1:
            if x1 == x0:
                return y0
            weight = math.log(at / x0) / math.log(x1 / x0)
            return y0 + weight * (y1 - y0)
    raise DataError(f"{at:g} not found in the sweep")


def swing_edges(vd, out, min_slope=SWING_SLOPE):
    """(low, high) OUT where the incremental gain last holds min_slope.

    The walk starts at the point nearest zero input and goes out on each side
    while every step keeps the slope, as the swing bench does.
    """
    pairs = sorted(zip(vd, out))
    xs = [x for x, _ in pairs]
    ys = [y for _, y in pairs]
    slopes = [(ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i]) for i in range(len(xs) - 1)]
    centre = min(range(len(xs)), key=lambda i: abs(xs[i]))
    if centre >= len(slopes) or slopes[centre] < min_slope:
        raise DataError(f"incremental gain below {min_slope:g} at zero input")

    top = centre
    while top < len(slopes) and slopes[top] >= min_slope:
        top += 1
    bottom = centre
    while bottom > 0 and slopes[bottom - 1] >= min_slope:
        bottom -= 1
    if top == len(slopes) or bottom == 0:
        raise DataError(f"incremental gain still at least {min_slope:g} at an end of the sweep")
    return min(ys[bottom], ys[top]), max(ys[bottom], ys[top])


def join_sweeps(first, second, tolerance=1e-12):
    """One rising sweep from two (scale, values) halves that share one point."""
    pairs = sorted(list(zip(*first)) + list(zip(*second)))
    joined = [pairs[0]]
    shared = 0
    for pair in pairs[1:]:
        if abs(pair[0] - joined[-1][0]) <= tolerance:
            shared += 1
            continue
        joined.append(pair)
    if shared != 1:
        raise DataError(f"the two halves of a sweep share {shared} points, expected one")
    return [x for x, _ in joined], [y for _, y in joined]


def first_rise(time, signal, level):
    """Time at which signal first rises through level, interpolated."""
    for i in range(len(time) - 1):
        if signal[i] < level <= signal[i + 1]:
            fraction = (level - signal[i]) / (signal[i + 1] - signal[i])
            return time[i] + fraction * (time[i + 1] - time[i])
    raise DataError(f"the signal never rises through {level:g}")


# ------------------------------------------------------------------------------
# Readers of each curve
# ------------------------------------------------------------------------------

def read_wakeup(runs):
    folder = run_folder(runs, "wakeup_trace", "tt")
    data = read_wrdata(os.path.join(folder, "wakeup_trace.txt"),
                       ["time", "v(en)", "v(out)", "v(ready)"])
    time, enable, ready = data["time"], data["v(en)"], data["v(ready)"]
    dvdd = max(enable)
    t_enable = first_rise(time, enable, LOGIC_HALF * dvdd)
    t_ready = first_rise(time, ready, LOGIC_HALF * dvdd)
    if t_ready <= t_enable:
        raise DataError("READY rises before EN")
    return {"corner": read_corner(folder), "time": time, "en": enable, "out": data["v(out)"],
            "ready": ready, "dvdd": dvdd, "t_enable": t_enable, "t_ready": t_ready}


def read_transfer(runs):
    folder = run_folder(runs, "transfer", "tt")
    names = ["v-sweep", "v(out)", "v(vcm)"]
    curves = {}
    data = read_wrdata(os.path.join(folder, "transfer_g10.txt"), names)
    curves[10] = (data["v-sweep"], data["v(out)"])
    halves = []
    for half in ("low", "high"):
        data = read_wrdata(os.path.join(folder, f"transfer_g100_{half}.txt"), names)
        halves.append((data["v-sweep"], data["v(out)"]))
    curves[100] = join_sweeps(*halves)
    low, high = swing_edges(*curves[100])
    return {"corner": read_corner(folder), "curves": curves, "swing": (low, high)}


def read_noise(runs):
    folder = run_folder(runs, "noise_density", "tt")
    data = read_wrdata(os.path.join(folder, "noise_density.txt"),
                       ["frequency", "inoise_spectrum", "onoise_spectrum"])
    if min(data["inoise_spectrum"]) <= 0:
        raise DataError(f"{folder}: input noise density not positive")
    density = data["inoise_spectrum"]
    return {"corner": read_corner(folder), "frequency": data["frequency"], "density": density,
            "at_1k": value_at_log(data["frequency"], density, 1e3)}


def read_cmrr(runs, sample=None):
    if sample is None:
        sample = last_sample(runs, "cmrr_sweep")
    folder = run_folder(runs, "cmrr_sweep", f"tt_sample_{sample}")
    differential = read_wrdata(os.path.join(folder, "cmrr_differential.txt"),
                               ["frequency", "differential"])
    common = read_wrdata(os.path.join(folder, "cmrr_common.txt"), ["frequency", "common"])
    frequency = differential["frequency"]
    rejection = cmrr_db((frequency, differential["differential"]),
                        (common["frequency"], common["common"]))
    return {"corner": read_corner(folder), "sample": sample, "frequency": frequency, "cmrr": rejection,
            "at_1k": value_at_log(frequency, rejection, 1e3)}


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def footnote(figure, corner, view, command, bench):
    name, vdd, temp = corner
    text = (f"{name}, {vdd:g} V, {temp:g} C, {view}\n"
            f"{command} (signoff sim sweeps/datasheet.toml {bench} --corner {name})")
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")


def save(pyplot, figure, path):
    figure.savefig(path, metadata={"Software": "scripts/datasheet_plots.py, matplotlib"})
    pyplot.close(figure)


def new_figure(pyplot, rows=1, ratios=None):
    figure, axes = pyplot.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True,
                                   gridspec_kw={"height_ratios": ratios} if ratios else None)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.91, bottom=0.21, hspace=0.08)
    return figure, axes


def plot_wakeup(pyplot, wakeup, path, view, command):
    figure, (top, bottom) = new_figure(pyplot, 2, [3, 1])
    us = [t * 1e6 for t in wakeup["time"]]
    top.plot(us, wakeup["out"], color="C0", linewidth=1.2)
    top.set_ylabel("OUT (V)")
    top.grid(True, linewidth=0.4, alpha=0.5)
    delay = (wakeup["t_ready"] - wakeup["t_enable"]) * 1e6
    top.axvline(wakeup["t_ready"] * 1e6, color="0.5", linewidth=0.8, linestyle="--")
    low, high = top.get_ylim()
    top.text(wakeup["t_ready"] * 1e6 + 0.4, low + 0.5 * (high - low), f"READY\n{delay:.1f} us\nafter EN",
             ha="left", va="center", fontsize=8, color="0.3")
    top.set_title("Wake-up from EN, gain 100, +5 mV", fontsize=10)

    # logic traces stacked, each scaled to 0..1
    dvdd = wakeup["dvdd"]
    bottom.plot(us, [v / dvdd + 1.5 for v in wakeup["en"]], color="C2", linewidth=1.0)
    bottom.plot(us, [v / dvdd for v in wakeup["ready"]], color="C3", linewidth=1.0)
    bottom.set_yticks([0.5, 2.0], ["READY", "EN"])
    bottom.set_ylim(-0.3, 2.8)
    bottom.set_xlabel("Time (us)")
    bottom.set_xlim(us[0], us[-1])
    bottom.grid(True, axis="x", linewidth=0.4, alpha=0.5)
    footnote(figure, wakeup["corner"], view, command, "wakeup_trace")
    save(pyplot, figure, path)


def plot_transfer(pyplot, transfer, path, view, command):
    figure, axes = new_figure(pyplot)
    for gain, color in ((100, "C0"), (10, "C1")):
        vd, out = transfer["curves"][gain]
        axes.plot([v * 1e3 for v in vd], out, color=color, linewidth=1.2, label=f"gain {gain}")
    low, high = transfer["swing"]
    for level in (low, high):
        axes.axhline(level, color="0.5", linewidth=0.8, linestyle="--")
    axes.text(-8.7, high + 0.03, f"gain 100, incremental gain {SWING_SLOPE} or more "
              f"from {low:.3f} to {high:.3f} V", fontsize=8, color="0.3")
    axes.set_ylim(0, transfer["corner"][1])
    axes.set_xlim(-9, 9)
    axes.set_xlabel("vd = INP - INN (mV)")
    axes.set_ylabel("OUT (V)")
    axes.set_title("DC transfer", fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(loc="lower right", bbox_to_anchor=(1.0, 0.12), fontsize=8)
    footnote(figure, transfer["corner"], view, command, "transfer")
    save(pyplot, figure, path)


def plot_noise(pyplot, noise, path, view, command):
    figure, axes = new_figure(pyplot)
    axes.loglog(noise["frequency"], [d * 1e9 for d in noise["density"]], color="C0", linewidth=1.2)
    at_1k = noise["at_1k"] * 1e9
    axes.plot([1e3], [at_1k], marker="o", color="C0", markersize=4)
    axes.annotate(f"{at_1k:.1f} nV/rtHz at 1 kHz (limit {NOISE_LIMIT * 1e9:.0f})",
                  xy=(1e3, at_1k), xytext=(8, 10), textcoords="offset points", fontsize=8)
    axes.set_xlim(noise["frequency"][0], noise["frequency"][-1])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (nV/rtHz)")
    axes.set_title("Input-referred noise density, gain 100, bridge arms included", fontsize=10)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    footnote(figure, noise["corner"], view, command, "noise_density")
    save(pyplot, figure, path)


def plot_cmrr(pyplot, cmrr, path, view, command):
    figure, axes = new_figure(pyplot)
    axes.semilogx(cmrr["frequency"], cmrr["cmrr"], color="C0", linewidth=1.2)
    axes.plot([1e3], [cmrr["at_1k"]], marker="o", color="C0", markersize=4)
    axes.annotate(f"{cmrr['at_1k']:.1f} dB at 1 kHz", xy=(1e3, cmrr["at_1k"]),
                  xytext=(0, -16), textcoords="offset points", ha="center", fontsize=8)
    axes.axhline(CMRR_LIMIT, color="0.5", linewidth=0.8, linestyle="--")
    axes.text(cmrr["frequency"][0] * 1.3, CMRR_LIMIT + 1, f"limit at 1 kHz, {CMRR_LIMIT} dB",
              fontsize=8, color="0.3")
    axes.set_xlim(cmrr["frequency"][0], cmrr["frequency"][-1])
    axes.set_ylim(min(CMRR_LIMIT, min(cmrr["cmrr"])) - 10, max(cmrr["cmrr"]) + 8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("CMRR (dB)")
    title = f"CMRR, gain 10, mismatch sample {cmrr['sample']}"
    if cmrr["sample"] == CMRR_SAMPLE:
        title += ", the lowest at 1 kHz of the cmrr row at tt"
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    footnote(figure, cmrr["corner"], view, command, "cmrr_sweep")
    save(pyplot, figure, path)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet curves as PNG files")
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff", "datasheet"),
                        help="output folder of signoff sim sweeps/datasheet.toml")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc"), help="folder of the PNG files")
    parser.add_argument("--cmrr-sample", type=int, help="mismatch sample of the CMRR curve "
                        "(default: the last one run)")
    parser.add_argument("--command", default="make datasheet", help="command named in the footnotes")
    args = parser.parse_args(argv)

    # every curve is read before any file is written
    try:
        view = blocks_view(args.runs)
        wakeup = read_wakeup(args.runs)
        transfer = read_transfer(args.runs)
        noise = read_noise(args.runs)
        cmrr = read_cmrr(args.runs, args.cmrr_sample)
    except DataError as err:
        print(f"datasheet_plots: {err}", file=sys.stderr)
        return 1

    # imported here so that the readers can be tested without matplotlib
    try:
        import matplotlib
    except ImportError:
        print("datasheet_plots: matplotlib is not installed (python3 -m pip install matplotlib)",
              file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    from matplotlib import pyplot

    os.makedirs(args.output, exist_ok=True)
    plot_wakeup(pyplot, wakeup, os.path.join(args.output, "datasheet_wakeup.png"), view, args.command)
    plot_transfer(pyplot, transfer, os.path.join(args.output, "datasheet_transfer.png"), view,
                  args.command)
    plot_noise(pyplot, noise, os.path.join(args.output, "datasheet_noise.png"), view, args.command)
    plot_cmrr(pyplot, cmrr, os.path.join(args.output, "datasheet_cmrr.png"), view, args.command)

    print(f"wake-up: READY {(wakeup['t_ready'] - wakeup['t_enable']) * 1e6:.2f} us after EN")
    print(f"transfer: gain 100 holds {SWING_SLOPE} V/V from {transfer['swing'][0]:.4f} "
          f"to {transfer['swing'][1]:.4f} V")
    print(f"noise: {noise['at_1k'] * 1e9:.2f} nV/rtHz at 1 kHz")
    print(f"cmrr: {cmrr['at_1k']:.2f} dB at 1 kHz, sample {cmrr['sample']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
