"""Switch-gate timing and x1 re-settling at each chopper flip of the chopper transient."""

import sys

import numpy as np

from testbench import BenchError
from testbench.bitstream import crossings, print_figures

NAMES = ["p1e", "p2e", "intrst_n", "straight", "straightb", "cross", "crossb", "x1p", "x1n"]
START = 0.1  # share of the swing at which a gate has started to move
SETTLED = 0.9  # share of the swing at which a gate has arrived
WINDOW = 50e-9  # s, either side of a flip, where its four gate edges are looked for

# RE-SETTLING
# x1 is read 1 ns before p1e falls, because p1e's own edge and p1's after it
# kick x1 by about 0.5% of its value in every cycle, flip or not. Its movement
# over the 40 ns before, when the gates are still, bounds what is left of any
# settling tail with a time constant under 58 ns (40 ns / ln 2).
EDGE_CLEARANCE = 1e-9
RESETTLE_WINDOW = 40e-9


def first_after(times, start, what):
    later = times[times > start]
    if len(later) == 0:
        raise BenchError(f"no {what} after {start * 1e9:.1f} ns")
    return later[0]


def last_before(times, stop, what):
    earlier = times[times < stop]
    if len(earlier) == 0:
        raise BenchError(f"no {what} before {stop * 1e9:.1f} ns")
    return earlier[-1]


def edge(time, wave, vdd, rising, share, around):
    """The time where wave, moving one way, has covered share of the swing within WINDOW of around."""
    level = vdd * share if rising else vdd * (1 - share)
    times = crossings(time, wave, level, rising)
    near = times[np.abs(times - around) < WINDOW]
    if len(near) != 1:
        direction = "rise" if rising else "fall"
        raise BenchError(f"{len(near)} gate {direction}s through {level:.2f} V near {around * 1e9:.1f} ns, expected one")
    return near[0]


def flips(time, straight, vdd, release):
    """Times where the straight line crosses half swing after the release, and whether it fell."""
    falls = crossings(time, straight, vdd / 2, rising=False)
    rises = crossings(time, straight, vdd / 2, rising=True)
    return sorted([(t, True) for t in falls if t > release] + [(t, False) for t in rises if t > release])


def flips_in_reset(time, straight, intrst_n, vdd):
    """Crossings of the straight line while reset is asserted, once the supply is up."""
    up = crossings(time, straight, vdd * SETTLED, rising=True)
    if len(up) == 0:
        raise BenchError("the straight line never comes up")
    release = release_time(time, intrst_n, vdd)
    moves = np.concatenate([crossings(time, straight, vdd / 2, rising=False),
                            crossings(time, straight, vdd / 2, rising=True)])
    return int(np.count_nonzero((moves > up[0]) & (moves < release)))


def release_time(time, intrst_n, vdd):
    rises = crossings(time, intrst_n, vdd / 2, rising=True)
    if len(rises) != 1:
        raise BenchError(f"intrst_n rises {len(rises)} times, expected once")
    return rises[0]


def measure(waves, vdd):
    """Worst figures over the flips after the release of reset."""
    time = waves["time"]
    release = release_time(time, waves["intrst_n"], vdd)
    events = flips(time, waves["straight"], vdd, release)
    if not events:
        raise BenchError("the chopper never flipped")
    p2e_falls = crossings(time, waves["p2e"], vdd / 2, rising=False)
    p2e_rises = crossings(time, waves["p2e"], vdd / 2, rising=True)
    p1e_falls = crossings(time, waves["p1e"], vdd / 2, rising=False)
    p1e_rises = crossings(time, waves["p1e"], vdd / 2, rising=True)
    x1 = waves["x1p"] - waves["x1n"]

    after_p2e, before_p1, before_p1e, gap, kick, resettle = [], [], [], [], [], []
    for when, to_cross in events:
        if to_cross:
            leaving, leaving_b, coming, coming_b = "straight", "straightb", "cross", "crossb"
        else:
            leaving, leaving_b, coming, coming_b = "cross", "crossb", "straight", "straightb"

        # The leaving line falls and its complement rises, the coming pair the other way
        off_start = edge(time, waves[leaving], vdd, False, START, when)
        off_b_start = edge(time, waves[leaving_b], vdd, True, START, when)
        off_end = edge(time, waves[leaving], vdd, False, SETTLED, when)
        off_b_end = edge(time, waves[leaving_b], vdd, True, SETTLED, when)
        on_start = edge(time, waves[coming], vdd, True, START, when)
        on_b_start = edge(time, waves[coming_b], vdd, False, START, when)
        on_end = edge(time, waves[coming], vdd, True, SETTLED, when)
        on_b_end = edge(time, waves[coming_b], vdd, False, SETTLED, when)

        moving = min(off_start, off_b_start, on_start, on_b_start)
        settled = max(off_end, off_b_end, on_end, on_b_end)
        # The phase 2 before the flip, and the phase 1 that follows it. A flip
        # that starts while p2e is high, after p1 has risen, or after p1e has
        # fallen, gives a negative figure.
        phase2_start = last_before(p2e_rises, moving, "p2e rise")
        phase2_end = first_after(p2e_falls, phase2_start, "p2e fall")
        # p1e rises with p1, whose edge draws Cs2's charge from x1
        phase1_start = first_after(p1e_rises, last_before(p2e_falls, moving, "p2e fall"), "p1e rise")
        p1e_fall = first_after(p1e_falls, last_before(p2e_falls, moving, "p2e fall"), "p1e fall")
        held = first_after(p1e_falls, settled, "p1e fall") - EDGE_CLEARANCE

        after_p2e.append(moving - phase2_end)
        before_p1.append(phase1_start - moving)
        before_p1e.append(p1e_fall - settled)
        gap.append(min(on_start, on_b_start) - max(off_end, off_b_end))
        before = np.interp(moving, time, x1)
        span = (time >= moving) & (time <= max(held, settled))
        kick.append(np.max(np.abs(x1[span] - before)))
        resettle.append(abs(np.interp(held, time, x1) - np.interp(held - RESETTLE_WINDOW, time, x1)))

    return {
        "flips": len(events),
        "flips_in_reset": flips_in_reset(time, waves["straight"], waves["intrst_n"], vdd),
        "after_p2e_ns": 1e9 * min(after_p2e),
        "before_p1_ns": 1e9 * min(before_p1),
        "before_p1e_ns": 1e9 * min(before_p1e),
        "gap_ns": 1e9 * min(gap),
        "kick_mv": 1e3 * max(kick),
        "resettle_uv": 1e6 * max(resettle),
    }


def main():
    return print_figures("chopper", NAMES, measure)


if __name__ == "__main__":
    sys.exit(main())
