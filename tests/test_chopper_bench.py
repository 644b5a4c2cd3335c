import numpy as np
import pytest

from testbench import BenchError
from testbench.chopper_bench import measure

VDD = 1.8
PERIOD = 200e-9
EDGE = 0.2e-9
RELEASE = 401e-9
FLIP_CYCLES = (4, 6, 8)
FLIP_DELAY = -3e-9  # from the start of phase 1 to the leaving line's fall, here in the gap before it
GAP = 2e-9  # from the leaving line's fall to the coming complement's fall


def step(time, start, rising):
    """0 to 1 (or 1 to 0) in a linear EDGE from start."""
    up = np.clip((time - start) / EDGE, 0, 1)
    return up if rising else 1 - up


def pulses(time, starts, width):
    wave = np.zeros_like(time)
    for start in starts:
        wave = np.maximum(wave, np.minimum(step(time, start, True), step(time, start + width, False)))
    return wave * VDD


def line(time, edges):
    """A logic line, low at first, through the given (start, rising) edges in order."""
    wave = np.zeros_like(time)
    for start, rising in edges:
        wave = np.where(time >= start, step(time, start, rising), wave)
    return wave * VDD


def chopper_waves(flip_cycles=FLIP_CYCLES, gap=GAP, kick=0.05, tau=2e-9, tail=0.0, tail_tau=50e-9,
                  reset_flip=None, flip_delay=FLIP_DELAY):
    """Clock lines, reset, the four gate lines and x1 around flips at the given cycles.

    Each complement moves 0.1 ns ahead of its line, and the coming complement
    falls gap after the leaving line.
    """
    time = np.linspace(0, 2e-6, 400001)
    cycles = np.arange(10) * PERIOD
    flips = [cycle * PERIOD + 2e-9 + flip_delay for cycle in flip_cycles]
    if reset_flip is not None:
        flips = [reset_flip] + flips

    # supply up at 10 ns with the quads straight
    edges = {"straight": [(10e-9, True)], "straightb": [], "cross": [], "crossb": [(10e-9, True)]}
    leaving, coming = "straight", "cross"
    for flip in flips:
        edges[leaving].append((flip, False))
        edges[leaving + "b"].append((flip - 0.1e-9, True))
        edges[coming + "b"].append((flip + gap, False))
        edges[coming].append((flip + gap + 0.1e-9, True))
        leaving, coming = coming, leaving

    waves = {
        "time": time,
        "p1e": pulses(time, cycles + 2e-9, 93e-9),
        "p2e": pulses(time, cycles + 102e-9, 93e-9),
        "intrst_n": line(time, [(RELEASE, True)]),
    }
    for name, name_edges in edges.items():
        waves[name] = line(time, sorted(name_edges))

    x1 = np.full_like(time, 0.1)
    for flip in flips:
        since = np.clip(time - flip, 0, None)
        x1 = x1 + np.where(time >= flip, kick * np.exp(-since / tau) + tail * np.exp(-since / tail_tau), 0)
    waves["x1p"] = 0.9 + x1 / 2
    waves["x1n"] = 0.9 - x1 / 2
    return waves


def test_figures_of_clean_flips():
    figures = measure(chopper_waves(), VDD)
    assert figures["flips"] == 3
    assert figures["flips_in_reset"] == 0
    flip = 2 + FLIP_DELAY * 1e9  # ns into the cycle
    # p2e is half down 195.1 ns into the cycle before. straightb leaves its
    # rail 0.1 ns ahead of the flip plus a tenth of its edge.
    assert figures["after_p2e_ns"] == pytest.approx(200 + flip - 0.1 + 0.02 - 195.1, abs=0.01)
    # p1e is half up at 2.1 ns
    assert figures["before_p1_ns"] == pytest.approx(2.1 - (flip - 0.1 + 0.02), abs=0.01)
    # the coming line is at 90% 0.28 ns after the gap, and p1e half down at 95.1 ns
    assert figures["before_p1e_ns"] == pytest.approx(95.1 - (flip + 2 + 0.28), abs=0.01)
    # from the leaving line at 10% to the coming complement leaving its rail
    assert figures["gap_ns"] == pytest.approx(2 + 0.02 - 0.18, abs=0.01)
    assert figures["kick_mv"] == pytest.approx(50, rel=0.01)
    assert figures["resettle_uv"] < 0.01


def test_overlap_reads_as_a_negative_gap():
    figures = measure(chopper_waves(gap=0.0), VDD)
    assert figures["gap_ns"] < 0


def test_flip_after_p1_rises_reads_as_negative_before_p1():
    figures = measure(chopper_waves(flip_delay=3e-9), VDD)
    assert figures["before_p1_ns"] < 0
    assert figures["after_p2e_ns"] > 0
    assert figures["before_p1e_ns"] > 0


def test_flip_in_phase_2_reads_as_negative_after_p2e():
    # 150 ns into the cycle, while p2e is high
    figures = measure(chopper_waves(flip_delay=148e-9), VDD)
    assert figures["after_p2e_ns"] < 0


def test_flip_after_p1e_falls_reads_as_negative_before_p1e():
    # 97 ns into the cycle, between p1e's fall and p2e's rise
    figures = measure(chopper_waves(flip_delay=95e-9), VDD)
    assert figures["before_p1e_ns"] < 0
    assert figures["after_p2e_ns"] > 0


def test_slow_tail_shows_in_resettle():
    figures = measure(chopper_waves(tail=1e-3, tail_tau=50e-9), VDD)
    # read 1 ns before p1e is half down, and 40 ns before that
    read = 95.1 - 1 - (2 + FLIP_DELAY * 1e9)  # ns after the flip
    expected = 1e3 * (np.exp(-(read - 40) / 50) - np.exp(-read / 50))
    assert figures["resettle_uv"] == pytest.approx(expected, rel=0.01)


def test_flip_during_reset_is_counted():
    figures = measure(chopper_waves(reset_flip=250e-9), VDD)
    assert figures["flips_in_reset"] >= 1


def test_no_flip_fails():
    with pytest.raises(BenchError, match="never flipped"):
        measure(chopper_waves(flip_cycles=()), VDD)


def test_missing_gate_edge_fails():
    waves = chopper_waves()
    waves["crossb"] = np.full_like(waves["time"], VDD)
    with pytest.raises(BenchError, match="gate"):
        measure(waves, VDD)


def test_reset_never_released_fails():
    waves = chopper_waves()
    waves["intrst_n"] = np.zeros_like(waves["time"])
    with pytest.raises(BenchError, match="intrst_n"):
        measure(waves, VDD)
