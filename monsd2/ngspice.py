"""Batch ngspice runs for the command benches."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""
TROUBLE = re.compile(r"^.*((^|\s)(Error|ERROR)\b|timestep too small|simulation\(s\) aborted|no such vector).*$",
                     re.MULTILINE)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class NgspiceError(Exception):
    pass


def run(folder, name, text, timeout):
    """Write name.sp in folder, run it in batch and return what ngspice printed.

    Fails on a non-zero exit, a time-out and any error line in the output.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{deck.name}: ngspice ran over {timeout} s") from None
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on the path") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise NgspiceError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    trouble = TROUBLE.search(result.stdout)
    if trouble:
        raise NgspiceError(f"{deck.name}: {trouble.group(0).strip()}")
    return result.stdout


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
            raise NgspiceError(f"{source}: no figure {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise NgspiceError(f"{source}: {name} = {found[name]} is not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise NgspiceError(f"{source}: {name} = {found[name]} is not finite")
        values[name] = value
    return values


def inline(path, dropped, seen=()):
    """Lines of a deck file with its includes inlined, leaving out the files in dropped."""
    path = Path(path).resolve()
    if path in seen:
        raise NgspiceError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            target = Path(match.group(1).replace("$ROOT", str(ROOT)))
            if not target.is_absolute():
                target = path.parent / target
            target = target.resolve()
            if target in dropped:
                continue
            if not target.is_file():
                raise NgspiceError(f"{path}: included file {target} is missing")
            lines.extend(inline(target, dropped, seen + (path,)))
        else:
            lines.append(line)
    return lines


def compose(deck, header, netlist, cells):
    """A bench deck on signoff's header and netlist, with its own copies of cells left out."""
    dropped = {(ROOT / "cir" / f"{cell}.sp").resolve() for cell in cells}
    title, *body = inline(ROOT / deck, dropped)
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, ""])
