"""Runs one bench deck through ngspice with its bias at the corner's trimmed code."""

import argparse
import importlib
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from testbench import BenchError, environment, ngspice
from testbench.corners import trimmed_code

TIMEOUT = 3600  # s, guard only; signoff's own limit is the bench's minutes
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


@dataclass(frozen=True)
class Corner:
    """The run that signoff set up for one corner or sample of a command bench."""

    folder: Path
    header: str
    netlist: str
    name: str
    vdd: float
    sample: bool = False  # a mismatch sample, which signoff gives a seed

    @classmethod
    def from_environment(cls):
        return cls(Path(environment("SIGNOFF_DIR")), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                   environment("SIGNOFF_CORNER"), float(environment("SIGNOFF_VDD")),
                   bool(environment("SIGNOFF_SEED", default="")))

    @property
    def trim_code(self):
        return trimmed_code(self.name)

    def deck(self, bench):
        """benches/BENCH.sp on signoff's header and netlist, its bias at this corner's trimmed code."""
        return ngspice.compose(f"benches/{bench}.sp", self.header, self.netlist,
                               params={"trim_code": self.trim_code})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="deck name in benches/, without .sp")
    parser.add_argument("--post", help="module whose main() reads what the deck wrote in SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        output = ngspice.run(corner.folder, args.bench, corner.deck(args.bench), TIMEOUT)
    except BenchError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {corner.trim_code}")
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            print(f"{match.group(1)} = {match.group(2)}")
    if args.post:
        return importlib.import_module(args.post).main()
    return 0


if __name__ == "__main__":
    sys.exit(main())
