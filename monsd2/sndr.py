"""SNDR of a modulator output record from its windowed spectrum."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from monsd2 import design

FULL_SCALE_POWER = 0.5  # sine of amplitude 1

# Kaiser beta 20 holds all leakage beyond 6 bins from a tone under -158 dBc, so
# a full-scale tone and the shaped noise above the band stay far below a 100 dB floor.
KAISER_BETA = 20.0
TONE_BINS = 6  # each side of the peak
DC_BINS = 6  # above bin 0, the main lobe of a DC offset
MIN_NOISE_BINS = 64  # about 1 dB rms scatter on white noise
TONE_MARGIN_DB = 10.0  # over the noise floor in the tone's own bins
LEAKAGE_DB = -140.0  # below the record's power a peak may be window leakage

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class SndrError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    sndr_db: float
    tone_hz: float
    signal_power: float  # a full-scale sine is 0.5
    noise_power: float  # in band, excluded bins filled at the noise floor
    signal_dbfs: float
    tone_bins: tuple  # first and last bin summed as the tone
    noise_bins: int  # bins summed as noise and distortion
    edge_bin: int  # last bin in band


# READING

def read_samples(path):
    """Samples of a text file holding one number a line."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise SndrError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise SndrError(f"{path}: not an ASCII text file") from None
    except OSError as error:
        raise SndrError(f"{path}: {error.strerror}") from None

    lines = text.splitlines()
    if not any(line.strip() for line in lines):
        raise SndrError(f"{path}: empty file")

    samples = np.empty(len(lines))
    for number, line in enumerate(lines, 1):
        word = line.strip()
        if not _NUMBER.fullmatch(word):
            raise SndrError(f"{path}:{number}: not a number: {line!r}")
        value = float(word)
        if not math.isfinite(value):
            raise SndrError(f"{path}:{number}: {word} is out of range")
        samples[number - 1] = value
    return samples


# SPECTRUM

def window(length):
    # np.kaiser is symmetric, and the DFT wants the periodic form one point shorter
    return np.kaiser(length + 1, KAISER_BETA)[:-1]


def power_spectrum(samples):
    """One-sided power per bin, scaled by the window's noise bandwidth.

    A sine of amplitude A sums to A**2 / 2 over its bins, and white noise of
    variance s**2 gives 2 * s**2 / N in every bin.
    """
    weights = window(len(samples))
    transform = np.fft.rfft(weights * samples)
    return 2.0 * np.abs(transform) ** 2 / (len(samples) * np.sum(weights ** 2))


def noise_floor(spectrum):
    """Mean power per bin of the white noise under a spectrum, robust to spurs."""
    # the power in one bin of white noise is exponentially distributed
    return float(np.median(spectrum)) / math.log(2)


def band_edge_bin(length, fs, band):
    return math.floor(band * length / fs)


def least_length(fs, band):
    """Fewest samples whose band holds the DC and tone bins and MIN_NOISE_BINS more."""
    return math.ceil((DC_BINS + 2 * TONE_BINS + 1 + MIN_NOISE_BINS) * fs / band)


def check_rates(fs, band):
    if not (math.isfinite(fs) and fs > 0):
        raise SndrError(f"sample rate {fs:g} Hz is not positive")
    if not (math.isfinite(band) and 0 < band < fs / 2):
        raise SndrError(f"band {band:g} Hz is not between 0 and fs/2 = {fs / 2:g} Hz")


# MEASUREMENT

def measure(samples, fs=design.CLOCK_HZ, band=design.BAND_HZ):
    """SNDR of the largest tone in the band from DC to band, for samples taken at fs."""
    check_rates(fs, band)
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise SndrError("samples must be a single record")
    if not np.all(np.isfinite(samples)):
        raise SndrError("samples hold NaN or infinity")
    length = len(samples)
    least = least_length(fs, band)
    if length < least:
        raise SndrError(f"{length} samples is too short, a {band:g} Hz band at {fs:g} Hz needs {least}")

    spectrum = power_spectrum(samples)
    edge = band_edge_bin(length, fs, band)
    bin_hz = fs / length

    # tone
    low = DC_BINS + 1
    peak = low + int(np.argmax(spectrum[low:edge + 1]))
    first, last = peak - TONE_BINS, min(peak + TONE_BINS, len(spectrum) - 1)
    tone = spectrum[max(first, low):last + 1]
    signal = float(np.sum(tone))

    # noise and distortion
    counted = np.zeros(len(spectrum), dtype=bool)
    counted[low:edge + 1] = True
    counted[max(first, low):last + 1] = False
    floor = noise_floor(spectrum[counted])

    # The DC and tone bins are left out, so their share of the band is filled at
    # the floor to keep white noise at its full in-band power. The floor is a
    # median, so a harmonic is counted once and does not lift the fill.
    noise_bins = int(np.count_nonzero(counted))
    noise = float(np.sum(spectrum[counted])) + floor * (band / bin_hz - noise_bins)

    # refusals
    margin = 10 ** (TONE_MARGIN_DB / 10)
    leakage = 10 ** (LEAKAGE_DB / 10) * float(np.mean(samples ** 2))
    if not (signal > margin * floor * len(tone) and signal > leakage):
        raise SndrError(f"no tone above the noise between DC and {band:g} Hz")
    if first <= DC_BINS:
        raise SndrError(f"tone at {peak * bin_hz:.1f} Hz is too close to DC, the lowest this record "
                        f"measures is {(DC_BINS + TONE_BINS + 1) * bin_hz:.1f} Hz")
    if not noise > 0:
        raise SndrError("no noise in band, so the SNDR is undefined")

    bins = np.arange(first, last + 1)
    return Result(
        sndr_db=10 * math.log10(signal / noise),
        tone_hz=float(np.sum(bins * tone) / signal) * bin_hz,
        signal_power=signal,
        noise_power=noise,
        signal_dbfs=10 * math.log10(signal / FULL_SCALE_POWER),
        tone_bins=(first, last),
        noise_bins=noise_bins,
        edge_bin=edge,
    )


# COMMAND LINE

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        # usage errors take one line too, like every other failure
        print(f"sndr: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    parser = _Parser(prog="python3 -m monsd2.sndr",
                     description="SNDR of a record of samples, one number a line.")
    parser.add_argument("record", help="text file of samples (a bitstream is +1 and -1 lines)")
    parser.add_argument("--fs", type=float, default=design.CLOCK_HZ, help="sample rate in Hz (default %(default)g)")
    parser.add_argument("--band", type=float, default=design.BAND_HZ, help="band edge in Hz (default %(default)g)")
    args = parser.parse_args(argv)

    try:
        result = measure(read_samples(args.record), args.fs, args.band)
    except SndrError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"tone_hz = {result.tone_hz:.1f}")
    print(f"signal_dbfs = {result.signal_dbfs:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
