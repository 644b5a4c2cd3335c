"""Compare the decisions of two whole-modulator runs, from the decision record each one wrote."""

import argparse
import sys
from pathlib import Path

import numpy as np

from monsd2 import design
from testbench import BenchError
from testbench.bitstream import RECORD, count_wrong, read_record


def counted(values):
    window = values[design.SETTLE_CYCLES:design.SETTLE_CYCLES + design.COUNTED_BITS]
    if len(window) != design.COUNTED_BITS:
        raise BenchError(f"{len(window)} counted decisions, expected {design.COUNTED_BITS}")
    return window


def record_of(run):
    """The decision record of a run folder, or a record file given by its path."""
    path = Path(run)
    return read_record(path / RECORD if path.is_dir() else path)


def compare(reference, other):
    """Figures of two records, each given as (bits, x2), decisions counted from reset."""
    (bits_a, x2_a), (bits_b, x2_b) = reference, other
    common = min(len(bits_a), len(bits_b))
    parted = np.nonzero(bits_a[:common] != bits_b[:common])[0]
    first = int(parted[0]) if len(parted) else common
    figures = {
        "bits_differ": int(np.sum(counted(bits_a) != counted(bits_b))),
        "first_difference": int(parted[0]) if len(parted) else -1,
        # over the decisions where both runs still agree, so that the figure is the drift and not the split
        "x2_difference_mv": 1e3 * float(np.max(np.abs(x2_a[:first] - x2_b[:first]), initial=0.0)),
    }
    for name, (bits, x2) in (("reference", reference), ("other", other)):
        figures[f"mean_{name}"] = float(counted(bits).mean())
        figures[f"wrong_decisions_{name}"] = count_wrong(counted(x2), counted(bits))[0]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="run folder, or its decisions.txt")
    parser.add_argument("other", help="run folder, or its decisions.txt")
    args = parser.parse_args(argv)
    try:
        figures = compare(record_of(args.reference), record_of(args.other))
    except BenchError as error:
        print(f"compare_bits: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
