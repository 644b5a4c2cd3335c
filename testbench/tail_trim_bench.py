import sys
from pathlib import Path

from monsd2 import trim
from testbench import BenchError, environment, netlist
from testbench.trim_bench import (LEAST_CURRENT, RAMP, SETTLE_TOLERANCE, SETTLE_WINDOWS, STOP, TESTER, Tester,
                                  run_deck, trim_pins, window_average)

TAIL_NET = "tail"
GROUND_NET = "vss"
OTA_INSTANCE = "xota"

DECK = """\
tail current bench, bias at code {code} and the first OTA
.include {header}
.include {netlist}

""" + TESTER + """
* BIAS AND OTA
xbias trim0 trim1 trim2 trim3 vcmi itest vbn vbcm vbnc vbp vbpc vdd 0 bias
xota inp inn outp outn outp outn vcm vbn vbcm vbnc vbp vbpc vdd 0 ota

* DC FEEDBACK
* Each output returns to the opposite input through 10 MOhm, with 1 MOhm to
* VCMI, so the inputs sit near VCMI and the OTA at its balanced operating point.
rfp outn inp 10meg
rfn outp inn 10meg
rbp inp vcmi 1meg
rbn inn vcmi 1meg

.control
save vtester#branch {save}
tran 20n {stop} 0 50n
wrdata {data} i(vtester) {save}
.endc
.end
"""


def tail_devices(cells_netlist):
    """Probes of the nfets between the OTA's tail and ground.

    The devices are found by their nets, because a layout netlist splits and
    renumbers the schematic's xm9 and xm10, and may name either end the drain.
    """
    probes = []
    for words in netlist.devices(cells_netlist, "ota"):
        if words[0].startswith("x") and len(words) > 5:
            name, drain, _, source, _, model = words[:6]
            if model.startswith("sky130_fd_pr__nfet") and {drain, source} == {TAIL_NET, GROUND_NET}:
                probes.append(f"@m.{OTA_INSTANCE}.{name}.m{model}[id]")

    if not probes:
        raise BenchError(f"{cells_netlist}: no nfet between {TAIL_NET} and {GROUND_NET} in subcircuit ota")
    return probes


def settled(name, times, values):
    early, late = (window_average(times, values, *window) for window in SETTLE_WINDOWS)
    if abs(late - early) > SETTLE_TOLERANCE * abs(late):
        raise BenchError(f"{name} still moving, {early * 1e6:.4f} uA then {late * 1e6:.4f} uA")
    return late


def tail_current(folder, header, cells_netlist, code):
    """ITEST, the OTA's tail current and its device count, the currents in A, with the bias at code."""
    probes = tail_devices(cells_netlist)
    text = DECK.format(code=code, header=header, netlist=cells_netlist, ramp=RAMP, stop=STOP,
                       trim_pins=trim_pins(code), save=" ".join(probes), data="{data}")
    times, (tester, *devices) = run_deck(folder, f"tail_code{code:02d}", text)

    itest = settled("ITEST", times, tester)
    if itest < LEAST_CURRENT:
        raise BenchError(f"code {code}: ITEST is {itest * 1e6:.3g} uA, the reference did not start")
    # ngspice gives a BSIM4 device's id positive with either end as the drain.
    tail = sum(abs(settled(probe, times, values)) for probe, values in zip(probes, devices))
    return itest, tail, len(probes)


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        cells_netlist = environment("SIGNOFF_NETLIST")

        # production trim on ITEST
        tester = Tester(folder, header, cells_netlist)
        result = trim.trim(tester)

        # OTA at the trimmed code
        itest, tail, count = tail_current(folder, header, cells_netlist, result.code)
        if abs(itest - result.current) > 2e-3 * result.current:
            raise BenchError(f"ITEST is {itest * 1e6:.4f} uA beside the OTA, "
                             f"{result.current * 1e6:.4f} uA in the trim run")
    except (BenchError, trim.TrimError) as exc:
        print(f"tail bench failed: {exc}", file=sys.stderr)
        return 1

    for line in tester.log:
        print(f"* {line}")
    print(f"* tail read on {count} devices")
    print(f"tail_ua = {tail * 1e6:.4f}")
    print(f"code = {result.code}")
    print(f"trim_error_pct = {result.error_pct:.4f}")
    print(f"itest_ua = {itest * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
