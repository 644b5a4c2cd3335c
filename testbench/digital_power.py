import math
import os
import re
import sys
from pathlib import Path

from testbench import ROOT, BenchError, environment, flow_bench, logic_bench
from testbench.ngspice import DEFAULT_PDK_ROOT

BITSTREAM = ROOT / "tests" / "cases" / "decimator_tone.bits"
TESTBENCH = ROOT / "benches" / "logic" / "digital_power_tb.sv"
SCOPE = "digital_power_tb/dut"
WINDOW_WORDS = 2
RATIO = 256

# The kit's Liberty at or above each corner's supply and nearest its temperature
LIBERTY = {
    "tt": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "slow_cold": "sky130_fd_sc_hd__ss_n40C_1v76.lib",
    "fast_hot": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def liberty(corner):
    if corner not in LIBERTY:
        raise BenchError(f"no Liberty is chosen for corner {corner}")
    folder = Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    path = folder / LIBERTY[corner]
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


def activity(netlist, folder):
    """Dump the routed block's activity over the last WINDOW_WORDS words of the recorded bitstream."""
    for path in (BITSTREAM, TESTBENCH):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    vcd = folder / "digital_power.vcd"
    vcd.unlink(missing_ok=True)
    compile_command = ["iverilog", "-g2012", f"-I{TESTBENCH.parent}", *logic_bench.CELL_DEFINES,
                       "-s", "digital_power_tb", "-o", "digital_power.vvp", *map(str, logic_bench.cell_models()),
                       str(netlist), str(TESTBENCH)]
    logic_bench.run_tool(compile_command, folder, "digital_power.compile.log")
    run_command = ["vvp", "-n", "digital_power.vvp", f"+bits={BITSTREAM}", f"+vcd={vcd}", f"+words={WINDOW_WORDS}"]
    output = logic_bench.run_tool(run_command, folder, "digital_power_tb.log")
    if "end of digital_power_tb" not in output or logic_bench.TROUBLE.search(output):
        raise BenchError(f"digital_power_tb did not end cleanly, see {folder / 'digital_power_tb.log'}")
    dumped = re.findall(r"^dumped_cycles = (\d+)$", output, re.MULTILINE)
    if dumped != [str(WINDOW_WORDS * RATIO)]:
        raise BenchError(f"digital_power_tb dumped {dumped or 'no'} cycles, expected {WINDOW_WORDS * RATIO}")
    if not vcd.is_file():
        raise BenchError(f"digital_power_tb wrote no {vcd.name}")
    return vcd


def parse_power(text):
    """Internal, switching, leakage and total power (W) of the Total line, with every pin annotated."""
    annotated = re.findall(r"^vcd\s+(\d+)$", text, re.MULTILINE)
    unannotated = re.findall(r"^unannotated\s+(\d+)$", text, re.MULTILINE)
    if len(annotated) != 1 or len(unannotated) != 1:
        raise BenchError("power report: no activity annotation summary")
    if int(annotated[0]) == 0 or int(unannotated[0]) != 0:
        raise BenchError(f"power report: {unannotated[0]} pins without activity, {annotated[0]} from the VCD")
    totals = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$", text,
                        re.MULTILINE)
    if len(totals) != 1:
        raise BenchError(f"power report: {len(totals)} Total lines, expected 1")
    values = [float(value) for value in totals[0]]
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise BenchError(f"power report: unreadable Total line {totals[0]}")
    internal, switching, leakage, total = values
    if abs(internal + switching + leakage - total) > 1e-3 * total:
        raise BenchError("power report: the Total line does not add up")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def power(corner, folder):
    """Power (W) of the routed digital block at a corner's Liberty, on the recorded bitstream's activity."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = flow_bench.routed_design()
    logic_bench.icarus_version()
    vcd = activity(results / "6_final.v", folder)
    variables = dict(os.environ,
                     FLOW_LIBERTY=str(liberty(corner)),
                     FLOW_ODB=str(results / "6_final.odb"),
                     FLOW_SPEF=str(results / "6_final.spef"),
                     FLOW_SDC=str(flow_bench.FLOW_DIR / "constraint.sdc"),
                     FLOW_VCD=str(vcd),
                     FLOW_VCD_SCOPE=SCOPE)
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(flow_bench.FLOW_DIR / "power.tcl")]
    output = logic_bench.run_tool(command, folder, "digital_power.log", variables)
    if re.search(r"^(Error|\[ERROR)", output, re.MULTILINE):
        raise BenchError(f"power analysis failed, see {folder / 'digital_power.log'}")
    return parse_power(output)


def main():
    try:
        corner = environment("SIGNOFF_CORNER", "tt")
        figures = power(corner, Path(environment("SIGNOFF_DIR", ROOT / "build" / "digital_power")))
    except BenchError as error:
        print(f"digital power: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name}_mw = {value * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
