import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from testbench import ROOT, BenchError, environment, logic_bench

FLOW_DIR = ROOT / "flow" / "digital"
DESIGN = "digital"
PLATFORM = "sky130hd"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / PLATFORM / DESIGN / "base"
LOGS = WORK / "logs" / PLATFORM / DESIGN / "base"
# The make rule of the routed design depends on the same files.
SOURCES = (*sorted((ROOT / "rtl").glob("*.sv")), FLOW_DIR / "config.mk", FLOW_DIR / "constraint.sdc")
STAMP = WORK / "sources.sha256"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")
CORES = 2
FLOW_TIMEOUT = 1800  # s
STA_TIMEOUT = 300  # s

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def require_file(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    return path


def read_report(path):
    return require_file(path).read_text(errors="replace")


def to_number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise BenchError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise BenchError(f"{where}: '{text}' is not finite")
    return value


def route_violations(log):
    """The detailed router's count after its last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log, re.MULTILINE)
    if not counts:
        raise BenchError("route log: no violation count (DRT-0199)")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise BenchError("route log: detailed routing did not complete (no DRT-0198)")
    value = to_number(counts[-1], "route log")
    if value != int(value) or value < 0:
        raise BenchError(f"route log: '{counts[-1]}' is not a count")
    return int(value)


def sta_figures(log):
    """Worst setup and hold slack, and the design figures, from one corner's session."""
    patterns = {
        "setup_slack_ns": r"^worst slack max (\S+)$",
        "hold_slack_ns": r"^worst slack min (\S+)$",
        "registers": r"^registers (\S+)$",
        "falling_edge_registers": r"^falling_edge_registers (\S+)$",
        "core_area_um2": r"^core_area_um2 (\S+)$",
        "cells": r"^cells (\S+)$",
    }
    figures = {}
    for name, pattern in patterns.items():
        found = re.findall(pattern, log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"timing log: {len(found)} lines for {name}, expected 1")
        figures[name] = to_number(found[0], f"timing log, {name}")
    return figures


def flow_variable(command, variables, name):
    run = subprocess.run(command + [f"print-{name}"], env=variables, text=True, capture_output=True,
                         timeout=STA_TIMEOUT)
    found = re.findall(rf"^{name}: (.*)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(found) != 1 or not found[0].split():
        raise BenchError(f"the flow does not give {name}: {run.stderr.strip()[-400:]}")
    return found[0].split()


def flow_make(work):
    """The flow's make command on this design, and the environment that it runs in."""
    flow_home = environment("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not hold the OpenROAD flow")
    command = ["make", "-C", flow_home, "--no-print-directory", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    # The flow's make starts afresh, outside the jobserver of any make that called signoff.
    variables = {key: value for key, value in os.environ.items()
                 if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return command, variables


def run_flow(work):
    command, variables = flow_make(work)
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    # A stale result must never be read, so the design's folders start empty.
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN, ignore_errors=True)

    log = work / "flow.log"
    try:
        with open(log, "w") as out:
            run = subprocess.run(command + ["finish"], stdout=out, stderr=subprocess.STDOUT, env=variables,
                                 timeout=FLOW_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the flow ran over {FLOW_TIMEOUT} s, see {log}") from None
    if run.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise BenchError(f"the flow exited with {run.returncode}, see {log}\n{tail}")


def time_corner(work, results, corner, liberty):
    variables = dict(os.environ,
                     FLOW_LIBERTY=" ".join(liberty),
                     FLOW_ODB=str(results / "6_final.odb"),
                     FLOW_SPEF=str(results / "6_final.spef"),
                     FLOW_SDC=str(FLOW_DIR / "constraint.sdc"))
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        require_file(variables[name])
    log = work / f"sta_{corner}.log"
    try:
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit",
                              str(FLOW_DIR / "sta.tcl")], cwd=work, env=variables, text=True,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"timing at {corner} ran over {STA_TIMEOUT} s") from None
    log.write_text(run.stdout)
    if run.returncode != 0 or re.search(r"^(Error|\[ERROR)", run.stdout, re.MULTILINE):
        raise BenchError(f"timing at {corner} failed, see {log}")
    return sta_figures(run.stdout)


def source_digests():
    return {str(path.relative_to(ROOT)): hashlib.sha256(path.read_bytes()).hexdigest() for path in SOURCES}


def record_sources():
    """Note the sources that the routed design was made from, beside it."""
    STAMP.write_text("".join(f"{digest}  {name}\n" for name, digest in source_digests().items()))


def routed_design():
    """The routed results that make build wrote, failing where a source differs from the one they were made from."""
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        require_file(RESULTS / name)
    recorded = {}
    for line in read_report(STAMP).splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{STAMP}: unreadable line '{line}'")
        recorded[fields[1]] = fields[0]
    changed = [name for name, digest in source_digests().items() if recorded.get(name) != digest]
    if changed:
        raise BenchError(f"{', '.join(changed)} changed after the routed design in {WORK}: run make build")
    return RESULTS


def liberty_files():
    command, variables = flow_make(WORK)
    return {corner: flow_variable(command, variables, f"{corner.upper()}_LIB_FILES") for corner in CORNERS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m testbench.flow_bench")
    parser.add_argument("--route", action="store_true",
                        help=f"run the flow into {WORK.relative_to(ROOT)}, as make build does, and stop")
    options = parser.parse_args(argv)

    if options.route:
        try:
            WORK.mkdir(parents=True, exist_ok=True)
            STAMP.unlink(missing_ok=True)
            run_flow(WORK)
            record_sources()
            routed_design()
        except BenchError as error:
            print(f"flow: {error}", file=sys.stderr)
            return 1
        print(f"flow: routed design in {RESULTS.relative_to(ROOT)}")
        return 0

    try:
        folder = Path(environment("SIGNOFF_DIR", WORK / "checks")).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        results = routed_design()
        liberty = liberty_files()
        violations = route_violations(read_report(LOGS / "5_2_route.log"))
        timing = {corner: time_corner(folder, results, corner, liberty[corner]) for corner in CORNERS}

        # ROUTED NETLIST IN ICARUS
        logic_bench.icarus_version()
        gates = logic_bench.simulate_netlist(results / "6_final.v", folder / "gates")
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(figures['setup_slack_ns'] for figures in timing.values()):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_ns'] for figures in timing.values()):.4f}")
    for corner, figures in timing.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    design = timing[CORNERS[0]]
    print(f"cells = {design['cells']:.0f}")
    print(f"registers = {design['registers']:.0f}")
    print(f"falling_edge_registers = {design['falling_edge_registers']:.0f}")
    print(f"core_area_um2 = {design['core_area_um2']:.1f}")
    for name, value in gates.items():
        print(f"gate_{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
