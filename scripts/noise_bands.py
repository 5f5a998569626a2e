#!/usr/bin/env python3
# ==============================================================================
# noise_bands.py: sampled noise figures from a .noise spectrum
# ==============================================================================

import argparse
import array
import bisect
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from datasheet_plots import DataError, read_wrdata  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SPECTRUM_FILE = "noise_spectrum.txt"
DEVICES_FILE  = "noise_devices.raw"
DECK_FILE     = "run.sp"
COLUMNS       = ["frequency", "inoise_spectrum", "onoise_spectrum"]
SAMPLE_BAND   = (0.1, 100e6)   # Hz, what one sample holds
LOW_BAND      = (0.1, 10.0)    # Hz, respiration and pulse
BURST_HZ      = 100.0
GAIN_AT_HZ    = 10.0           # in-band gain, well below the loop's corner

OPAMP_CELL    = "wb_mdoa"
SCHEMATIC     = os.path.join(ROOT, "spice", "wb_mdoa.spice")
FIRST_STAGE   = ("xp1", "xn1", "xp2", "xn2", "xmirror1", "xmirror2")
SUM_TOLERANCE = 0.01           # device totals against onoise_spectrum, in power
NEAR_IMAGES   = 1000           # images integrated one by one

# 8-point Gauss-Legendre abscissae and weights on [-1, 1]
GAUSS = [(sign * node, weight) for node, weight in
         ((0.1834346424956498, 0.3626837833783620), (0.5255324099163290, 0.3137066458778873),
          (0.7966664774136267, 0.2223810344533745), (0.9602898564975363, 0.1012285362903763))
         for sign in (-1, 1)]


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

class Spectrum:
    """A one-sided power density in V^2/Hz, a power law between grid points."""

    def __init__(self, frequency, density):
        if len(frequency) != len(density) or len(frequency) < 2:
            raise DataError("a spectrum needs two or more points, one density a frequency")
        if any(f <= 0 for f in frequency) or any(b <= a for a, b in zip(frequency, frequency[1:])):
            raise DataError("the frequencies must be positive and rising")
        if any(not math.isfinite(d) or d <= 0 for d in density):
            raise DataError("every density must be positive and finite")
        self.frequency = list(frequency)
        self.density = list(density)
        self.slope = [math.log(s2 / s1) / math.log(f2 / f1) for f1, f2, s1, s2
                      in zip(frequency, frequency[1:], density, density[1:])]

        # cumulative power at each grid point
        self.cumulative = [0.0]
        for index in range(len(frequency) - 1):
            self.cumulative.append(self.cumulative[-1] + self.segment(index, frequency[index + 1]))
        self.cursor = 0

    def segment(self, index, high):
        """Power from grid point index up to high, inside that segment."""
        f1, f2 = self.frequency[index], self.frequency[index + 1]
        s1, s2 = self.density[index], self.density[index + 1]
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            return s1 * f1 * math.log(high / f1)
        return s1 * f1 / (slope + 1) * ((high / f1) ** (slope + 1) - 1)

    def power_to(self, f):
        """Power from the lowest grid frequency to f."""
        if not self.frequency[0] <= f <= self.frequency[-1]:
            raise DataError(f"{f:g} Hz lies outside the spectrum, {self.frequency[0]:g} to {self.frequency[-1]:g} Hz")

        # calls mostly rise, so the search starts where the last one ended
        if self.frequency[self.cursor] > f:
            self.cursor = 0
        while self.cursor < len(self.frequency) - 2 and self.frequency[self.cursor + 1] <= f:
            self.cursor += 1
        return self.cumulative[self.cursor] + self.segment(self.cursor, f)

    def power(self, low, high):
        if not low < high:
            raise DataError(f"a band must rise, not {low:g} to {high:g} Hz")
        return self.power_to(high) - self.power_to(low)

    def weighted(self, low, high, weight):
        """Power from low to high with the density times weight(f)."""
        if not low < high:
            raise DataError(f"a band must rise, not {low:g} to {high:g} Hz")
        if not (self.frequency[0] <= low and high <= self.frequency[-1]):
            raise DataError(f"{low:g} to {high:g} Hz lies outside the spectrum, "
                            f"{self.frequency[0]:g} to {self.frequency[-1]:g} Hz")

        # Gauss-Legendre in log f on each piece between grid points
        first = bisect.bisect_right(self.frequency, low)
        last = bisect.bisect_left(self.frequency, high)
        edges = [low] + self.frequency[first:last] + [high]
        total = 0.0
        for index, (a, b) in enumerate(zip(edges, edges[1:]), start=first - 1):
            f1, s1, slope = self.frequency[index], self.density[index], self.slope[index]
            middle, half = 0.5 * math.log(a * b), 0.5 * math.log(b / a)
            for node, factor in GAUSS:
                f = math.exp(middle + half * node)
                total += factor * half * f * s1 * (f / f1) ** slope * weight(f)
        return total


def images(spectrum, band, rate):
    """Power that sampling at rate folds into band from every image of it."""
    low, high = band
    if not 0 < low < high <= rate / 2:
        raise DataError(f"the band {low:g} to {high:g} Hz must lie inside half the rate of {rate:g} Hz")
    return sum(spectrum.power(a, b) for a, b in image_bands(band, rate, spectrum.frequency[-1], 1))


def image_bands(band, rate, top, first, last=None):
    """Image intervals of band at multiples first to last of rate, cut at top."""
    low, high = band
    k = first
    while k * rate - high <= top and (last is None or k <= last):
        yield k * rate - high, min(k * rate - low, top)
        if k * rate + low < top:
            yield k * rate + low, min(k * rate + high, top)
        k += 1


def band_power(spectrum, band, rate, weight=None, cycle=1):
    """Power in band of samples taken at rate, of the density times weight(f).

    The band itself plus every image of it at multiples of rate up to the top of
    the spectrum, as band power plus images() gives with no weight. weight must
    repeat every cycle multiples of rate (1 or 2) and be even about each.
    """
    low, high = band
    if not 0 < low < high <= rate / 2:
        raise DataError(f"the band {low:g} to {high:g} Hz must lie inside half the rate of {rate:g} Hz")
    if cycle not in (1, 2):
        raise DataError(f"a weight must repeat every one or two images, not {cycle}")

    def piece(a, b):
        return spectrum.power(a, b) if weight is None else spectrum.weighted(a, b, weight)

    top = spectrum.frequency[-1]
    last = math.floor(top / rate - 0.5)
    if last <= NEAR_IMAGES:
        return piece(low, high) + sum(piece(a, b) for a, b in image_bands(band, rate, top, 1))

    # near images one by one
    total = piece(low, high)
    total += sum(piece(a, b) for a, b in image_bands(band, rate, top, 1, NEAR_IMAGES - 1))

    # Far images: the density is smooth across each cell of width rate, and the
    # weight is even about its centre, so the linear trend of the density cancels
    # and each image takes the mean weight times its share of the cell. An
    # alternating weight leaves only the end terms of an alternating sum.
    if weight is None:
        means = [1.0]
    else:
        means = [sum(factor * weight(j * rate + 0.5 * (low + high) + 0.5 * (high - low) * node)
                     for node, factor in GAUSS) / 2 for j in range(cycle)]
    mean = sum(means) / len(means)
    share = 2 * (high - low) / rate
    total += mean * share * spectrum.power((NEAR_IMAGES - 0.5) * rate, (last + 0.5) * rate)
    if cycle == 2:
        def pair(k):
            return spectrum.power(k * rate - high, k * rate - low) + spectrum.power(k * rate + low, k * rate + high)
        swing = 0.5 * (means[0] - means[1])
        total += swing * 0.5 * ((-1) ** NEAR_IMAGES * pair(NEAR_IMAGES) + (-1) ** last * pair(last))

    # images past the last whole cell, cut at the top
    total += sum(piece(a, b) for a, b in image_bands(band, rate, top, last + 1))
    return total


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_number(text):
    """Value of a SPICE number such as 0.9 or 46u; None for an expression."""
    match = NUMBER.match(text.lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def device_key(model, params):
    """Kit device type and drawn length, which extraction keeps while it renames and splits devices."""
    length = spice_number(params.get("l", ""))
    return None if model is None or length is None else (model, f"{length:.6g}")


class Netlist:
    """Cells and top-level instances of a deck and of the files it includes from its own folder."""

    def __init__(self, path):
        self.folder = os.path.dirname(os.path.abspath(path))
        self.cells = {}
        self.top = {}
        self.read(path)

    def read(self, path):
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as err:
            raise DataError(f"{path}: {err}") from err

        # join continuations, drop comments
        lines = []
        for line in text.lower().splitlines():
            line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

        cell, control = None, False
        for line in lines:
            tokens = re.sub(r"\s*=\s*", "=", line).split()
            if tokens[0] in (".control", ".endc"):
                control = tokens[0] == ".control"
            elif control:
                continue
            elif tokens[0] == ".include" and len(tokens) > 1:
                # the kit's files lie outside the run folder and hold no cell of the project
                included = os.path.join(os.path.dirname(path), tokens[1].strip("'\""))
                if os.path.abspath(included).startswith(self.folder + os.sep):
                    self.read(included)
            elif tokens[0] == ".subckt":
                cell = self.cells.setdefault(tokens[1], {})
            elif tokens[0] == ".ends":
                cell = None
            elif not tokens[0].startswith("."):
                positional = [token for token in tokens[1:] if "=" not in token]
                params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
                if tokens[0][0] == "x" and positional:
                    model = positional[-1]
                elif tokens[0][0] == "m" and len(positional) > 4:
                    model = positional[4]
                else:
                    model = None
                (self.top if cell is None else cell)[tokens[0]] = (model, params)

    def instances_of(self, name):
        """Paths of every instance of cell name below the top level."""
        found = []

        def walk(scope, where):
            for instance, (model, _) in scope.items():
                if model == name:
                    found.append(".".join(where + [instance]))
                elif model in self.cells:
                    walk(self.cells[model], where + [instance])

        walk(self.top, [])
        return found

    def leaf(self, device, within):
        """(instance of cell within or None, kit model, parameters) behind an ngspice device name."""
        parts = device.split(".")
        if parts[0] not in self.top:
            parts = parts[1:]   # ngspice puts the element letter first, as in m.xdut.xa.xp1.m...
        scope, where, owner = self.top, [], None
        for part in parts:
            if part not in scope:
                raise DataError(f"device {device}: no instance {part} in {'.'.join(where) or 'the top level'} "
                                f"of the deck")
            model, params = scope[part]
            where.append(part)
            if model not in self.cells:
                return owner, model, params
            if model == within:
                owner = ".".join(where)
            scope = self.cells[model]
        raise DataError(f"device {device}: ends at a cell of the deck, not at a device")


def first_stage_keys(schematic=SCHEMATIC):
    """Keys of the devices that the choppers exchange, from the op-amp's schematic.

    The tails are left out. Their noise reaches the pairs as a common-mode
    current, which no chopper turns over, so it stays in the average.
    """
    cell = Netlist(schematic).cells.get(OPAMP_CELL)
    if cell is None:
        raise DataError(f"{schematic}: no cell {OPAMP_CELL}")
    keys = {}
    for name in FIRST_STAGE:
        if name not in cell:
            raise DataError(f"{schematic}: {OPAMP_CELL} has no device {name}")
        keys[name] = device_key(*cell[name])
        if keys[name] is None:
            raise DataError(f"{schematic}: {name} has no kit type and length")
    for name, device in cell.items():
        if name not in keys and device_key(*device) in keys.values():
            raise DataError(f"{schematic}: {name} has the type and length of the first stage, "
                            f"so an extracted netlist cannot tell them apart")
    return set(keys.values())


# ------------------------------------------------------------------------------
# Device noise
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of a binary ngspice raw file of one real plot, {name: [values]}."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as err:
        raise DataError(f"{path}: {err}") from err
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DataError(f"{path}: no line 'Binary:', not a binary raw file")
    try:
        lines = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError as err:
        raise DataError(f"{path}: the header is not text") from err

    fields, names = {}, []
    for number, line in enumerate(lines, start=1):
        if "variables" in fields and fields["variables"] == "":
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise DataError(f"{path}:{number}: {line.strip()!r} is not variable {len(names)}")
            names.append(parts[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise DataError(f"{path}:{number}: {line.strip()!r} is not a header line")
        fields[key.strip().lower()] = value.strip()

    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError) as err:
        raise DataError(f"{path}: no valid variable and point counts") from err
    if "real" not in fields.get("flags", "").split():
        raise DataError(f"{path}: the plot is not real")
    if len(names) != count or len(set(names)) != count:
        raise DataError(f"{path}: {len(names)} distinct variables listed, {count} declared")
    values = array.array("d")
    values.frombytes(data[marker + len(b"Binary:\n"):])
    if len(values) != count * points or points < 2:
        raise DataError(f"{path}: {len(values)} values, expected {count} variables at {points} points")
    if not all(math.isfinite(value) for value in values):
        raise DataError(f"{path}: a value is not finite")
    return {name: list(values[index::count]) for index, name in enumerate(names)}


def device_totals(names):
    """Vector of each device's output noise, {device: name}, without those of its single generators."""
    devices = {}
    for name in names:
        match = re.match(r"^onoise[._](.+)$", name)
        if match and name != "onoise_spectrum":
            devices[match.group(1)] = name
    return {device: name for device, name in devices.items()
            if not any(device[index] in "._" and device[:index] in devices for index in range(1, len(device)))}


def first_stage_power(vectors, netlist, keys, frequency, onoise):
    """Output power density of the first stages of every op-amp, and the devices found in each."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise DataError("the device noise holds no frequency or onoise_spectrum")
    if len(vectors["frequency"]) != len(frequency) or any(
            abs(a - b) > 1e-6 * b or abs(c - d) > 1e-6 * d
            for a, b, c, d in zip(vectors["frequency"], frequency, vectors["onoise_spectrum"], onoise)):
        raise DataError("the device noise and the spectrum are not of the same run")

    opamps = netlist.instances_of(OPAMP_CELL)
    if not opamps:
        raise DataError(f"no instance of {OPAMP_CELL} in the deck")
    found = {opamp: {key: 0 for key in keys} for opamp in opamps}
    stage = [0.0] * len(frequency)
    every = [0.0] * len(frequency)
    totals = device_totals(vectors)
    for device, name in totals.items():
        density = vectors[name]
        every = [power + value ** 2 for power, value in zip(every, density)]
        if "." not in device:
            continue
        opamp, model, params = netlist.leaf(device, OPAMP_CELL)
        key = device_key(model, params)
        if opamp in found and key in keys:
            found[opamp][key] += 1
            stage = [power + value ** 2 for power, value in zip(stage, density)]

    for opamp, counts in sorted(found.items()):
        for (model, length), number in sorted(counts.items()):
            if number == 0:
                raise DataError(f"{opamp}: no {model} of l={length} among the device noise vectors")
    for f, power, value in zip(frequency, every, onoise):
        if abs(power / value ** 2 - 1) > SUM_TOLERANCE:
            raise DataError(f"the device totals hold {power / value ** 2:.3f} of onoise_spectrum's power at {f:g} Hz")
    if any(value <= 0 for value in stage):
        raise DataError("the first stages make no noise at some frequency")
    return stage, found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def in_band_gain(frequency, inoise, onoise, at=GAIN_AT_HZ):
    """Gain from the input to the output at one frequency, from the two spectra."""
    for index in range(len(frequency) - 1):
        f1, f2 = frequency[index], frequency[index + 1]
        if f1 <= at <= f2:
            g1, g2 = onoise[index] / inoise[index], onoise[index + 1] / inoise[index + 1]
            share = math.log(at / f1) / math.log(f2 / f1)
            return g1 * (g2 / g1) ** share
    raise DataError(f"the gain at {at:g} Hz lies outside the spectrum")


def figures(frequency, inoise, onoise, rate=BURST_HZ, top=SAMPLE_BAND[1]):
    """sample_uv and lf_uv, input-referred through the in-band gain."""
    if any(value <= 0 for value in inoise):
        raise DataError("every input noise density must be positive")
    gain = in_band_gain(frequency, inoise, onoise)
    referred = Spectrum(frequency, [(value / gain) ** 2 for value in onoise])
    sample = referred.power(SAMPLE_BAND[0], top)
    direct = referred.power(*LOW_BAND)
    folded = images(referred, LOW_BAND, rate)
    return {"sample_uv": math.sqrt(sample) * 1e6, "lf_uv": math.sqrt(direct + folded) * 1e6, "gain": gain,
            "direct_uv": math.sqrt(direct) * 1e6, "folded_uv": math.sqrt(folded) * 1e6}


def chopped(frequency, onoise, stage, gain, rate=BURST_HZ):
    """lf_chopped_uv and what it rests on, from the output spectrum and its first-stage share.

    The host averages each pair of samples T = 1/rate apart, with CHOP turned
    over between the two, and keeps one average a pair, so the averages are
    samples at rate/2. Averaging filters every source by cos^2(pi f T). The
    first-stage devices of both op-amps (pairs and mirror), whose sign CHOP
    turns over, are filtered by sin^2(pi f T) instead. As for lf_uv, the
    figure is the power of the filtered input-referred density S in the band
    plus that of every image of the band at multiples of rate/2 up to the top
    of the sweep:

        lf_chopped^2 = sum over k of the integral over image k of
                       cos^2(pi f T) (S - S1) + sin^2(pi f T) S1

    where S is onoise_spectrum^2 over the in-band gain squared and S1 is the
    share of the first stages. With S1 weighted as the rest (no chopping) the
    sum is that of averaged unchopped pairs, the integral of cos^2(pi f T) S
    over the same images. With weight one and images at multiples of the rate
    the same sum is lf_uv^2, every burst a sample. At odd multiples of rate/2
    the two weights trade places, so the first stages' noise near rate/2 folds
    into the band almost whole, which is what global chopping leaves of 1/f
    noise. The figure is an estimate from .noise, because ngspice's devices
    make no noise in a transient.
    """
    period = 1 / rate

    def turned(f):
        return math.sin(math.pi * f * period) ** 2

    def kept(f):
        return math.cos(math.pi * f * period) ** 2

    referred = Spectrum(frequency, [(value / gain) ** 2 for value in onoise])
    first = Spectrum(frequency, [value / gain ** 2 for value in stage])
    pairs = rate / 2
    averaged = band_power(referred, LOW_BAND, pairs, kept, 2)
    exchanged = band_power(first, LOW_BAND, pairs, turned, 2) - band_power(first, LOW_BAND, pairs, kept, 2)
    sampled = band_power(referred, LOW_BAND, rate)
    return {"lf_chopped_uv": math.sqrt(averaged + exchanged) * 1e6, "averaged_uv": math.sqrt(averaged) * 1e6,
            "stage_share": band_power(first, LOW_BAND, rate) / sampled,
            "stage_in_band": first.power(*LOW_BAND) / referred.power(*LOW_BAND)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sample and low-frequency noise of a .noise spectrum.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help=f"run folder holding {SPECTRUM_FILE}, {DEVICES_FILE} and {DECK_FILE} "
                             f"(default $SIGNOFF_DIR)")
    parser.add_argument("--rate", type=float, default=BURST_HZ, help="burst rate in Hz")
    parser.add_argument("--top", type=float, default=SAMPLE_BAND[1], help="top of the sample's band in Hz")
    parser.add_argument("--schematic", default=SCHEMATIC, help=f"netlist holding {OPAMP_CELL} as drawn")
    args = parser.parse_args(argv)
    if not args.folder:
        print("noise_bands.py: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        columns = read_wrdata(os.path.join(args.folder, SPECTRUM_FILE), COLUMNS)
        frequency, inoise, onoise = (columns[name] for name in COLUMNS)
        found = figures(frequency, inoise, onoise, rate=args.rate, top=args.top)
    except DataError as error:
        print(f"noise_bands.py: {error}", file=sys.stderr)
        return 1
    print(f"in-band gain {found['gain']:.4g} at {GAIN_AT_HZ:g} Hz, {args.rate:g} bursts a second, "
          f"{found['direct_uv']:.4f} uV in the low band and {found['folded_uv']:.4f} uV folded into it")
    print(f"sample_uv = {found['sample_uv']:.4f}")
    print(f"lf_uv = {found['lf_uv']:.4f}")

    # chopped mode, from the same run's device noise
    try:
        vectors = read_raw(os.path.join(args.folder, DEVICES_FILE))
        netlist = Netlist(os.path.join(args.folder, DECK_FILE))
        stage, devices = first_stage_power(vectors, netlist, first_stage_keys(args.schematic), frequency, onoise)
        pair = chopped(frequency, onoise, stage, found["gain"], rate=args.rate)
    except DataError as error:
        print(f"noise_bands.py: {error}", file=sys.stderr)
        return 1
    listed = ", ".join(f"{opamp} {sum(numbers.values())}" for opamp, numbers in sorted(devices.items()))
    print(f"first-stage devices {listed}: {pair['stage_in_band']:.1%} of the low band's own noise power and "
          f"{pair['stage_share']:.1%} with the folded share; averages of unchopped pairs "
          f"{pair['averaged_uv']:.4f} uV")
    print(f"lf_chopped_uv = {pair['lf_chopped_uv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
