"""Count the bits that differ between two runs of the modulator bench."""

import argparse
import sys
from pathlib import Path

from monsd2.bitstream import COUNTED_BITS


class BitsError(Exception):
    pass


def read_bits(path):
    path = Path(path)
    if not path.is_file():
        raise BitsError(f"{path}: no bit file")
    bits = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.strip() not in ("+1", "-1"):
            raise BitsError(f"{path}:{number}: not a bit: {line!r}")
        bits.append(int(line))
    if len(bits) != COUNTED_BITS:
        raise BitsError(f"{path}: {len(bits)} bits, expected {COUNTED_BITS}")
    return bits


def differences(first, second):
    return [index for index, (a, b) in enumerate(zip(first, second)) if a != b]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference")
    parser.add_argument("other")
    args = parser.parse_args(argv)
    try:
        differ = differences(read_bits(args.reference), read_bits(args.other))
    except BitsError as error:
        print(f"compare_bits: {error}", file=sys.stderr)
        return 1
    print(f"bits_differ = {len(differ)}")
    print(f"first_difference = {differ[0] if differ else -1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
