import re
import sys
from pathlib import Path

from monsd2 import trim
from testbench import ROOT, BenchError, environment, netlist, ngspice
from testbench.corners import trimmed_code

RAMP = 10e-6  # s, supply ramp from zero
STOP = 40e-6  # s
SETTLE_WINDOWS = ((30e-6, 35e-6), (35e-6, 40e-6))  # s, read and compared
SETTLE_TOLERANCE = 1e-3  # relative change allowed between the windows
LEAST_CURRENT = 1e-6  # A, below this the reference is taken as not started
NGSPICE_TIMEOUT = 120  # s
# These decks print no figure names, so any line with "error" in it stops the bench.
TROUBLE = re.compile(r"^.*(error|timestep too small|simulation\(s\) aborted|no such vector).*$",
                     re.IGNORECASE | re.MULTILINE)


# SUPPLIES, TRIM PINS AND TESTER
# Shared with the tail-current bench
TESTER = """\
* SUPPLY AND REFERENCES
vsupply vdd 0 pwl(0 0 {ramp} {{vdd}})
vcmi_source vcmi_drive 0 pwl(0 0 {ramp} 1.0)
rcmi vcmi_drive vcmi 10
vcm_source vcm_drive 0 pwl(0 0 {ramp} 0.9)
rcm vcm_drive vcm 10

* TRIM PINS
{trim_pins}

* TESTER
* The tester holds ITEST at 0.9 V and ramps with the supply to avoid forward
* biasing the ITEST drain junction while the well is still unpowered.
vtester itest_force 0 pwl(0 0 {ramp} 0.9)
rtester itest itest_force 10
"""

DECK = """\
trim bench, bias at code {code}
.include {header}
.include {netlist}
{ota}
""" + TESTER + """
* DEVICE UNDER TEST
xbias trim0 trim1 trim2 trim3 vcmi itest vbn vbcm vbnc vbp vbpc vdd 0 bias

* BOTH OTAS ON THE BIAS LINES
* Inputs on VCMI and outputs tied to their own sense inputs
xota1 vcmi vcmi out1p out1n out1p out1n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota
xota2 vcmi vcmi out2p out2n out2p out2n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota

.control
save vtester#branch
tran 20n {stop} 0 50n
wrdata {data} i(vtester)
.endc
.end
"""


def trim_pins(code):
    lines = []
    for bit in range(4):
        level = "vdd" if code >> bit & 1 else "0"
        lines.append(f"rtrim{bit} trim{bit} {level} 1k")
    return "\n".join(lines)


def run_deck(folder, name, text):
    """Run one deck in batch and return its wrdata columns, time first.

    text holds {data} where the deck names its wrdata file.
    """
    data = folder / f"{name}.data"
    data.unlink(missing_ok=True)
    ngspice.run(folder, name, text.replace("{data}", data.name), NGSPICE_TIMEOUT, TROUBLE)
    if not data.exists():
        raise BenchError(f"{name}.sp: ngspice wrote no data")

    rows = []
    for line in data.read_text().splitlines():
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise BenchError(f"{data.name}: unexpected line '{line}'") from None
    rows = [row for row in rows if row]
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise BenchError(f"{data.name}: ragged or empty data")
    columns = list(zip(*rows))
    times = list(columns[0])
    if times[-1] < STOP * (1 - 1e-6):
        raise BenchError(f"{name}.sp: transient stopped before {STOP * 1e6:g} us")
    return times, [list(column) for column in columns[1::2]]


def window_average(times, values, start, stop):
    area = 0.0
    for i in range(1, len(times)):
        left, right = max(times[i - 1], start), min(times[i], stop)
        if right > left:
            span = times[i] - times[i - 1]
            at_left = values[i - 1] + (values[i] - values[i - 1]) * (left - times[i - 1]) / span
            at_right = values[i - 1] + (values[i] - values[i - 1]) * (right - times[i - 1]) / span
            area += 0.5 * (at_left + at_right) * (right - left)
    return area / (stop - start)


def ota_include(cells_netlist):
    """The OTA's schematic where the netlist does not define the cell, as in the bias configuration."""
    if "ota" in netlist.subcircuits(cells_netlist):
        return ""
    return f".include {ROOT / 'cir' / 'ota.sp'}\n"


class Tester:
    def __init__(self, folder, header, cells_netlist):
        self.folder = folder
        self.header = header
        self.netlist = cells_netlist
        self.ota = ota_include(cells_netlist)
        self.log = []
        self.readings = {}

    def __call__(self, code):
        if code not in self.readings:
            self.readings[code] = self.simulate(code)
        return self.readings[code]

    def simulate(self, code):
        text = DECK.format(code=code, header=self.header, netlist=self.netlist, ota=self.ota, ramp=RAMP,
                           stop=STOP, trim_pins=trim_pins(code), data="{data}")
        times, columns = run_deck(self.folder, f"trim_code{code:02d}", text)
        if len(columns) != 1:
            raise BenchError(f"trim_code{code:02d}: {len(columns)} vectors, expected ITEST alone")
        currents = columns[0]

        early, late = (window_average(times, currents, *window) for window in SETTLE_WINDOWS)
        if late < LEAST_CURRENT:
            raise BenchError(f"code {code}: ITEST is {late * 1e6:.3g} uA, the reference did not start")
        if abs(late - early) > SETTLE_TOLERANCE * late:
            raise BenchError(f"code {code}: ITEST still moving, {early * 1e6:.4f} uA "
                             f"then {late * 1e6:.4f} uA")

        self.log.append(f"code {code}: {late * 1e6:.4f} uA")
        return late


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        tester = Tester(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
        expected = trimmed_code(corner)

        # interactive trim
        result = trim.trim(tester)
        untrimmed = tester(trim.MID_CODE)

        # same trim from the tester record
        record = folder / "trim.rec"
        trim.write_record(record, result.readings | {trim.MID_CODE: untrimmed},
                          comments=[f"trim bench, corner {corner}"])
        from_record = trim.trim_record(record)
        if from_record.code != result.code:
            raise BenchError(f"record gives code {from_record.code}, the tester gave {result.code}")
    except (BenchError, trim.TrimError) as exc:
        print(f"trim bench failed: {exc}", file=sys.stderr)
        return 1

    for line in tester.log:
        print(f"* {line}")
    print(f"error_pct = {from_record.error_pct:.4f}")
    print(f"untrimmed_pct = {trim.error_pct(untrimmed):.4f}")
    print(f"code = {from_record.code}")

    # Every other bench runs its bias at the code of testbench/corners.py, so
    # a different choice here leaves them at a code that production would not set.
    if from_record.code != expected:
        print(f"trim bench failed: the trim chose code {from_record.code} at {corner}, "
              f"testbench/corners.py holds {expected}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
