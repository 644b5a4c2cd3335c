"""Bitstream capture and supply power from a whole-modulator transient."""

from pathlib import Path

import numpy as np

SETTLE_CYCLES = 20
COUNTED_BITS = 200
RAIL_MARGIN = 0.1


class CaptureError(Exception):
    """The transient does not give a clean, complete bitstream."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors into a dict with 'time'."""
    path = Path(path)
    if not path.is_file():
        raise CaptureError(f"{path}: no waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise CaptureError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CaptureError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise CaptureError(f"{path}: fewer than two time points")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise CaptureError(f"{path}: time does not increase")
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


def capture(time, clk, bs, intrst, vdd, settle=SETTLE_CYCLES, count=COUNTED_BITS):
    """Bits (+1/-1) sampled at rising clock edges after reset and settling.

    The clock edge that releases INTRST is edge zero. Edges 1 to settle are
    skipped, and the next count edges sample BS.
    """
    half = vdd / 2
    edges = crossings(time, clk, half, rising=True)
    releases = crossings(time, intrst, half, rising=False)
    if len(releases) != 1:
        raise CaptureError(f"INTRST falls {len(releases)} times, expected once")
    if np.any(intrst[time > releases[0]] > half):
        raise CaptureError("INTRST rises again after release")
    before = np.nonzero(edges <= releases[0])[0]
    if len(before) == 0:
        raise CaptureError("INTRST falls before the first clock edge")
    first = before[-1] + settle + 1
    sample_times = edges[first:first + count]
    values = np.interp(sample_times, time, bs)
    low = values < RAIL_MARGIN * vdd
    high = values > (1 - RAIL_MARGIN) * vdd
    if not np.all(low | high):
        bad = sample_times[~(low | high)][0]
        raise CaptureError(f"BS is between the rails at {bad:.4g} s")
    return np.where(high, 1, -1), sample_times


def dac_disagreements(time, decision, bits, sample_times, vdd, lead=3e-9):
    """Bits that differ from the decision the DAC held in the phase 2 before.

    BS must carry exactly the decision that the loop fed back, so any count
    above zero is an error that the loop does not shape.
    """
    held = np.interp(sample_times - lead, time, decision)
    if np.any((held > RAIL_MARGIN * vdd) & (held < (1 - RAIL_MARGIN) * vdd)):
        raise CaptureError("the decision is between the rails at the end of phase 2")
    return int(np.sum(np.where(held > vdd / 2, 1, -1) != bits))


def wrong_decisions(time, x2, bits, sample_times, period, resolution, lead=2e-9):
    """Bits against the sign of x2 where |x2| exceeds the comparator's resolution.

    The bit sampled at one rising edge is the decision taken at the edge a
    period before, on x2 as it stood lead before that edge. Returns the count
    and the largest |x2| among the wrong bits (0 when there is none).
    """
    level = np.interp(sample_times - period - lead, time, x2)
    wrong = (np.abs(level) > resolution) & (np.where(level > 0, 1, -1) != bits)
    return int(np.sum(wrong)), float(np.max(np.abs(level[wrong]), initial=0.0))


def mean_power(time, supply_current, vdd, start, stop):
    """Mean power drawn from the supply between start and stop, in watts."""
    if not time[0] <= start < stop <= time[-1]:
        raise CaptureError("power window lies outside the transient")
    grid = np.linspace(start, stop, 20001)
    current = np.interp(grid, time, supply_current)
    # ngspice gives a source's current flowing into its positive node
    return -vdd * np.trapezoid(current, grid) / (stop - start)
