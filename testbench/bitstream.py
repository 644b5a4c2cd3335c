"""Bitstream capture, decisions and supply power from a whole-modulator transient."""

import sys
from pathlib import Path

import numpy as np

from monsd2 import design
from testbench import BenchError, environment

RAIL_MARGIN = 0.1
DECISION_LEAD = 2e-9  # s, x2 is read this long before the edge where the comparator decides
COMPARATOR_RESOLUTION = 1e-3  # V, the least input that benches/comparator.sp decides


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors into a dict with 'time'."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: time does not increase")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = table[:, 2 * index + 1]
    return waves


def crossings(time, wave, level, rising):
    """Times where wave crosses level in one direction, linearly interpolated."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# DECISIONS
# The comparator takes decision n at rising clock edge n, counted from the
# edge that releases INTRST, on x2 as it stands just before that edge. BS
# carries the decision from the falling edge after it, and is read at the
# rising edge n + 1.

def decision_edges(time, clk, intrst, vdd):
    """Rising clock edges from the one that releases INTRST (edge zero) to the end of the run."""
    half = vdd / 2
    edges = crossings(time, clk, half, rising=True)
    releases = crossings(time, intrst, half, rising=False)
    if len(releases) != 1:
        raise BenchError(f"INTRST falls {len(releases)} times, expected once")
    if np.any(intrst[time > releases[0]] > half):
        raise BenchError("INTRST rises again after release")
    before = np.nonzero(edges <= releases[0])[0]
    if len(before) == 0:
        raise BenchError("INTRST falls before the first clock edge")
    return edges[before[-1]:]


def rail_levels(time, wave, times, vdd, name):
    """+1 or -1 for a logic wave read at times; a level between the rails fails."""
    values = np.interp(times, time, wave)
    low = values < RAIL_MARGIN * vdd
    high = values > (1 - RAIL_MARGIN) * vdd
    if not np.all(low | high):
        bad = times[~(low | high)][0]
        raise BenchError(f"{name} is between the rails at {bad:.4g} s")
    return np.where(high, 1, -1)


def decisions(time, bs, edges, vdd):
    """Decision n for every edge n that has an edge after it, read from BS at edge n + 1."""
    return rail_levels(time, bs, edges[1:], vdd, "BS")


def levels_before(time, wave, edges, lead=DECISION_LEAD):
    """wave as it stands lead before each edge."""
    return np.interp(np.asarray(edges) - lead, time, wave)


def capture(time, clk, bs, intrst, vdd, settle=design.SETTLE_CYCLES, count=design.COUNTED_BITS):
    """Bits (+1/-1) of the counted window and the rising edges at which BS carries them.

    Decisions 0 to settle - 1 are skipped, and the next count are counted.
    """
    edges = decision_edges(time, clk, intrst, vdd)
    sample_times = edges[settle + 1:settle + 1 + count]
    return rail_levels(time, bs, sample_times, vdd, "BS"), sample_times


def dac_disagreements(time, decision, bits, sample_times, vdd, lead=3e-9):
    """Bits that differ from the decision the DAC held in the phase 2 before.

    BS must carry exactly the decision that the loop fed back, so any count
    above zero is an error that the loop does not shape.
    """
    held = np.interp(sample_times - lead, time, decision)
    if np.any((held > RAIL_MARGIN * vdd) & (held < (1 - RAIL_MARGIN) * vdd)):
        raise BenchError("the decision is between the rails at the end of phase 2")
    return int(np.sum(np.where(held > vdd / 2, 1, -1) != bits))


def count_wrong(levels, bits, resolution=COMPARATOR_RESOLUTION):
    """Decisions against the sign of x2 where |x2| exceeds resolution: their count and largest |x2|."""
    levels = np.asarray(levels, dtype=float)
    wrong = (np.abs(levels) > resolution) & (np.where(levels > 0, 1, -1) != np.asarray(bits))
    return int(np.sum(wrong)), float(np.max(np.abs(levels[wrong]), initial=0.0))


def wrong_decisions(time, x2, bits, sample_times, period, resolution=COMPARATOR_RESOLUTION, lead=DECISION_LEAD):
    """Bits against the sign of x2 where |x2| exceeds the comparator's resolution.

    The bit sampled at one rising edge is the decision taken at the edge a
    period before, on x2 as it stood lead before that edge. Returns the count
    and the largest |x2| among the wrong bits (0 when there is none).
    """
    return count_wrong(levels_before(time, x2, np.asarray(sample_times) - period, lead), bits, resolution)


def mean_power(time, supply_current, vdd, start, stop):
    """Mean power drawn from the supply between start and stop, in watts."""
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError("power window lies outside the transient")
    grid = np.linspace(start, stop, 20001)
    current = np.interp(grid, time, supply_current)
    # ngspice gives a source's current flowing into its positive node
    return -vdd * np.trapezoid(current, grid) / (stop - start)


# DECISION RECORD
# One line a decision from reset: its index, the decision and x2 (V) before
# its edge. compare_bits reads two of these.

RECORD = "decisions.txt"


def write_record(path, bits, x2):
    lines = ["# decision, bit, x2 (V) before its edge; decision 0 is taken at the edge that releases INTRST"]
    lines += [f"{n} {bit:+d} {level:.6e}" for n, (bit, level) in enumerate(zip(bits, x2))]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    """Bits and x2 of a decision record, checked for order, bit values and numbers."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no decision record")
    bits, levels = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 3 or words[0] != str(len(bits)) or words[1] not in ("+1", "-1"):
            raise BenchError(f"{path}:{number}: expected decision {len(bits)}, a bit and x2, found {line!r}")
        try:
            level = float(words[2])
        except ValueError:
            raise BenchError(f"{path}:{number}: x2 {words[2]!r} is not a number") from None
        if not np.isfinite(level):
            raise BenchError(f"{path}:{number}: x2 is not finite")
        bits.append(int(words[1]))
        levels.append(level)
    if not bits:
        raise BenchError(f"{path}: no decisions")
    return np.array(bits), np.array(levels)


def print_figures(bench, names, measure):
    """Read BENCH.dat from signoff's run folder, measure it and print its figures; 1 if it cannot."""
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        figures = measure(read_wrdata(folder / f"{bench}.dat", names), float(environment("SIGNOFF_VDD")))
    except BenchError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0
