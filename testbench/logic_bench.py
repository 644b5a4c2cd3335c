import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from testbench import BenchError, environment

RTL = Path("rtl/ctrl.sv")
BENCHES = Path("benches/logic")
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
    sources: tuple
    figures: tuple

    @property
    def end_line(self):
        return f"end of {self.top}"


SELFCHECK = Testbench("ctrl_tb", ("ctrl_model.sv", "ctrl_tb.sv"), ("failures", "cycles", "checks", "releases"))
RESET = Testbench("ctrl_reset_tb", ("ctrl_reset_tb.sv",), ("unknown_outputs", "reset_checks"))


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


def run_tool(command, folder, log):
    try:
        run = subprocess.run(command, cwd=folder, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             timeout=TOOL_TIMEOUT)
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


def simulate(testbench, folder, plusargs):
    for path in (RTL, *(BENCHES / source for source in testbench.sources)):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    sources = [str(RTL.resolve())] + [str((BENCHES / source).resolve()) for source in testbench.sources]
    image = f"{testbench.top}.vvp"

    # COMPILE
    (folder / image).unlink(missing_ok=True)
    run_tool(["iverilog", "-g2012", "-s", testbench.top, "-o", image, *sources], folder,
             f"{testbench.top}.compile.log")
    if not (folder / image).is_file():
        raise BenchError(f"iverilog wrote no {image}")

    # SIMULATE
    output = run_tool(["vvp", "-n", image, *plusargs], folder, f"{testbench.top}.log")
    trouble = TROUBLE.search(output)
    if trouble:
        raise BenchError(f"{testbench.top}: {trouble.group(0).strip()}")
    notes = [line for line in output.splitlines() if line.startswith("seed ")]
    return parse_figures(output, testbench), notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m testbench.logic_bench")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--cycles", type=int, default=RANDOM_CYCLES, help="random cycles of the selfcheck")
    options = parser.parse_args(argv)

    try:
        version = icarus_version()
        folder = Path(environment("SIGNOFF_DIR", DEFAULT_FOLDER))
        folder.mkdir(parents=True, exist_ok=True)

        selfcheck, notes = simulate(SELFCHECK, folder, [f"+seed={options.seed}", f"+cycles={options.cycles}"])
        reset, _ = simulate(RESET, folder, [f"+seed={options.seed}"])
    except (BenchError, OSError) as exc:
        print(f"logic bench failed: {exc}", file=sys.stderr)
        return 1

    print(f"* Icarus Verilog {version}")
    for note in notes:
        print(f"* {note}")
    for name, value in (selfcheck | reset).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
