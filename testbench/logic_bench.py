import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from testbench import BenchError, environment
from testbench.ngspice import DEFAULT_PDK_ROOT

CTRL_RTL = (Path("rtl/ctrl.sv"),)
DIGITAL_RTL = (Path("rtl/ctrl.sv"), Path("rtl/decimator.sv"), Path("rtl/digital.sv"))
BENCHES = Path("benches/logic")
TONE = Path("tests/cases/decimator_tone.bits")
CELL_MODELS = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
CELL_SOURCES = ("primitives.v", "sky130_fd_sc_hd.v")
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")
DEFAULT_FOLDER = Path("build/logic")
SEED = 1
RANDOM_CYCLES = 5000
TOOL_TIMEOUT = 300  # s, only a safety net, the testbenches end by cycle count
LEAST_ICARUS = 13

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
TROUBLE = re.compile(r"^.*\b(error|fatal|sorry)\b.*$", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Testbench:
    top: str
    design: tuple
    sources: tuple
    figures: tuple

    @property
    def end_line(self):
        return f"end of {self.top}"


CTRL = Testbench("ctrl_tb", CTRL_RTL, ("ctrl_model.sv", "ctrl_tb.sv"), ("failures", "cycles", "checks", "releases"))
DECIMATOR = Testbench("decimator_tb", DIGITAL_RTL, ("ctrl_model.sv", "decimator_model.sv", "decimator_tb.sv"),
                      ("failures", "cycles", "checks", "words"))
RESET = Testbench("digital_reset_tb", DIGITAL_RTL, ("digital_reset_tb.sv",), ("unknown_outputs", "reset_checks"))


def parse_figures(text, testbench):
    """Figures of one simulation's output, by name, as counts."""
    lines = [line.strip() for line in text.splitlines()]
    if testbench.end_line not in lines:
        raise BenchError(f"{testbench.top} did not reach '{testbench.end_line}'")

    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name not in testbench.figures:
            raise BenchError(f"{testbench.top}: unexpected figure line '{line}'")
        if name in figures:
            raise BenchError(f"{testbench.top}: {name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{testbench.top}: unparsable figure line '{line}'")
        figures[name] = int(value)

    missing = [name for name in testbench.figures if name not in figures]
    if missing:
        raise BenchError(f"{testbench.top}: no line for {', '.join(missing)}")
    return {name: figures[name] for name in testbench.figures}


def run_tool(command, folder, log, variables=None):
    try:
        run = subprocess.run(command, cwd=folder, env=variables, text=True, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, timeout=TOOL_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran over {TOOL_TIMEOUT} s, see {log}") from None
    (folder / log).write_text(run.stdout)
    if run.returncode != 0:
        raise BenchError(f"{command[0]} exited with {run.returncode}, see {folder / log}")
    return run.stdout


def icarus_version():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    try:
        run = subprocess.run(["iverilog", "-V"], text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             timeout=TOOL_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError("iverilog -V did not return") from None
    match = re.search(r"Icarus Verilog version (\d+)\.(\d+)", run.stdout)
    if not match:
        raise BenchError("iverilog -V gave no version")
    if int(match.group(1)) < LEAST_ICARUS:
        raise BenchError(f"Icarus Verilog {match.group(1)}.{match.group(2)} found, {LEAST_ICARUS} or later needed")
    return f"{match.group(1)}.{match.group(2)}"


def simulate(testbench, folder, plusargs, design=None, defines=(), tag=""):
    """Figures and seed notes of one testbench, on the RTL or on the design files given."""
    design = testbench.design if design is None else design
    paths = [*design, *(BENCHES / source for source in testbench.sources)]
    for path in paths:
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    sources = [str(Path(path).resolve()) for path in paths]
    name = f"{testbench.top}{tag}"
    image = f"{name}.vvp"

    # COMPILE
    (folder / image).unlink(missing_ok=True)
    command = ["iverilog", "-g2012", f"-I{BENCHES.resolve()}", *defines, "-s", testbench.top, "-o", image, *sources]
    run_tool(command, folder, f"{name}.compile.log")
    if not (folder / image).is_file():
        raise BenchError(f"iverilog wrote no {image}")

    # SIMULATE
    output = run_tool(["vvp", "-n", image, *plusargs], folder, f"{name}.log")
    trouble = TROUBLE.search(output)
    if trouble:
        raise BenchError(f"{testbench.top}: {trouble.group(0).strip()}")
    notes = [line for line in output.splitlines() if line.startswith("seed ")]
    return parse_figures(output, testbench), notes


def tone_plusarg():
    if not TONE.is_file():
        raise BenchError(f"{TONE} is missing")
    return f"+tone={TONE.resolve()}"


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT) / CELL_MODELS
    paths = tuple(folder / source for source in CELL_SOURCES)
    for path in paths:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return paths


def simulate_netlist(netlist, folder, seed=SEED):
    """Figures of decimator_tb and digital_reset_tb on a gate netlist of digital, from the kit's cell models.

    The netlist must hold module digital without power pins. Tap, fill and decap cells are taken as they are.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing")
    text = netlist.read_text(errors="replace")
    if not re.search(r"^\s*module\s+digital\b", text, re.MULTILINE):
        raise BenchError(f"{netlist} holds no module digital")
    if re.search(r"\.VPWR\s*\(", text):
        raise BenchError(f"{netlist} connects power pins, write it without them")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    design = (*cell_models(), netlist)
    selfcheck, _ = simulate(DECIMATOR, folder, [f"+seed={seed}", tone_plusarg()], design, CELL_DEFINES, "_netlist")
    reset, _ = simulate(RESET, folder, [f"+seed={seed}"], design, CELL_DEFINES, "_netlist")
    return selfcheck | reset


def rtl_figures(folder, seed, cycles):
    """Figures of the three testbenches on the RTL, failures summed over both self-checking ones."""
    ctrl, ctrl_notes = simulate(CTRL, folder, [f"+seed={seed}", f"+cycles={cycles}"])
    decimator, decimator_notes = simulate(DECIMATOR, folder, [f"+seed={seed}", tone_plusarg()])
    reset, _ = simulate(RESET, folder, [f"+seed={seed}"])

    figures = {"failures": ctrl["failures"] + decimator["failures"]}
    figures |= {f"ctrl_{name}": value for name, value in ctrl.items()}
    figures |= {f"decimator_{name}": value for name, value in decimator.items()}
    return figures | reset, ctrl_notes + decimator_notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m testbench.logic_bench")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--cycles", type=int, default=RANDOM_CYCLES, help="random cycles of ctrl_tb")
    parser.add_argument("--netlist", type=Path,
                        help="gate netlist of digital: run decimator_tb and digital_reset_tb on it instead of the RTL")
    options = parser.parse_args(argv)

    try:
        version = icarus_version()
        folder = Path(environment("SIGNOFF_DIR", DEFAULT_FOLDER))
        folder.mkdir(parents=True, exist_ok=True)
        if options.netlist:
            figures, notes = simulate_netlist(options.netlist, folder, options.seed), []
        else:
            figures, notes = rtl_figures(folder, options.seed, options.cycles)
    except (BenchError, OSError) as exc:
        print(f"logic bench failed: {exc}", file=sys.stderr)
        return 1

    print(f"* Icarus Verilog {version}")
    if options.netlist:
        print(f"* netlist {options.netlist}")
    for note in notes:
        print(f"* {note}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
