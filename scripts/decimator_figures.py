import argparse
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from monsd2 import decimator, design, model  # noqa: E402
from testbench import model_bench  # noqa: E402
from datasheet_plots import save  # noqa: E402

CORNER = "slow_cold"
SIZE = (6.4, 3.6)
WORKERS = 2
SEED = 1
PPM = 1e6

# DC TRANSFER
# Every point starts from reset, and its words are split into batches whose
# means give the standard error. A point that misses NOISE_LIMIT is run again
# with four times the words.
DC_LEVELS = np.arange(-16, 17) / 16  # of full scale
DC_SETTLE = 1024  # decisions before the decimator is released
DC_WORDS = 256
DC_MOST_WORDS = 16384
DC_BATCHES = 16
NOISE_LIMIT = 10e-6  # of full scale, standard error of a point

# OVERLOAD
# The loop and the decimator leave reset together at quarter scale. The
# steps fall on word boundaries, and recovery is counted in words from the
# step back to the first word from which every word stays in the steady
# band: the range of the steady words widened by half its span at each end.
OVERLOAD_LEVEL = 1.2  # of full scale
STEADY_WORDS = 40
OVERLOAD_WORDS = 20
AFTER_WORDS = 40
STEADY_FROM = 8  # first word of the steady band
BAND_MARGIN = 0.5  # of the span, added at each end


def parameters(run):
    path = run / f"spec/model/{CORNER}/model_parameters.json"
    if not path.is_file():
        sys.exit(f"{path}: missing, run the model bench at {CORNER} first")
    return model.Parameters(**json.loads(path.read_text())["sndr"]), path


# WORD SPECTRUM

def spectrum_plot(p, out, source):
    values, tone_bin = model_bench.word_tone(p)
    result = decimator.word_sndr(values, tone_bin, p.clock_hz / decimator.RATIO)
    power = decimator.word_spectrum(values)
    frequency = np.arange(len(power)) * p.clock_hz / decimator.RATIO / len(values)

    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency[1:], 10 * np.log10(power[1:] / decimator.FULL_SCALE_POWER + 1e-30), lw=0.7,
              label=f"SNDR {result.sndr_db:.1f} dB, {result.words} words, no window")
    axis.set_xlim(0, frequency[-1])
    axis.set_ylim(-160, 0)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Power (dBFS per bin)")
    axis.set_title(f"Word spectrum, {model_bench.TONE_DBFS:g} dBFS {result.tone_hz:.0f} Hz, {CORNER}")
    axis.legend(loc="upper right", fontsize="small")
    axis.grid(True, lw=0.3)
    save(fig, out, source)
    return result


# DC TRANSFER

@dataclass(frozen=True)
class DcPoint:
    level: float  # of full scale
    mean: float  # decoded words
    error: float  # standard error of the mean, from the batch means
    spread: float  # rms of single words about the mean
    words: int
    clipped: float  # share of decisions with x1 or x2 at the OTA's swing


def dc_point(p, level, words, seed):
    count = DC_SETTLE + (words + decimator.FIRST_VALID) * decimator.RATIO
    bits, x1, x2 = model.simulate(p, np.full(count, level * p.reference_v), seed=seed)
    values = decimator.decode(decimator.valid_words(bits[DC_SETTLE:]))
    batches = values.reshape(DC_BATCHES, -1).mean(axis=1)
    clipped = np.count_nonzero((np.abs(x1) >= p.swing_v) | (np.abs(x2) >= p.swing_v)) / len(x1)
    return DcPoint(level, float(values.mean()), float(batches.std(ddof=1) / np.sqrt(DC_BATCHES)),
                   float(values.std()), len(values), clipped)


def settled_point(p, level, seed):
    words = DC_WORDS
    point = dc_point(p, level, words, seed)
    while point.error >= NOISE_LIMIT and words < DC_MOST_WORDS:
        words *= 4
        point = dc_point(p, level, words, seed)
    return point


def dc_sweep(p):
    # A seed of its own for each point, so the noise does not repeat from point to point and hide in the fit
    seeds = SEED + np.arange(len(DC_LEVELS))
    with ProcessPoolExecutor(WORKERS) as pool:
        return list(pool.map(settled_point, [p] * len(DC_LEVELS), DC_LEVELS.tolist(), seeds.tolist()))


def best_fit(points):
    """Gain and offset of the least-squares line through the points that do not clip."""
    inside = [point for point in points if point.clipped == 0]
    levels = np.array([point.level for point in inside])
    means = np.array([point.mean for point in inside])
    gain, offset = np.polyfit(levels, means, 1)
    return gain, offset


def transfer_plot(points, gain, offset, out, source):
    levels = np.array([point.level for point in points])
    inl = np.array([point.mean - (gain * point.level + offset) for point in points]) * PPM
    errors = np.array([point.error for point in points]) * PPM
    clipped = np.array([point.clipped > 0 for point in points])

    fig, (transfer, linearity) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True,
                                              gridspec_kw={"height_ratios": (1, 1.4)})
    transfer.plot(levels, [point.mean for point in points], "o-", ms=3)
    transfer.set_ylabel("Decoded word")
    transfer.set_title(f"DC transfer and INL against the best-fit line, {CORNER}")
    linearity.errorbar(levels[~clipped], inl[~clipped], yerr=errors[~clipped], fmt="o-", ms=3, capsize=2,
                       label="loop in range, in the fit (bars: standard error)")
    linearity.errorbar(levels[clipped], inl[clipped], yerr=errors[clipped], fmt="s", ms=4, color="C3",
                       capsize=2, label="x1 or x2 at the OTA swing")
    linearity.set_xlabel("Input (of full scale)")
    linearity.set_ylabel("INL (ppm of full scale)")
    linearity.legend(fontsize="small")
    for axis in (transfer, linearity):
        axis.grid(True, lw=0.3)
    save(fig, out, source)
    return inl


# OVERLOAD

def overload_run(p):
    """Decoded words of the overload run, their valid flags, and the input of each word."""
    boundaries = np.cumsum([STEADY_WORDS, OVERLOAD_WORDS, AFTER_WORDS]) * decimator.RATIO
    levels = np.full(boundaries[-1] + decimator.WORD_PHASE + 1, design.QUARTER_SCALE_MEAN)
    levels[boundaries[0]:boundaries[1]] = OVERLOAD_LEVEL
    bits, _, _ = model.simulate(p, levels * p.reference_v, seed=SEED)
    words, valid = decimator.words(bits)
    return decimator.decode(words), valid, levels


def recovery_words(values, valid):
    """Words after the step back until every word stays in the steady band, and the band."""
    step = STEADY_WORDS + OVERLOAD_WORDS
    steady = values[STEADY_FROM:STEADY_WORDS + 1]
    if not np.all(valid[STEADY_FROM:]):
        raise decimator.DecimatorError("a word of the overload run is not valid")
    span = steady.max() - steady.min()
    low, high = steady.min() - BAND_MARGIN * span, steady.max() + BAND_MARGIN * span
    after = values[step:]
    outside = np.nonzero((after < low) | (after > high))[0]
    recovered = int(outside[-1]) + 1 if len(outside) else 0
    if recovered > len(after) - 10:
        return None, (low, high)
    return recovered, (low, high)


def overload_plot(p, out, source):
    values, valid, levels = overload_run(p)
    recovered, (low, high) = recovery_words(values, valid)
    period = decimator.RATIO / p.clock_hz
    # word m is loaded at edge 256 m + 2 and holds the bits up to 256 m - 1
    times = (np.arange(len(values)) * decimator.RATIO + decimator.WORD_PHASE) / p.clock_hz
    step = STEADY_WORDS + OVERLOAD_WORDS

    fig, (words, detail) = plt.subplots(2, 1, figsize=(6.4, 5.0))
    words.step(np.arange(len(levels)) / p.clock_hz * 1e3, levels, where="post", color="0.6",
               lw=0.8, label="input")
    words.plot(times[valid] * 1e3, values[valid], ".", ms=4, label="valid words")
    words.plot(times[~valid] * 1e3, values[~valid], "x", ms=4, color="0.4", label="words before dvalid")
    words.set_xlabel("Time from reset (ms)")
    words.set_ylabel("Decoded word")
    words.set_title(f"Words through an overload to {OVERLOAD_LEVEL:g} of full scale, {CORNER}")
    words.legend(fontsize="small", loc="lower right")

    centre = (low + high) / 2
    index = np.arange(step - 2, min(step + 10, len(values)))
    detail.plot(index - step, (values[index] - centre) * PPM, "o-", ms=3)
    detail.axhspan((low - centre) * PPM, (high - centre) * PPM, color="0.9", label="steady band")
    detail.set_yscale("symlog", linthresh=100)
    detail.set_xlabel("Words after the step back to quarter scale")
    detail.set_ylabel("Word - steady (ppm of FS)")
    detail.legend(fontsize="small")
    for axis in (words, detail):
        axis.grid(True, lw=0.3)
    save(fig, out, source)
    return values, valid, recovered, period


def main():
    parser = argparse.ArgumentParser(description="Draw the decimator's datasheet figures from the model.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/monsd2"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--source", default="signoff run signoff/monsd2.toml")
    args = parser.parse_args()

    p, path = parameters(args.run)
    source = f"model, {CORNER} parameters with mismatch from {args.source}"
    print(f"parameters = {path}")

    tone = spectrum_plot(p, args.out / "datasheet_words_spectrum.png", source)
    print(f"word_sndr_db = {tone.sndr_db:.2f}")
    print(f"word_signal_dbfs = {tone.signal_dbfs:.2f}")
    print(f"word_tone_hz = {tone.tone_hz:.2f}")

    points = dc_sweep(p)
    gain, offset = best_fit(points)
    inl = transfer_plot(points, gain, offset, args.out / "datasheet_words_dc.png", source)
    inside = np.array([point.clipped == 0 for point in points])
    for point, value in zip(points, inl):
        print(f"dc {point.level:+.4f}: mean {point.mean:+.7f}, inl {value:+7.1f} ppm, error {point.error * PPM:.2f} ppm,"
              f" word rms {point.spread * PPM:.1f} ppm, {point.words} words, clipped {point.clipped:.3f}")
    print(f"dc_gain_error_ppm = {(gain - 1) * PPM:.1f}")
    print(f"dc_offset_ppm = {offset * PPM:.1f}")
    print(f"dc_inl_max_ppm = {np.max(np.abs(inl[inside])):.1f}")
    print(f"dc_inl_clipped_max_ppm = {np.max(np.abs(inl[~inside]), initial=0):.1f}")
    fitted = [point.level for point in points if point.clipped == 0]
    print(f"dc_fit_range = {min(fitted):+.4f} to {max(fitted):+.4f}")
    print(f"dc_error_max_ppm = {max(point.error for point in points) * PPM:.2f}")

    values, valid, recovered, period = overload_plot(p, args.out / "datasheet_words_overload.png", source)
    overload = values[STEADY_WORDS + 2:STEADY_WORDS + OVERLOAD_WORDS + 1]
    print(f"overload_word_max = {overload.max():.6f}")
    print(f"overload_word_min = {overload.min():.6f}")
    print(f"overload_recovery_words = {recovered if recovered is not None else 'none'}")
    if recovered is not None:
        print(f"overload_recovery_us = {recovered * period * 1e6:.1f}")


if __name__ == "__main__":
    main()
