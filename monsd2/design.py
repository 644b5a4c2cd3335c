# CLOCK AND BAND
CLOCK_HZ = 5e6
BAND_HZ = 9.8e3


def oversampling_ratio(clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    return clock_hz / (2 * band_hz)


# INPUT
FULL_SCALE_V = 0.4  # V differential, VREFP - VREFN
QUARTER_SCALE_V = 0.1  # V differential, the DC input of the whole-circuit rows
QUARTER_SCALE_MEAN = QUARTER_SCALE_V / FULL_SCALE_V

# COUNTED WINDOW
# Bits are counted from reset release: SETTLE_CYCLES decisions are skipped and
# the next COUNTED_BITS are counted.
SETTLE_CYCLES = 20
COUNTED_BITS = 200

# CELLS
# The leaf blocks that signoff supplies to every whole-circuit bench
CELLS = ("ota", "bias", "chopper", "comparator", "clkgen", "dac", "ctrl")
