#!/usr/bin/env python3
# ==============================================================================
# noise_bands.py: sampled noise figures from a .noise spectrum
# ==============================================================================

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from datasheet_plots import DataError, read_wrdata  # noqa: E402

SPECTRUM_FILE = "noise_spectrum.txt"
COLUMNS       = ["frequency", "inoise_spectrum", "onoise_spectrum"]
SAMPLE_BAND   = (0.1, 100e6)   # Hz, what one sample holds
LOW_BAND      = (0.1, 10.0)    # Hz, respiration and pulse
BURST_HZ      = 100.0
GAIN_AT_HZ    = 10.0           # in-band gain, well below the loop's corner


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


def images(spectrum, band, rate):
    """Power that sampling at rate folds into band from every image of it."""
    low, high = band
    if not 0 < low < high <= rate / 2:
        raise DataError(f"the band {low:g} to {high:g} Hz must lie inside half the rate of {rate:g} Hz")
    top = spectrum.frequency[-1]
    total, k = 0.0, 1
    while k * rate - high <= top:
        total += spectrum.power(k * rate - high, min(k * rate - low, top))
        if k * rate + low < top:
            total += spectrum.power(k * rate + low, min(k * rate + high, top))
        k += 1
    return total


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sample and low-frequency noise of a .noise spectrum.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help=f"run folder holding {SPECTRUM_FILE} (default $SIGNOFF_DIR)")
    parser.add_argument("--rate", type=float, default=BURST_HZ, help="burst rate in Hz")
    parser.add_argument("--top", type=float, default=SAMPLE_BAND[1], help="top of the sample's band in Hz")
    args = parser.parse_args(argv)
    if not args.folder:
        print("noise_bands.py: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        columns = read_wrdata(os.path.join(args.folder, SPECTRUM_FILE), COLUMNS)
        found = figures(*(columns[name] for name in COLUMNS), rate=args.rate, top=args.top)
    except DataError as error:
        print(f"noise_bands.py: {error}", file=sys.stderr)
        return 1
    print(f"in-band gain {found['gain']:.4g} at {GAIN_AT_HZ:g} Hz, {args.rate:g} bursts a second, "
          f"{found['direct_uv']:.4f} uV in the low band and {found['folded_uv']:.4f} uV folded into it")
    print(f"sample_uv = {found['sample_uv']:.4f}")
    print(f"lf_uv = {found['lf_uv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
