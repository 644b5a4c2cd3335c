"""Batch ngspice runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

from testbench import ROOT, BenchError, netlist

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""
TROUBLE = re.compile(r"^.*((^|\s)(Error|ERROR)\b|timestep too small|simulation\(s\) aborted|no such vector).*$",
                     re.MULTILINE)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
DEFAULT_PDK_ROOT = "/opt/pdk"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def start(folder, name, text):
    """Write name.sp in folder and start ngspice on it in batch, its output going to name.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        try:
            return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, text=True, stdout=log,
                                    stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BenchError("ngspice is not on the path") from None


def finish(process, folder, name, timeout, trouble=TROUBLE):
    """Wait for a run that start began and return what ngspice printed.

    Fails on a non-zero exit, a time-out and any line that trouble matches.
    """
    try:
        status = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BenchError(f"{name}.sp: ngspice ran over {timeout} s") from None
    log = Path(folder) / f"{name}.log"
    output = log.read_text()
    if status != 0:
        raise BenchError(f"{name}.sp: ngspice exited with {status}, see {log}")
    found = trouble.search(output)
    if found:
        raise BenchError(f"{name}.sp: {found.group(0).strip()}")
    return output


def run(folder, name, text, timeout, trouble=TROUBLE):
    """Run name.sp in folder in batch and return what ngspice printed."""
    return finish(start(folder, name, text), folder, name, timeout, trouble)


def figures(output, names, source="ngspice"):
    """The 'name = number' lines of output for each of names, as floats.

    A name missing or printed as something other than a finite number fails.
    """
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{source}: no figure {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise BenchError(f"{source}: {name} = {found[name]} is not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise BenchError(f"{source}: {name} = {found[name]} is not finite")
        values[name] = value
    return values


def inline(path, dropped, seen=()):
    """Lines of a deck file with its includes inlined, leaving out the files in dropped."""
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    kit = os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            target = Path(match.group(1).replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", kit))
            if not target.is_absolute():
                target = path.parent / target
            target = target.resolve()
            if target in dropped:
                continue
            if not target.is_file():
                raise BenchError(f"{path}: included file {target} is missing")
            if ROOT not in target.parents:
                # the kit's own files stay includes
                lines.append(f".include {target}")
                continue
            lines.extend(inline(target, dropped, seen + (path,)))
        else:
            lines.append(line)
    return lines


def compose(deck, header, cells_netlist, params=None):
    """A bench deck on signoff's header and netlist, leaving out its own copies of the netlist's cells.

    params become one .param line after the netlist.
    """
    dropped = {(ROOT / "cir" / f"{cell}.sp").resolve() for cell in netlist.subcircuits(cells_netlist)}
    title, *body = inline(ROOT / deck, dropped)
    lines = [title, f".include {header}", f".include {cells_netlist}"]
    if params:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    return "\n".join([*lines, *body, ""])
