"""Figures of the modulator bench, from the transient that its deck wrote."""

import os
import sys
from pathlib import Path

from monsd2.bitstream import (COUNTED_BITS, CaptureError, capture, dac_disagreements, mean_power, read_wrdata,
                              wrong_decisions)

INPUT_MEAN = 0.25
CLOCK_PERIOD = 200e-9
COMPARATOR_RESOLUTION = 1e-3  # V, the least input that benches/comparator.sp decides


def transient_figures(folder, vdd):
    """Figures of the counted window of a whole-circuit transient that wrote modulator.dat in folder."""
    waves = read_wrdata(Path(folder) / "modulator.dat", ["clk", "bs", "intrst", "idd", "d", "x2p", "x2n"])
    bits, times = capture(waves["time"], waves["clk"], waves["bs"], waves["intrst"], vdd)
    if len(bits) != COUNTED_BITS:
        raise CaptureError(f"{len(bits)} bits in the window, expected {COUNTED_BITS}")
    disagreements = dac_disagreements(waves["time"], waves["d"], bits, times, vdd)
    wrong, wrong_largest = wrong_decisions(waves["time"], waves["x2p"] - waves["x2n"], bits, times,
                                           CLOCK_PERIOD, COMPARATOR_RESOLUTION)
    power = mean_power(waves["time"], waves["idd"], vdd, times[0] - CLOCK_PERIOD, times[-1])
    return {"bits": bits, "mean": float(bits.mean()), "power": power, "disagreements": disagreements,
            "wrong": wrong, "wrong_largest": wrong_largest}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        figures = transient_figures(folder, vdd)
    except CaptureError as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1
    bits = figures["bits"]
    print(f"bits = {len(bits)}")
    # kept for the step comparison of make sim-accuracy
    (folder / "bits.txt").write_text("".join(f"{bit:+d}\n" for bit in bits))
    mean = figures["mean"]
    print(f"mean = {mean:.4f}")
    print(f"mean_error = {abs(mean - INPUT_MEAN):.4f}")
    print(f"power_mw = {figures['power'] * 1e3:.4f}")
    print(f"dac_disagreements = {figures['disagreements']}")
    print(f"wrong_decisions = {figures['wrong']}")
    print(f"wrong_x2_largest_mv = {figures['wrong_largest'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
