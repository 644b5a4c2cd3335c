"""Reading of SPICE netlists: subcircuit names, devices and drawn capacitor areas."""

from pathlib import Path

from testbench import ROOT, BenchError

MIM = "sky130_fd_pr__cap_mim_m3_1"


def statements(path):
    """Each statement of a netlist as its lower-case words, continuation lines joined and comments left out."""
    path = Path(ROOT, path)
    if not path.is_file():
        raise BenchError(f"{path}: no netlist")
    lines = []
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return [line.lower().split() for line in lines]


def subcircuits(path):
    """Names of the subcircuits that a netlist defines."""
    return {words[1] for words in statements(path) if words[0] == ".subckt" and len(words) > 1}


def devices(path, subcircuit):
    """Statements inside one subcircuit of a netlist."""
    inside, found, lines = False, False, []
    for words in statements(path):
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
            found |= inside
        elif words[0] == ".ends":
            inside = False
        elif inside:
            lines.append(words)
    if not found:
        raise BenchError(f"{path}: no subcircuit {subcircuit}")
    return lines


def mim_area(path, nets):
    """Drawn area (um2) of the MIM capacitors between two nets of a netlist."""
    area = 0.0
    for words in statements(path):
        if len(words) < 4 or words[3] != MIM or set(words[1:3]) != nets:
            continue
        sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        try:
            area += float(sizes["w"]) * float(sizes["l"])
        except (KeyError, ValueError):
            raise BenchError(f"{path}: no plain w and l in '{' '.join(words)}'") from None
    if area == 0:
        raise BenchError(f"{path}: no {MIM} between {' and '.join(sorted(nets))}")
    return area
