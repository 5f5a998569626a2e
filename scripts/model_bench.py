#!/usr/bin/env python3
# ==============================================================================
# model_bench.py: model parameters, model run and agreement
# ==============================================================================
"""Command bench of the real-number model, run by signoff at one corner."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gates_to_spice

ROOT = Path(__file__).resolve().parent.parent

BLOCK_DECKS = {
    "wake":    "benches/model/model_wake.sp",
    "loop_xa": "benches/model/model_loop_xa.sp",
    "loop_xb": "benches/model/model_loop_xb.sp",
    "output":  "benches/model/model_output.sp",
    "dc":      "benches/model/model_dc.sp",
}
WAKEUP_DECKS = {
    "g100": "benches/wakeup.sp",
    "g10":  "benches/wakeup_g10.sp",
}
BLOCK_FIGURES = {
    "wake":    ["biasok_us", "biased_us", "start_a_v", "awake_a_us", "slew_up_a", "slew_down_a",
                "start_b_v", "awake_b_us", "slew_up_b", "slew_down_b"],
    "loop_xa": ["pm_deg", "gbw_mhz"],
    "loop_xb": ["pm_deg", "gbw_mhz"],
    "output":  ["out_ohm"],
    "dc":      ["error_g10", "error_g100", "offset_v", "series_ohm", "pull_ohm",
                "active_ua", "waking_ua", "off_na"],
}
WAKEUP_FIGURES = ["ya_settle_us", "settle_us"]
MODEL_FIGURES = ["average_current_ua", "burst_us", "offset_chop0_uv", "offset_chop1_uv", "chopped_offset_uv"]

# as the transistor bench: EN 2 us into each run, 0.1 % bands
EN_AT_US = 2.0
BAND_FRACTION = 1e-3
YA_WINDOW_US = 1.0
YA_GUARD_US = 0.02
OUT_WINDOW_US = 4.0

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures printed by a run
# ------------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names, source):
    """The value of each name, from its last 'name = number' line."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{source}: {match.group(1)} is not a number: {match.group(2)!r}")
            if not math.isfinite(value):
                raise BenchError(f"{source}: {match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no figure {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def flatten(path, root, depth=0):
    """Lines of a deck file with every $ROOT include written in place."""
    if depth > 8:
        raise BenchError(f"{path}: includes nested too deep")
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and match.group(1).startswith("$ROOT/"):
            out.extend(flatten(Path(root) / match.group(1)[len("$ROOT/"):], root, depth + 1))
        elif line.strip().lower() == ".end":
            continue
        else:
            out.append(line.replace("$ROOT", str(root)))
    return out


KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


def kit_cells(lines, kit_netlist):
    """Definitions of the kit's standard cells that the lines use and do not
    define, with the kit cells that those use, as signoff adds them to a
    plain deck."""
    defined = {match.group(1).lower() for match in map(SUBCKT.match, lines) if match}
    used = set()
    for line in lines:
        if line[:1] in "xX":
            used.update(name.lower() for name in KIT_CELL.findall(line))
    wanted = sorted(used - defined)
    if not wanted:
        return []
    try:
        kit = gates_to_spice.read_kit(kit_netlist)
    except gates_to_spice.NetlistError as error:
        raise BenchError(str(error))
    names = {name.lower(): name for name in kit}
    missing = [name for name in wanted if name not in names]
    if missing:
        raise BenchError(f"the kit defines no {', '.join(missing)}")
    out = []
    added = set(defined)
    for name in wanted:
        for cell in gates_to_spice.cell_dependencies(kit, names[name]):
            if cell.lower() not in added:
                added.add(cell.lower())
                out.extend(kit[cell]["body"])
    return out


def write_deck(deck, header, netlist, root, folder, kit_netlist=None):
    """A runnable deck: the title, the corner's header and cells, the body,
    and the kit cells that the body uses."""
    lines = flatten(Path(root) / deck, root)
    if not lines:
        raise BenchError(f"{deck} is empty")
    extra = kit_cells(lines, kit_netlist) if kit_netlist else []
    text = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:] + extra + [".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / "run.sp"
    path.write_text("\n".join(text))
    return path


def run_ngspice(name, deck, folder, figures):
    log = folder / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice run {name} failed with exit code {result.returncode}, see {log}")
    return read_figures(text, figures, f"run {name}")


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def two_pole(gbw_mhz, pm_deg):
    """Second pole, in MHz, of A(s) = wu / (s (1 + s/wp2)) with the
    gain-bandwidth wu measured well below the crossing, that gives the
    measured phase margin as a follower."""
    if gbw_mhz <= 0:
        raise BenchError(f"gain-bandwidth {gbw_mhz} MHz is not positive")
    if not 0 < pm_deg < 90:
        raise BenchError(f"phase margin {pm_deg} deg lies outside a two-pole loop's 0 to 90")
    ratio = math.tan(math.radians(90 - pm_deg))
    crossing_mhz = gbw_mhz / math.sqrt(1 + ratio ** 2)
    return crossing_mhz / ratio


def model_parameters(blocks, avdd):
    wake, dc = blocks["wake"], blocks["dc"]
    positive = {name: wake[name] for name in ("slew_up_a", "slew_down_a", "slew_up_b", "slew_down_b")}
    positive.update({name: dc[name] for name in ("series_ohm", "pull_ohm", "active_ua", "waking_ua")})
    positive["out_ohm"] = blocks["output"]["out_ohm"]
    for name, value in positive.items():
        if value <= 0:
            raise BenchError(f"{name} = {value} is not positive")

    parameters = {
        "wb_avdd":       avdd,
        "wb_biasok_us":  wake["biasok_us"],
        "wb_biased_us":  wake["biased_us"],
    }
    for side, loop in (("a", "loop_xa"), ("b", "loop_xb")):
        name = f"wb_x{side}_"
        parameters[name + "gbw_mhz"] = blocks[loop]["gbw_mhz"]
        parameters[name + "p2_mhz"] = two_pole(blocks[loop]["gbw_mhz"], blocks[loop]["pm_deg"])
        parameters[name + "start_v"] = wake[f"start_{side}_v"]
        parameters[name + "lag_us"] = max(0.0, wake[f"awake_{side}_us"] - wake["biased_us"])
        parameters[name + "slew_up"] = wake[f"slew_up_{side}"]
        parameters[name + "slew_down"] = wake[f"slew_down_{side}"]
    # The channel's input offset is (E_A - E_B) / 2, so XA carries twice the
    # offset measured at the input.
    parameters.update({
        "wb_xa_out_ohm":  blocks["output"]["out_ohm"],
        "wb_xa_offset_v": 2.0 * dc["offset_v"],
        "wb_error_g10":   dc["error_g10"],
        "wb_error_g100":  dc["error_g100"],
        "wb_series_ohm":  dc["series_ohm"],
        "wb_pull_ohm":    dc["pull_ohm"],
        "wb_active_ua":   dc["active_ua"],
        "wb_waking_ua":   dc["waking_ua"],
        "wb_off_na":      max(0.0, dc["off_na"]),
    })
    return parameters


# ------------------------------------------------------------------------------
# Settling of the model's waveforms
# ------------------------------------------------------------------------------

def read_wave(path):
    """Columns t_us, ya, out, vcm, pull, connect, ready of a model run."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 7:
            raise BenchError(f"{path}:{number}: {len(fields)} fields, 7 expected")
        try:
            rows.append([float(field) for field in fields[:4]] + [int(field) for field in fields[4:]])
        except ValueError:
            raise BenchError(f"{path}:{number}: garbled line {line!r}")
    if len(rows) < 2:
        raise BenchError(f"{path}: no waveform")
    return rows


def last_exit(times, values, final, band, until):
    """Last time before until at which values enter final +- band for good,
    by linear interpolation between samples."""
    last = None
    left = False
    for index in range(len(times) - 1):
        if times[index + 1] > until:
            break
        outside_now = abs(values[index] - final) > band
        outside_next = abs(values[index + 1] - final) > band
        left = left or outside_now or outside_next
        if outside_now and not outside_next:
            edge = final + band if values[index] > final else final - band
            share = (edge - values[index]) / (values[index + 1] - values[index])
            last = times[index] + share * (times[index + 1] - times[index])
        elif outside_next:
            last = None
    if not left:
        raise BenchError("the signal never left its settling band")
    if last is None:
        raise BenchError("the signal is still outside its settling band at the end")
    return last


def mean_over(times, values, start, stop):
    picked = [value for time, value in zip(times, values) if start <= time <= stop]
    if not picked:
        raise BenchError(f"no samples between {start} and {stop} us")
    return sum(picked) / len(picked)


def settling_times(rows):
    """EN to YA within 0.1 % behind the hold, and EN to OUT within 0.1 %, in
    us, measured as the transistor bench measures them."""
    times = [row[0] for row in rows]
    ya = [row[1] for row in rows]
    out = [row[2] for row in rows]
    vcm = [row[3] for row in rows]
    pull_fall = next((row[0] for row, before in zip(rows[1:], rows) if before[4] == 1 and row[4] == 0), None)
    if pull_fall is None:
        raise BenchError("PULL never fell")

    held_to = pull_fall - YA_GUARD_US
    vcm_end = mean_over(times, vcm, times[-1] - OUT_WINDOW_US, times[-1])
    ya_final = mean_over(times, ya, pull_fall - YA_WINDOW_US, held_to)
    ya_time = last_exit(times, ya, ya_final, BAND_FRACTION * abs(ya_final - vcm_end), held_to)

    out_final = mean_over(times, out, times[-1] - OUT_WINDOW_US, times[-1])
    out_time = last_exit(times, out, out_final, BAND_FRACTION * abs(out_final - vcm_end), times[-1])
    if out_time > times[-1] - OUT_WINDOW_US:
        raise BenchError("OUT is still leaving its band in the final window")
    return ya_time - EN_AT_US, out_time - EN_AT_US


def check_offsets(model, offset_v):
    """The model's input offset in bursts at CHOP = 0 and 1 must be +offset_v
    and -offset_v, the measured offset with the sign that the latch gave."""
    for name, sign in (("offset_chop0_uv", 1.0), ("offset_chop1_uv", -1.0)):
        expected_uv = sign * offset_v * 1e6
        if abs(model[name] - expected_uv) > 1e-3 + 1e-6 * abs(expected_uv):
            raise BenchError(f"model {name} = {model[name]:.4f}, expected {expected_uv:.4f} "
                             f"from the measured offset")


def error_pct(model, transistor):
    if transistor <= 0:
        raise BenchError(f"transistor time {transistor} us is not positive")
    return 100.0 * (model - transistor) / transistor


def worst(errors):
    """The error of largest size, with its sign, and its name."""
    if not errors:
        raise BenchError("no errors to compare")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

def run_model(parameters, folder, root, pdk_root):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(pdk_root) / KIT_VERILOG
    binary = folder / "wb_model_tb.vvp"
    files = [line.strip() for line in (Path(root) / "model/files.f").read_text().splitlines() if line.strip()]
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "wb_model_tb",
                       "-o", str(binary), str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v")]
    compile_command += [str(Path(root) / name) for name in files]
    compile_command.append(str(Path(root) / "benches/model/wb_model_tb.sv"))
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stderr}")

    plusargs = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    (folder / "model.args").write_text("\n".join(plusargs) + "\n")
    log = folder / "model.log"
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", str(binary), f"+dir={folder}"] + plusargs, cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "$finish called" not in text:
        raise BenchError(f"the model run failed, see {log}")
    return read_figures(text, MODEL_FIGURES, "model run")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this bench through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    try:
        avdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), avdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    args = parser.parse_args(argv)

    try:
        header, netlist, work, avdd = environment()
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

        runs = {}
        for name, deck in {**WAKEUP_DECKS, **BLOCK_DECKS}.items():
            folder = work / name
            runs[name] = (write_deck(deck, header, netlist, ROOT, folder, Path(pdk_root) / KIT_CELLS), folder)

        # the two long transistor wake-ups start first
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {}
            for name in list(WAKEUP_DECKS) + list(BLOCK_DECKS):
                figures = WAKEUP_FIGURES if name in WAKEUP_DECKS else BLOCK_FIGURES[name]
                futures[name] = pool.submit(run_ngspice, name, runs[name][0], runs[name][1], figures)
            blocks = {name: futures[name].result() for name in BLOCK_DECKS}
            parameters = model_parameters(blocks, avdd)
            model = run_model(parameters, work / "model", ROOT, pdk_root)
            check_offsets(model, blocks["dc"]["offset_v"])
            transistor = {name: futures[name].result() for name in WAKEUP_DECKS}

        errors = {}
        for name in WAKEUP_DECKS:
            ya_model, out_model = settling_times(read_wave(work / "model" / f"model_{name}.txt"))
            print(f"transistor_ya_{name}_us = {transistor[name]['ya_settle_us']:.4f}")
            print(f"transistor_out_{name}_us = {transistor[name]['settle_us']:.4f}")
            print(f"model_ya_{name}_us = {ya_model:.4f}")
            print(f"model_out_{name}_us = {out_model:.4f}")
            errors[f"ya_{name}"] = error_pct(ya_model, transistor[name]["ya_settle_us"])
            errors[f"out_{name}"] = error_pct(out_model, transistor[name]["settle_us"])
            print(f"error_ya_{name}_pct = {errors[f'ya_{name}']:.3f}")
            print(f"error_out_{name}_pct = {errors[f'out_{name}']:.3f}")

        for name, value in parameters.items():
            print(f"parameter {name} {value:.6g}")
        name, value = worst(errors)
        print(f"worst error: {name}")
        print(f"wakeup_error_pct = {value:.4f}")
        print(f"burst_us = {model['burst_us']:.4f}")
        print(f"average_current_ua = {model['average_current_ua']:.6f}")
        print("offsets below are the host's average of CHOP = 0 and 1 bursts on the model's offset "
              "parameters, not a residual of the circuit")
        for name in ("offset_chop0_uv", "offset_chop1_uv", "chopped_offset_uv"):
            print(f"{name} = {model[name]:.4f}")
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
