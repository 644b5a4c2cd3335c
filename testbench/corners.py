"""Production trim codes of the characterised corners."""

from testbench import BenchError

# The code that monsd2.trim picks for a part at each corner, at 27 C. The trim
# bench fails where its own choice differs from this table, and every other
# bench runs its bias at the code of its corner.
TRIMMED_CODE = {
    "tt": 8,
    "slow_cold": 10,
    "fast_hot": 4,
    "slow_res_low": 3,
    "fast_res_high": 12,
}


def trimmed_code(corner):
    try:
        return TRIMMED_CODE[corner]
    except KeyError:
        raise BenchError(f"no trimmed code for corner {corner}") from None
