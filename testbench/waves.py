"""Waveform review of the whole-modulator transient at one corner."""

import sys

import numpy as np

from testbench import BenchError
from testbench.bitstream import DECISION_LEAD, capture, crossings, dac_disagreements, print_figures

NAMES = ["clk", "bs", "intrst", "d", "p1", "p2", "p1e", "p2e",
         "x1p", "x1n", "x2p", "x2n", "s1p", "s1n", "s2p", "s2n"]
VCM = 0.9
VCMI = 1.0


def least_delay(starts, stops):
    """Least time from each start to the first stop after it."""
    delays = [stops[stops > start][0] - start for start in starts if np.any(stops > start)]
    if not delays:
        raise BenchError("no edge pair to measure")
    return min(delays)


def gaps(time, falling_wave, rising_wave, level):
    """Least time from each fall of one line to the next rise of the other."""
    return least_delay(crossings(time, falling_wave, level, rising=False),
                       crossings(time, rising_wave, level, rising=True))


def lead(time, early, main, level):
    """Least time by which each fall of early precedes the next fall of main."""
    return least_delay(crossings(time, early, level, rising=False),
                       crossings(time, main, level, rising=False))


def phase_ends(time, clk, sample_times, vdd, before=DECISION_LEAD):
    """Times just before the end of phase 1 and of phase 2 in the counted cycles.

    Each counted cycle ends at the rising edge where its bit is sampled, which
    ends phase 2, and holds the falling edge that ends its phase 1.
    """
    if len(sample_times) < 2:
        raise BenchError("fewer than two counted bits")
    period = float(np.median(np.diff(sample_times)))
    falls = crossings(time, clk, vdd / 2, rising=False)
    falls = falls[(falls > sample_times[0] - period) & (falls < sample_times[-1])]
    if len(falls) != len(sample_times):
        raise BenchError(f"{len(falls)} ends of phase 1 in {len(sample_times)} counted cycles")
    return falls - before, sample_times - before


def settled_magnitude(time, wave, *ends):
    """Largest |wave| read at the given times."""
    return max(float(np.max(np.abs(np.interp(times, time, wave)))) for times in ends)


def peak(time, wave):
    """Largest |wave| over the whole run, and when it occurs."""
    index = int(np.argmax(np.abs(wave)))
    return float(np.abs(wave[index])), float(time[index])


def review(waves, vdd):
    """Figures a designer reads off the counted window of the transient."""
    time = waves["time"]
    bits, sample_times = capture(time, waves["clk"], waves["bs"], waves["intrst"], vdd)
    window = (time >= sample_times[0] - 4e-6) & (time <= sample_times[-1])
    cut = {name: wave[window] for name, wave in waves.items()}
    t = cut["time"]
    half = vdd / 2
    # CM levels are read 2 ns before each rising clock edge.
    ends = sample_times - DECISION_LEAD
    phase1_ends, phase2_ends = phase_ends(time, waves["clk"], sample_times, vdd)
    x1 = waves["x1p"] - waves["x1n"]
    x2 = waves["x2p"] - waves["x2n"]
    x1_peak, x1_peak_time = peak(time, x1)
    x2_peak, x2_peak_time = peak(time, x2)

    def settled(positive, negative):
        return np.interp(ends, time, (waves[positive] + waves[negative]) / 2)

    return {
        "nonoverlap_ns": 1e9 * min(gaps(t, cut["p1"], cut["p2"], half), gaps(t, cut["p2"], cut["p1"], half)),
        "early_lead_ns": 1e9 * min(lead(t, cut["p1e"], cut["p1"], half), lead(t, cut["p2e"], cut["p2"], half)),
        "x1_settled_v": settled_magnitude(time, x1, phase1_ends, phase2_ends),
        "x2_settled_v": settled_magnitude(time, x2, phase1_ends, phase2_ends),
        "x1_peak_v": x1_peak,
        "x1_peak_us": 1e6 * x1_peak_time,
        "x2_peak_v": x2_peak,
        "x2_peak_us": 1e6 * x2_peak_time,
        "out_cm_error_mv": 1e3 * max(np.max(np.abs(settled(p, n) - VCM)) for p, n in (("x1p", "x1n"), ("x2p", "x2n"))),
        "sum_cm_error_mv": 1e3 * max(np.max(np.abs(settled(p, n) - VCMI)) for p, n in (("s1p", "s1n"), ("s2p", "s2n"))),
        "dac_disagreements": dac_disagreements(time, waves["d"], bits, sample_times, vdd),
    }


def main():
    return print_figures("waves", NAMES, review)


if __name__ == "__main__":
    sys.exit(main())
