"""Sinc3 decimator of the bitstream, as its registers, and the SNDR of its words."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from monsd2 import design

WIDTH = 25  # bits of every integrator, delay and dout
MASK = (1 << WIDTH) - 1
RATIO = 256  # bits a word
ORDER = 3
TAP_COUNT = ORDER * (RATIO - 1) + 1
WORD_PHASE = 2  # phase before the counted edge that loads dout
FIRST_VALID = 3  # words whose window still holds the cleared history
GAIN = RATIO ** ORDER  # word of all +1
WORD_RATE_HZ = design.CLOCK_HZ / RATIO
FULL_SCALE_POWER = 0.5  # sine of amplitude 1 in decoded words


class DecimatorError(Exception):
    pass


# INPUT

def bit_values(bits):
    """bs at each counted edge as 0 or 1, from a sequence of 0/1 or of -1/+1."""
    try:
        values = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise DecimatorError("bits are not numbers") from None
    if values.ndim != 1:
        raise DecimatorError("bits must be a single record")
    if len(values) == 0:
        raise DecimatorError("no bits")
    levels = set(np.unique(values).tolist())
    if levels <= {0.0, 1.0}:
        return values.astype(np.int64)
    if levels <= {-1.0, 1.0}:
        return ((values + 1) // 2).astype(np.int64)
    raise DecimatorError(f"bits hold {sorted(levels)[:4]}, expected 0 and 1 or -1 and +1")


def read_bits(path):
    """Bits of a $readmemb file: one bit a line after // comment lines."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise DecimatorError(f"{path}: no such file") from None
    except (UnicodeDecodeError, OSError):
        raise DecimatorError(f"{path}: not a readable text file") from None
    bits = []
    for number, line in enumerate(lines, 1):
        word = line.strip()
        if word.startswith("//"):
            continue
        if word not in ("0", "1"):
            raise DecimatorError(f"{path}:{number}: not a bit: {line!r}")
        bits.append(int(word))
    if not bits:
        raise DecimatorError(f"{path}: no bits")
    return np.array(bits, dtype=np.int64)


# REGISTERS
# Each edge computes every next value from the values before it, as the
# non-blocking assignments do.

@dataclass
class Registers:
    integ1: int = 0
    integ2: int = 0
    integ3: int = 0
    phase: int = 0
    delay1: int = 0
    delay2: int = 0
    delay3: int = 0
    words: int = 0  # word edges since reset, saturating at FIRST_VALID
    dout: int = 0
    dvalid: bool = False

    def edge(self, bs, intrst):
        """One rising clk edge with bs and intrst as sampled there."""
        if intrst:
            self.__init__()
            return

        word_edge = self.phase == WORD_PHASE
        comb1 = (self.integ3 - self.delay1) & MASK
        comb2 = (comb1 - self.delay2) & MASK
        comb3 = (comb2 - self.delay3) & MASK

        if word_edge:
            self.delay1, self.delay2, self.delay3 = self.integ3, comb1, comb2
            self.dout = comb3
        self.dvalid = word_edge and self.words == FIRST_VALID
        self.words = min(self.words + word_edge, FIRST_VALID)
        self.integ1, self.integ2, self.integ3 = ((self.integ1 + bs) & MASK, (self.integ2 + self.integ1) & MASK,
                                                 (self.integ3 + self.integ2) & MASK)
        self.phase = (self.phase + 1) % RATIO


def clock(bits, intrst=None):
    """dout and dvalid after each rising edge, for bs and intrst sampled at it.

    Before the first edge the registers hold their cleared values, as after
    RST_N and the integrator reset. Without intrst every edge is counted.
    """
    values = bit_values(bits)
    if intrst is None:
        resets = np.zeros(len(values), dtype=bool)
    else:
        resets = np.asarray(intrst, dtype=bool)
        if resets.shape != values.shape:
            raise DecimatorError(f"{len(resets)} intrst samples for {len(values)} bits")

    registers = Registers()
    dout = np.empty(len(values), dtype=np.int64)
    dvalid = np.empty(len(values), dtype=bool)
    for cycle, (bs, reset) in enumerate(zip(values.tolist(), resets.tolist())):
        registers.edge(bs, reset)
        dout[cycle] = registers.dout
        dvalid[cycle] = registers.dvalid
    return dout, dvalid


def word_edges(count):
    """Counted edges j that load a word within count edges from reset."""
    return np.arange(WORD_PHASE, count, RATIO)


def words(bits):
    """Words m = 0, 1, ... loaded within the record from reset, and their dvalid.

    The same registers as clock(), as whole-record sums: integ1, integ2 and
    integ3 before edge j are running sums masked to 25 bits at every stage.
    """
    values = bit_values(bits)
    integ1 = np.concatenate(([0], np.cumsum(values) & MASK))
    integ2 = np.concatenate(([0], np.cumsum(integ1[:-1]) & MASK))
    integ3 = np.concatenate(([0], np.cumsum(integ2[:-1]) & MASK))

    sampled = integ3[word_edges(len(values))]
    delay1 = np.concatenate(([0], sampled[:-1]))
    comb1 = (sampled - delay1) & MASK
    delay2 = np.concatenate(([0], comb1[:-1]))
    comb2 = (comb1 - delay2) & MASK
    delay3 = np.concatenate(([0], comb2[:-1]))
    comb3 = (comb2 - delay3) & MASK
    return comb3, np.arange(len(comb3)) >= FIRST_VALID


def valid_words(bits):
    """The words flagged by dvalid."""
    dout, valid = words(bits)
    return dout[valid]


# REFERENCE

def taps():
    """The 766 taps of ((1 - z^-256)/(1 - z^-1))^3."""
    box = np.ones(RATIO, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def direct(bits):
    """W_m = sum_k h[k] b[256 m - 1 - k], with b cleared before reset, for the words that words() gives."""
    values = bit_values(bits)
    count = len(word_edges(len(values)))
    padded = np.concatenate((np.zeros(TAP_COUNT, dtype=np.int64), values))
    weights = taps()[::-1]
    result = np.empty(count, dtype=np.int64)
    for m in range(count):
        end = TAP_COUNT + RATIO * m
        result[m] = int(np.dot(weights, padded[end - TAP_COUNT:end]))
    return result


def decode(word):
    """Mean bitstream value, -1 to +1, of a word."""
    return np.asarray(word, dtype=float) / (GAIN / 2) - 1


# WORD SNDR
# The tone is placed on a whole bin of the word record and the words are
# measured without a window, so every bin but DC and the tone's counts as
# noise and nothing is estimated or filled in.

@dataclass(frozen=True)
class WordSndr:
    sndr_db: float
    signal_dbfs: float
    tone_bin: int
    tone_hz: float
    words: int
    noise_power: float  # every bin from 1 to N/2 but the tone's, a full-scale sine is 0.5


def coherent_bin(count, frequency_hz, rate_hz=WORD_RATE_HZ):
    """Bin nearest frequency_hz in a record of count words that is coprime with count."""
    target = frequency_hz * count / rate_hz
    candidates = [k for k in range(1, count // 2) if math.gcd(k, count) == 1]
    if not candidates:
        raise DecimatorError(f"no bin of a {count}-word record is coprime with it")
    return min(candidates, key=lambda k: (abs(k - target), k))


def word_spectrum(values):
    """One-sided power per bin of decoded words, no window; a sine of amplitude A on a bin gives A**2 / 2."""
    count = len(values)
    power = np.abs(np.fft.rfft(values)) ** 2 / count ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def word_sndr(values, tone_bin, rate_hz=WORD_RATE_HZ):
    """SNDR over the word Nyquist band of decoded words holding a tone on tone_bin."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise DecimatorError("words must be a single record")
    if not np.all(np.isfinite(values)):
        raise DecimatorError("words hold NaN or infinity")
    count = len(values)
    if count < 64:
        raise DecimatorError(f"{count} words is too short, the measurement needs 64")
    if not 0 < tone_bin < count // 2 or math.gcd(tone_bin, count) != 1:
        raise DecimatorError(f"bin {tone_bin} is not a tone bin coprime with {count} words")

    power = word_spectrum(values)
    signal = float(power[tone_bin])
    noise = float(np.sum(power[1:])) - signal
    if int(np.argmax(power[1:])) + 1 != tone_bin:
        raise DecimatorError(f"the largest bin is not the tone's bin {tone_bin}")
    if not noise > 0:
        raise DecimatorError("no noise in the words, so the SNDR is undefined")
    return WordSndr(
        sndr_db=10 * math.log10(signal / noise),
        signal_dbfs=10 * math.log10(signal / FULL_SCALE_POWER),
        tone_bin=tone_bin,
        tone_hz=tone_bin * rate_hz / count,
        words=count,
        noise_power=noise,
    )
