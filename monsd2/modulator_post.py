"""Figures of the modulator bench, from the transient that its deck wrote."""

import os
import sys
from pathlib import Path

from monsd2.bitstream import COUNTED_BITS, CaptureError, capture, dac_disagreements, mean_power, read_wrdata

INPUT_MEAN = 0.25
CLOCK_PERIOD = 200e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        waves = read_wrdata(folder / "modulator.dat", ["clk", "bs", "intrst", "idd", "d"])
        bits, times = capture(waves["time"], waves["clk"], waves["bs"], waves["intrst"], vdd)
        print(f"bits = {len(bits)}")
        if len(bits) != COUNTED_BITS:
            raise CaptureError(f"{len(bits)} bits in the window, expected {COUNTED_BITS}")
        disagreements = dac_disagreements(waves["time"], waves["d"], bits, times, vdd)
        power = mean_power(waves["time"], waves["idd"], vdd, times[0] - CLOCK_PERIOD, times[-1])
    except CaptureError as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1
    mean = bits.mean()
    print(f"mean = {mean:.4f}")
    print(f"mean_error = {abs(mean - INPUT_MEAN):.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"dac_disagreements = {disagreements}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
