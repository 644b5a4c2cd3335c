import numpy as np
import pytest

from testbench import BenchError
from testbench.bitstream import ( capture, crossings, dac_disagreements, mean_power, read_wrdata,
                              wrong_decisions)

VDD = 1.8
PERIOD = 200e-9


def square(time, period, delay):
    """Clock high for the first half of each period after delay, 1 ns edges."""
    phase = np.mod(time - delay, period)
    wave = np.clip(phase / 1e-9, 0, 1) * VDD
    wave = np.where(phase > period / 2, np.clip((period / 2 + 1e-9 - phase) / 1e-9, 0, 1) * VDD, wave)
    return np.where(time < delay, 0.0, wave)


def synthetic(pattern, release_edge=3, settle=20):
    """A transient whose BS carries pattern from the first counted edge on.

    BS changes at falling clock edges, as the control logic does, so it is
    stable at every rising edge.
    """
    cycles = release_edge + settle + len(pattern) + 3
    time = np.linspace(0, cycles * PERIOD, cycles * 400 + 1)
    clk = square(time, PERIOD, 100e-9)
    rising = 100e-9 + PERIOD * np.arange(cycles) + 0.5e-9
    release = rising[release_edge] + 2e-9
    intrst = np.where(time < release, VDD, 0.0)
    level = np.zeros_like(time)
    first = release_edge + settle + 1
    for index, bit in enumerate(pattern):
        falling = rising[first + index] - PERIOD / 2
        level = np.where(time >= falling, VDD if bit > 0 else 0.0, level)
    return time, clk, level, intrst


def test_known_pattern_is_read_back():
    pattern = [1, -1, 1, 1, -1, -1, 1, -1] * 25
    time, clk, bs, intrst = synthetic(pattern)
    bits, times = capture(time, clk, bs, intrst, VDD)
    assert list(bits) == pattern
    assert len(bits) == 200
    assert bits.mean() == pytest.approx(0.0)


def test_quarter_scale_mean():
    pattern = ([1] * 5 + [-1] * 3) * 25
    time, clk, bs, intrst = synthetic(pattern)
    bits, _ = capture(time, clk, bs, intrst, VDD)
    assert bits.mean() == pytest.approx(0.25)


def test_settling_window_counts_from_release():
    pattern = [1, -1] * 100
    time, clk, bs, intrst = synthetic(pattern)
    bits, _ = capture(time, clk, bs, intrst, VDD, settle=21)
    assert list(bits[:-1]) == pattern[1:]


def test_short_transient_gives_fewer_bits():
    pattern = [1] * 150
    time, clk, bs, intrst = synthetic(pattern)
    cut = time < time[-1] - 4 * PERIOD
    bits, _ = capture(time[cut], clk[cut], bs[cut], intrst[cut], VDD)
    assert len(bits) < 200


def test_bit_between_rails_fails():
    pattern = [1] * 200
    time, clk, bs, intrst = synthetic(pattern)
    bs = np.where(time > time[-1] / 2, VDD / 2, bs)
    with pytest.raises(BenchError, match="between the rails"):
        capture(time, clk, bs, intrst, VDD)


def test_reset_that_never_releases_fails():
    time, clk, bs, _ = synthetic([1] * 200)
    with pytest.raises(BenchError, match="falls 0 times"):
        capture(time, clk, bs, np.full_like(time, VDD), VDD)


def test_crossings_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 2.0, 0.0, 2.0])
    assert list(crossings(time, wave, 1.0, rising=True)) == [0.5, 2.5]
    assert list(crossings(time, wave, 1.0, rising=False)) == [1.5]


def test_power_sign_and_scale():
    time = np.linspace(0, 1e-6, 100001)
    current = np.full_like(time, -1e-3)
    assert mean_power(time, current, 1.8, 0.0, 1e-6) == pytest.approx(1.8e-3)
    current = np.where(time < 0.5e-6, -1e-3, -3e-3)
    assert mean_power(time, current, 1.8, 0.0, 1e-6) == pytest.approx(3.6e-3, rel=1e-3)


def test_missing_waveform_file(tmp_path):
    with pytest.raises(BenchError, match="no waveform file"):
        read_wrdata(tmp_path / "absent.dat", ["clk"])


def test_garbled_waveform_file(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("0 0 0 1\n1e-9 0.5 1e-9\n")
    with pytest.raises(BenchError, match="columns"):
        read_wrdata(path, ["clk", "bs"])
    path.write_text("0 0 0 1\n1e-9 x 1e-9 1\n")
    with pytest.raises(BenchError, match="not a number"):
        read_wrdata(path, ["clk", "bs"])


def test_dac_disagreements_counts_flipped_decisions():
    pattern = [1, -1, -1, 1] * 50
    time, clk, bs, intrst = synthetic(pattern)
    bits, times = capture(time, clk, bs, intrst, VDD)
    assert dac_disagreements(time, bs, bits, times, VDD) == 0
    flipped = bs.copy()
    for sample in times[:3]:
        window = (time > sample - 20e-9) & (time < sample)
        flipped[window] = VDD - flipped[window]
    assert dac_disagreements(time, flipped, bits, times, VDD) == 3


def test_dac_decision_between_rails_fails():
    time, clk, bs, intrst = synthetic([1] * 200)
    bits, times = capture(time, clk, bs, intrst, VDD)
    with pytest.raises(BenchError, match="between the rails"):
        dac_disagreements(time, np.full_like(time, VDD / 2), bits, times, VDD)


# WRONG DECISIONS

def held_levels(time, levels, first_edge):
    """x2 holding each level over the period that ends at an edge."""
    wave = np.zeros_like(time)
    for index, level in enumerate(levels):
        start = first_edge + (index - 1) * PERIOD
        wave = np.where(time >= start, level, wave)
    return wave


def test_wrong_decisions_counts_against_the_edge_before():
    time = np.linspace(0, 12 * PERIOD, 12 * 400 + 1)
    edges = 100e-9 + PERIOD * np.arange(1, 9)
    levels = [0.05, -0.02, 0.003, -0.0005, 0.0008, -0.1, 0.2, -0.004]
    x2 = held_levels(time, levels, edges[0])
    decided = np.array([1, -1, 1, -1, 1, -1, 1, -1])
    # sampled one period after each decision
    assert wrong_decisions(time, x2, decided, edges + PERIOD, PERIOD, 1e-3) == (0, 0.0)

    flipped = decided.copy()
    flipped[[1, 3, 6]] *= -1
    # bit 3 sits under the resolution and does not count
    count, largest = wrong_decisions(time, x2, flipped, edges + PERIOD, PERIOD, 1e-3)
    assert count == 2
    assert largest == pytest.approx(0.2)

    flipped = decided.copy()
    flipped[[6, 1]] *= -1
    count, largest = wrong_decisions(time, x2, flipped, edges + PERIOD, PERIOD, 1e-3)
    assert (count, largest) == (2, pytest.approx(0.2))


def test_wrong_decisions_reads_before_the_edge_not_after():
    time = np.linspace(0, 6 * PERIOD, 6 * 400 + 1)
    edge = 100e-9 + 2 * PERIOD
    # x2 flips sign 1 ns after the decision edge; the earlier level rules
    x2 = np.where(time < edge + 1e-9, 0.01, -0.01)
    bits = np.array([1])
    assert wrong_decisions(time, x2, bits, np.array([edge + PERIOD]), PERIOD, 1e-3) == (0, 0.0)
    assert wrong_decisions(time, x2, -bits, np.array([edge + PERIOD]), PERIOD, 1e-3)[0] == 1
