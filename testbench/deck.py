"""Runs one bench deck through ngspice with its bias at the corner's trimmed code."""

import argparse
import importlib
import os
import re
import sys
from pathlib import Path

from monsd2 import ngspice
from testbench.corners import BenchError, trimmed_code

TIMEOUT = 3600  # s, guard only; signoff's own limit is the bench's minutes
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="deck name in benches/, without .sp")
    parser.add_argument("--post", help="module whose main() reads what the deck wrote in SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        code = trimmed_code(environment("SIGNOFF_CORNER"))
        text = ngspice.compose(f"benches/{args.bench}.sp", header, netlist, params={"trim_code": code})
        output = ngspice.run(folder, args.bench, text, TIMEOUT)
    except (BenchError, ngspice.NgspiceError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            print(f"{match.group(1)} = {match.group(2)}")
    if args.post:
        return importlib.import_module(args.post).main()
    return 0


if __name__ == "__main__":
    sys.exit(main())
