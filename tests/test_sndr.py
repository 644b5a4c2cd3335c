import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from monsd2 import sndr as s

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FS = 5e6  # Hz
BAND = 9.8e3  # Hz
LENGTH = 65536
IN_BAND_NOISE = 0.5e-7  # -70 dBFS


def tone(length, bin_number, amplitude, phase=0.3):
    return amplitude * np.cos(2 * np.pi * bin_number * np.arange(length) / length + phase)


def spurs(length, bins, amplitudes, seed):
    """Sines on whole bins with random phases, and their total power."""
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, len(bins))
    wave = sum(tone(length, b, a, p) for b, a, p in zip(bins, amplitudes, phases))
    return wave, sum(a ** 2 / 2 for a in amplitudes)


def white_noise(length, in_band_power, seed):
    deviation = math.sqrt(in_band_power * (FS / 2) / BAND)
    return deviation * np.random.default_rng(seed).standard_normal(length)


def sndr_db(signal_amplitude, noise_power):
    return 10 * math.log10(signal_amplitude ** 2 / 2 / noise_power)


def modulator(inputs):
    """Bits of an ideal second-order loop with half-scaled delaying integrators."""
    first = second = 0.0
    bits = np.empty(len(inputs))
    for index, value in enumerate(inputs.tolist()):
        bit = 1.0 if second >= 0 else -1.0
        bits[index] = bit
        second += 0.5 * (first - bit)
        first += 0.5 * (value - bit)
    return bits


def write(path, samples):
    path.write_text("".join(f"{value:.17g}\n" for value in samples))
    return path


def run(*args):
    return subprocess.run([sys.executable, "-m", "monsd2.sndr", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def assert_refused(run_result, message):
    assert run_result.returncode != 0
    assert run_result.stdout == ""
    lines = run_result.stderr.splitlines()
    assert len(lines) == 1, run_result.stderr
    assert message in lines[0]


# SPECTRUM SCALE

def test_tone_sums_to_its_power():
    spectrum = s.power_spectrum(tone(LENGTH, 500.37, 0.3))
    assert np.sum(spectrum[494:507]) == pytest.approx(0.3 ** 2 / 2, rel=1e-12)


def test_white_noise_gives_its_density_in_every_bin():
    deviation = 0.01
    noise = deviation * np.random.default_rng(7).standard_normal(LENGTH)
    spectrum = s.power_spectrum(noise)
    assert np.mean(spectrum[1000:30000]) == pytest.approx(2 * deviation ** 2 / LENGTH, rel=0.03)


def test_noise_floor_of_white_noise():
    spectrum = s.power_spectrum(np.random.default_rng(8).standard_normal(LENGTH))
    assert s.noise_floor(spectrum[1000:30000]) == pytest.approx(2 / LENGTH, rel=0.05)


# CLEAN TONE

@pytest.mark.parametrize("length, bin_number", [
    (LENGTH, 40.0), (LENGTH, 40.25), (LENGTH, 40.5), (LENGTH, 101.37), (50000, 60.41)])
def test_clean_full_scale_tone_well_above_100_db(length, bin_number):
    result = s.measure(tone(length, bin_number, 1.0))
    assert result.sndr_db > 140
    assert result.signal_dbfs == pytest.approx(0.0, abs=1e-6)
    assert result.tone_hz == pytest.approx(bin_number * FS / length, abs=0.01 * FS / length)


def test_clean_full_scale_tone_through_command(tmp_path):
    path = write(tmp_path / "tone.txt", tone(LENGTH, 52.63, 1.0))
    result = run(path, "--fs", FS, "--band", BAND)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["sndr_db", "tone_hz", "signal_dbfs"]
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert values["sndr_db"] > 100
    assert values["tone_hz"] == pytest.approx(52.63 * FS / LENGTH, abs=0.1)
    assert values["signal_dbfs"] == pytest.approx(0.0, abs=0.01)


# KNOWN SNDR

@pytest.mark.parametrize("amplitude, noise_amplitudes", [
    (0.5, (2e-3, 1e-3, 4e-3)),
    (0.5, (2e-6, 1e-6, 4e-6)),
    (0.05, (1e-2, 3e-2, 2e-2)),
])
def test_known_sndr_with_noise_in_band(amplitude, noise_amplitudes):
    noise, power = spurs(LENGTH, (25, 75, 110), noise_amplitudes, seed=1)
    result = s.measure(tone(LENGTH, 52.37, amplitude) + noise)
    assert result.sndr_db == pytest.approx(sndr_db(amplitude, power), abs=0.01)
    assert result.signal_power == pytest.approx(amplitude ** 2 / 2, rel=1e-6)
    assert result.tone_bins == (46, 58)
    assert result.edge_bin == 128
    assert result.noise_bins == 128 - s.DC_BINS - (2 * s.TONE_BINS + 1)


def test_harmonics_count_as_distortion():
    fundamental = 20.2
    harmonics = tone(LENGTH, 2 * fundamental, 1e-3) + tone(LENGTH, 3 * fundamental, 3e-4, 1.1)
    result = s.measure(tone(LENGTH, fundamental, 0.5) + harmonics)
    assert result.sndr_db == pytest.approx(sndr_db(0.5, (1e-3 ** 2 + 3e-4 ** 2) / 2), abs=0.01)


@pytest.mark.parametrize("large_bin, small_bin", [(30.3, 90.6), (90.6, 30.3)])
def test_larger_of_two_tones_is_the_signal(large_bin, small_bin):
    samples = tone(LENGTH, large_bin, 0.5) + tone(LENGTH, small_bin, 0.05, 1.9)
    result = s.measure(samples)
    assert result.tone_hz == pytest.approx(large_bin * FS / LENGTH, abs=0.5)
    assert result.sndr_db == pytest.approx(20.0, abs=0.01)


def test_larger_tone_above_band_is_ignored():
    samples = tone(LENGTH, 40.3, 0.1) + tone(LENGTH, 400.7, 0.9) + tone(LENGTH, 90, 1e-4)
    result = s.measure(samples)
    assert result.tone_hz == pytest.approx(40.3 * FS / LENGTH, abs=0.5)
    assert result.sndr_db == pytest.approx(60.0, abs=0.01)


def test_dc_offset_is_excluded():
    samples = tone(LENGTH, 40.3, 0.4) + tone(LENGTH, 80, 4e-4)
    plain = s.measure(samples)
    offset = s.measure(samples + 0.3)
    assert plain.sndr_db == pytest.approx(60.0, abs=0.01)
    assert offset.sndr_db == pytest.approx(60.0, abs=0.01)


# BAND EDGE

def test_noise_above_the_band_edge_is_not_counted():
    length = 4 * LENGTH
    edge = s.band_edge_bin(length, FS, BAND)
    assert edge == 513
    signal = tone(length, 200.3, 0.5)
    above, _ = spurs(length, (edge + 7, edge + 30), (5e-3, 5e-3), seed=2)
    below, power = spurs(length, (edge - 6, edge - 100), (5e-3, 5e-3), seed=3)
    assert s.measure(signal + above).sndr_db > 130
    assert s.measure(signal + below).sndr_db == pytest.approx(sndr_db(0.5, power), abs=0.01)
    assert s.measure(signal + above + below).sndr_db == pytest.approx(sndr_db(0.5, power), abs=0.01)


def test_tone_at_upper_band_edge():
    bin_number = 9.79e3 * LENGTH / FS
    noise, power = spurs(LENGTH, (40, 80), (1e-3, 2e-3), seed=4)
    result = s.measure(tone(LENGTH, bin_number, 0.5) + noise)
    assert result.tone_bins[0] <= result.edge_bin < result.tone_bins[1]
    assert result.tone_hz == pytest.approx(9.79e3, abs=0.5)
    assert result.signal_dbfs == pytest.approx(-6.0206, abs=0.001)
    assert result.sndr_db == pytest.approx(sndr_db(0.5, power), abs=0.01)


def test_tone_at_lower_band_edge():
    lowest = s.DC_BINS + s.TONE_BINS + 1
    noise, power = spurs(LENGTH, (50, 90), (1e-3, 2e-3), seed=5)
    result = s.measure(tone(LENGTH, lowest + 0.4, 0.5) + noise + 0.2)
    assert result.tone_bins[0] == s.DC_BINS + 1
    assert result.tone_hz == pytest.approx((lowest + 0.4) * FS / LENGTH, abs=0.5)
    assert result.sndr_db == pytest.approx(sndr_db(0.5, power), abs=0.01)


def test_tone_inside_the_dc_bins_is_refused():
    with pytest.raises(s.SndrError, match="too close to DC"):
        s.measure(tone(LENGTH, 11.2, 0.5) + tone(LENGTH, 60, 1e-3))


# WHITE NOISE

def test_white_noise_sets_the_sndr():
    length = 8 * LENGTH
    noise = white_noise(length, IN_BAND_NOISE, seed=11)
    result = s.measure(tone(length, 53.7, 0.5) + noise)
    assert result.sndr_db == pytest.approx(sndr_db(0.5, IN_BAND_NOISE), abs=1.0)


def test_white_noise_reads_its_full_in_band_power():
    # One record scatters by about 0.8 dB, so the mean of many is checked. Leaving
    # the DC and tone bins unfilled would read 0.7 dB low.
    powers = [s.measure(tone(LENGTH, 40.3, 0.5) + white_noise(LENGTH, IN_BAND_NOISE, seed)).noise_power
              for seed in range(64)]
    assert np.mean(powers) == pytest.approx(IN_BAND_NOISE, rel=0.08)


def test_second_order_bitstream_with_input_noise():
    length = 8 * LENGTH
    noise = white_noise(length, IN_BAND_NOISE, seed=12)
    bits = modulator(tone(length, 1001.3 * length / FS, 0.5) + noise)
    assert set(np.unique(bits)) == {-1.0, 1.0}
    result = s.measure(bits, FS, BAND)
    assert result.sndr_db == pytest.approx(sndr_db(0.5, IN_BAND_NOISE), abs=1.0)
    assert result.signal_dbfs == pytest.approx(-6.02, abs=0.05)
    assert result.tone_hz == pytest.approx(1001.3, abs=0.5)


def test_second_order_bitstream_without_noise():
    length = 4 * LENGTH
    bits = modulator(tone(length, 1001.3 * length / FS, 0.5))
    assert s.measure(bits, FS, BAND).sndr_db > 90


@pytest.mark.parametrize("samples", [
    np.random.default_rng(13).standard_normal(LENGTH),
    np.zeros(LENGTH),
    np.ones(LENGTH),
    modulator(np.full(LENGTH, 0.25)),
], ids=["white", "zero", "stuck", "dc_bitstream"])
def test_no_tone_is_refused(samples):
    with pytest.raises(s.SndrError, match="no tone"):
        s.measure(samples)


# INPUT CHECKS

def test_least_length():
    least = s.least_length(FS, BAND)
    assert least == 42347
    samples = tone(least, 30.2, 0.5) + tone(least, 60, 1e-3)
    assert s.measure(samples).noise_bins >= s.MIN_NOISE_BINS
    with pytest.raises(s.SndrError, match="too short"):
        s.measure(samples[:-1])


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such file"),
    ("sndr_empty.txt", "empty file"),
    ("sndr_blank.txt", "empty file"),
    ("sndr_garbled_word.txt", ":4: not a number"),
    ("sndr_garbled_nan.txt", ":3: not a number"),
    ("sndr_garbled_inf.txt", ":3: not a number"),
    ("sndr_garbled_comma.txt", ":2: not a number"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(s.SndrError, match=message):
        s.read_samples(CASES / name)
    assert_refused(run(CASES / name, "--fs", FS, "--band", BAND), message)


def test_overflowing_number_fails(tmp_path):
    path = tmp_path / "huge.txt"
    path.write_text("0.5\n1e400\n")
    with pytest.raises(s.SndrError, match=":2: 1e400 is out of range"):
        s.read_samples(path)


def test_short_file_fails():
    samples = s.read_samples(CASES / "sndr_short.txt")
    assert len(samples) == 400
    with pytest.raises(s.SndrError, match="too short"):
        s.measure(samples, FS, BAND)
    assert_refused(run(CASES / "sndr_short.txt", "--fs", FS, "--band", BAND), "too short")


def test_no_tone_fails_through_command(tmp_path):
    path = write(tmp_path / "noise.txt", np.random.default_rng(14).standard_normal(LENGTH))
    assert_refused(run(path, "--fs", FS, "--band", BAND), "no tone")


@pytest.mark.parametrize("fs, band, message", [
    (FS, FS / 2, "not between"),
    (FS, 3e6, "not between"),
    (FS, 0.0, "not between"),
    (FS, -BAND, "not between"),
    (0.0, BAND, "not positive"),
    (-FS, BAND, "not positive"),
    (math.nan, BAND, "not positive"),
])
def test_bad_rates_fail(fs, band, message):
    with pytest.raises(s.SndrError, match=message):
        s.measure(tone(LENGTH, 40.3, 0.5), fs, band)
    assert_refused(run(CASES / "sndr_short.txt", "--fs", fs, "--band", band), message)


def test_unreadable_option_fails():
    assert_refused(run(CASES / "sndr_short.txt", "--fs", "fast"), "invalid float value")


def test_main_returns_status(tmp_path, capsys):
    path = write(tmp_path / "tone.txt", tone(LENGTH, 40.3, 0.5) + tone(LENGTH, 80, 5e-4))
    assert s.main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "sndr_db = 60.00"
    assert s.main([str(tmp_path / "none.txt")]) == 1
