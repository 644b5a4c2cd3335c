import numpy as np
import pytest

from testbench import BenchError
from testbench.waves import gaps, lead, peak, phase_ends, review, settled_magnitude

VDD = 1.8


def pulse(time, starts, width, edge=0.2e-9):
    """Trapezoid pulses of the given width starting at each time in starts."""
    wave = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((start + width + edge - time) / edge, 0, 1)
        wave = np.maximum(wave, np.minimum(rise, fall))
    return wave * VDD


def test_gap_between_phases():
    time = np.linspace(0, 1e-6, 200001)
    phase1 = pulse(time, [0.0, 200e-9, 400e-9], 95e-9)
    phase2 = pulse(time, [98e-9, 298e-9, 498e-9], 95e-9)
    assert gaps(time, phase1, phase2, VDD / 2) * 1e9 == pytest.approx(3.0, abs=0.02)
    assert gaps(time, phase2, phase1, VDD / 2) * 1e9 == pytest.approx(200 - 98 - 95, abs=0.02)


def test_gap_takes_the_least():
    time = np.linspace(0, 1e-6, 200001)
    phase1 = pulse(time, [0.0, 200e-9], 95e-9)
    phase2 = pulse(time, [100e-9, 296.5e-9], 60e-9)
    assert gaps(time, phase1, phase2, VDD / 2) * 1e9 == pytest.approx(1.5, abs=0.02)


def test_early_phase_lead_and_sign():
    time = np.linspace(0, 1e-6, 200001)
    main = pulse(time, [0.0, 200e-9], 95e-9)
    early = pulse(time, [0.0, 200e-9], 93e-9)
    assert lead(time, early, main, VDD / 2) * 1e9 == pytest.approx(2.0, abs=0.02)
    # swapped lines: the main phase falls first, so the lead found is the
    # gap to the next cycle's fall, far from 2 ns
    assert lead(time, main, early, VDD / 2) * 1e9 > 100


def test_no_edges_fails():
    time = np.linspace(0, 1e-6, 1001)
    flat = np.zeros_like(time)
    with pytest.raises(BenchError):
        gaps(time, flat, flat, VDD / 2)
    with pytest.raises(BenchError):
        lead(time, flat, flat, VDD / 2)


# SETTLED LEVELS
# A 5 MHz clock, high first in each period, and INTRST released just after
# rising edge 3, so the counted bits are sampled at rising edges 24 to 223.

PERIOD = 200e-9
FIRST_EDGE = 100e-9
RELEASE_EDGE = 3
FIRST_COUNTED = RELEASE_EDGE + 20 + 1
CYCLES = FIRST_COUNTED + 200 + 3


def clock(time):
    phase = np.mod(time - FIRST_EDGE, PERIOD)
    high = np.clip(phase / 1e-9, 0, 1)
    falling = np.clip((PERIOD / 2 + 1e-9 - phase) / 1e-9, 0, 1)
    wave = np.where(phase > PERIOD / 2, falling, high)
    return np.where(time < FIRST_EDGE, 0.0, wave) * VDD


def rising_edge(index):
    return FIRST_EDGE + index * PERIOD + 0.5e-9


def held(time, phase1, phase2, step=5e-9):
    """A wave that moves to phase1[k] after rising edge k and to phase2[k] after
    the falling edge that follows, and holds each level to the next edge."""
    wave = np.zeros_like(time)
    for index in range(CYCLES):
        for start, level in ((rising_edge(index), phase1[index]),
                             (rising_edge(index) + PERIOD / 2, phase2[index])):
            ramp = np.clip((time - start) / step, 0, 1)
            wave = np.where(time >= start, wave + ramp * (level - wave), wave)
    return wave


def bump(time, centre, height, width=20e-9):
    return height * np.clip(1 - np.abs(time - centre) / width, 0, None)


def modulator(x1_phase1, x1_phase2, x2_phase1, x2_phase2, x1_extra=None, x2_extra=None):
    """Every wave that the review reads, with x1 and x2 held at given levels."""
    time = np.linspace(0, CYCLES * PERIOD, CYCLES * 400 + 1)
    clk = clock(time)
    intrst = np.where(time < rising_edge(RELEASE_EDGE) + 2e-9, VDD, 0.0)
    bits = np.where(np.arange(CYCLES) % 3 == 0, 1, -1)
    bs = np.zeros_like(time)
    for index, bit in enumerate(bits):
        bs = np.where(time >= rising_edge(index) - PERIOD / 2, VDD if bit > 0 else 0.0, bs)
    starts = rising_edge(np.arange(CYCLES))
    x1 = held(time, x1_phase1, x1_phase2) + (x1_extra(time) if x1_extra else 0)
    x2 = held(time, x2_phase1, x2_phase2) + (x2_extra(time) if x2_extra else 0)
    waves = {
        "time": time, "clk": clk, "bs": bs, "intrst": intrst, "d": bs,
        "p1": pulse(time, starts + 1.5e-9, 95e-9), "p2": pulse(time, starts + 101.5e-9, 95e-9),
        "p1e": pulse(time, starts + 1.5e-9, 93e-9), "p2e": pulse(time, starts + 101.5e-9, 93e-9),
        "x1p": 0.9 + x1 / 2, "x1n": 0.9 - x1 / 2, "x2p": 0.9 + x2 / 2, "x2n": 0.9 - x2 / 2,
        "s1p": np.full_like(time, 1.0), "s1n": np.full_like(time, 1.0),
        "s2p": np.full_like(time, 1.0), "s2n": np.full_like(time, 1.0),
    }
    return waves


def levels(counted, outside):
    """counted in the 200 counted cycles, outside elsewhere."""
    values = np.full(CYCLES, outside)
    values[FIRST_COUNTED - 1:FIRST_COUNTED + 199] = counted
    return values


def test_phase_ends_cover_counted_cycles():
    waves = modulator(*(np.zeros(CYCLES),) * 4)
    sample_times = rising_edge(np.arange(FIRST_COUNTED, FIRST_COUNTED + 200))
    phase1, phase2 = phase_ends(waves["time"], waves["clk"], sample_times, VDD)
    assert len(phase1) == len(phase2) == 200
    assert phase2 == pytest.approx(sample_times - 2e-9)
    assert phase1 == pytest.approx(sample_times - PERIOD / 2 - 2e-9, abs=0.1e-9)


def test_settled_and_peak_apart():
    # x1 ends its counted phases 1 at +0.25 V and phases 2 at -0.10 V, and has a
    # 0.42 V bump at 1.5 us during reset recovery. x2 ends its counted phases 1
    # at +0.05 V and phases 2 at -0.30 V, and sits at -0.35 V in every cycle
    # outside the counted window.
    recovery = lambda time: bump(time, 1.5e-6, 0.42)
    waves = modulator(levels(0.25, 0.0), levels(-0.10, 0.0), levels(0.05, -0.35), levels(-0.30, -0.35),
                      x1_extra=recovery)
    figures = review(waves, VDD)
    assert figures["x1_settled_v"] == pytest.approx(0.25, abs=1e-6)
    assert figures["x2_settled_v"] == pytest.approx(0.30, abs=1e-6)
    assert figures["x1_peak_v"] == pytest.approx(0.42, abs=1e-3)
    assert figures["x1_peak_us"] == pytest.approx(1.5, abs=0.01)
    assert figures["x2_peak_v"] == pytest.approx(0.35, abs=1e-6)
    assert figures["dac_disagreements"] == 0


@pytest.mark.parametrize("larger", ["phase1", "phase2"])
def test_settled_takes_larger_phase_end(larger):
    big, small = (0.2, -0.05) if larger == "phase1" else (0.05, -0.2)
    figures = review(modulator(levels(big, 0.0), levels(small, 0.0), levels(-small, 0.0), levels(-big, 0.0)), VDD)
    assert figures["x1_settled_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["x2_settled_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["x1_peak_v"] == pytest.approx(0.2, abs=1e-6)


def test_settled_ignores_swing_within_a_phase():
    # A 0.42 V swing in the middle of a counted phase 2 and a 0.5 V bump during
    # reset recovery are peaks, not settled levels.
    within = lambda time: (bump(time, rising_edge(FIRST_COUNTED + 50) - 50e-9, 0.42)
                           + bump(time, rising_edge(RELEASE_EDGE + 5), -0.5))
    flat = levels(0.1, 0.0)
    figures = review(modulator(flat, -flat, flat, -flat, within, None), VDD)
    assert figures["x1_settled_v"] == pytest.approx(0.1, abs=1e-6)
    assert figures["x2_settled_v"] == pytest.approx(0.1, abs=1e-6)
    assert figures["x1_peak_v"] == pytest.approx(0.5, abs=0.01)
    assert figures["x1_peak_us"] == pytest.approx(rising_edge(RELEASE_EDGE + 5) * 1e6, abs=0.01)
    assert figures["x2_peak_v"] == pytest.approx(0.1, abs=1e-6)


def test_settled_magnitude_and_peak():
    time = np.linspace(0, 1e-6, 1001)
    wave = np.sin(2 * np.pi * time / 1e-6) * 0.3
    assert settled_magnitude(time, wave, np.array([0.25e-6]), np.array([0.5e-6])) == pytest.approx(0.3, abs=1e-6)
    assert settled_magnitude(time, wave, np.array([0.75e-6])) == pytest.approx(0.3, abs=1e-6)
    value, when = peak(time, -wave)
    assert value == pytest.approx(0.3, abs=1e-6)
    assert when in (pytest.approx(0.25e-6), pytest.approx(0.75e-6))


def test_phase_ends_need_a_clock():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(BenchError, match="ends of phase 1"):
        phase_ends(time, np.zeros_like(time), np.array([0.3e-6, 0.5e-6]), VDD)
    with pytest.raises(BenchError, match="fewer than two"):
        phase_ends(time, np.zeros_like(time), np.array([0.3e-6]), VDD)
