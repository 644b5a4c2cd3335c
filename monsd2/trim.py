import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CODE_MIN = 0
CODE_MAX = 15
MID_CODE = 8
DESIGN_CURRENT = 10e-6  # A, code 8 at 27 C
PROBE_CODES = (4, 12)
LIMIT_PCT = 6.0  # largest error after trim

RECORD_FORMAT = "monsd2-itest"
RECORD_VERSION = 1
UNITS = {"A": 1.0, "mA": 1e-3, "uA": 1e-6, "nA": 1e-9}

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_CODE = re.compile(r"\d+")


class TrimError(Exception):
    pass


class RecordError(TrimError):
    pass


class UntrimmableError(TrimError):
    """The best code leaves the part outside the limit; result holds that code."""

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


@dataclass(frozen=True)
class TrimResult:
    code: int
    current: float  # A
    error_pct: float
    estimate: float  # solved code before rounding
    readings: dict = field(default_factory=dict)


# SOLVER

def error_pct(current, target=DESIGN_CURRENT):
    return 100.0 * (current - target) / target


def solve_code(first, second, target=DESIGN_CURRENT):
    """Code at which 1/I reaches 1/target, from two (code, current) readings."""
    (code_a, current_a), (code_b, current_b) = first, second
    if code_a == code_b:
        raise TrimError(f"both readings are at code {code_a}")
    for code, current in (first, second):
        _check_current(code, current)

    slope = (1.0 / current_b - 1.0 / current_a) / (code_b - code_a)

    # A higher code shorts more of the resistor, so 1/I must fall. Anything else
    # is a broken part or swapped trim pins, and a solved code would be meaningless.
    if not slope < 0.0:
        raise TrimError(
            f"current does not rise with code: {current_a:.4g} A at code {code_a}, "
            f"{current_b:.4g} A at code {code_b}")

    return code_a + (1.0 / target - 1.0 / current_a) / slope


def round_code(estimate):
    return min(CODE_MAX, max(CODE_MIN, math.floor(estimate + 0.5)))


def neighbourhood(code):
    return [c for c in (code - 1, code, code + 1) if CODE_MIN <= c <= CODE_MAX]


def closest_code(readings, target=DESIGN_CURRENT):
    """Code whose current is nearest the target; a tie goes to the lower code."""
    if not readings:
        raise TrimError("no readings to choose from")
    return min(sorted(readings), key=lambda code: abs(readings[code] - target))


def check_limit(result, limit_pct=LIMIT_PCT):
    """Raise UntrimmableError when the chosen code leaves more than limit_pct."""
    if abs(result.error_pct) <= limit_pct:
        return result
    where = f"{result.current * 1e6:.4g} uA at code {result.code} is {result.error_pct:+.2f}%"
    if result.code == CODE_MIN and result.error_pct > 0:
        reason = f"too high even at code {CODE_MIN}, the lowest-current end of the range"
    elif result.code == CODE_MAX and result.error_pct < 0:
        reason = f"too low even at code {CODE_MAX}, the highest-current end of the range"
    else:
        reason = "the closest code of those read"
    raise UntrimmableError(
        f"part cannot be trimmed: {where}, {reason} (limit ±{limit_pct:g}%)", result)


def _check_current(code, current):
    if not math.isfinite(current) or current <= 0.0:
        raise TrimError(f"reading at code {code} is not a positive current: {current!r}")


# PROCEDURE

def trim(measure, target=DESIGN_CURRENT, probe_codes=PROBE_CODES, limit_pct=LIMIT_PCT):
    """Run the trim against a tester, where measure(code) returns ITEST in A.

    A part that no code brings within limit_pct raises UntrimmableError.
    """
    readings = {}

    def read(code):
        if code not in readings:
            current = float(measure(code))
            _check_current(code, current)
            readings[code] = current
        return readings[code]

    code_a, code_b = probe_codes
    estimate = solve_code((code_a, read(code_a)), (code_b, read(code_b)), target)

    candidates = {code: read(code) for code in neighbourhood(round_code(estimate))}
    best = closest_code(candidates, target)

    result = TrimResult(best, candidates[best], error_pct(candidates[best], target),
                        estimate, dict(readings))
    return check_limit(result, limit_pct)


def trim_record(path, target=DESIGN_CURRENT, probe_codes=PROBE_CODES, limit_pct=LIMIT_PCT):
    """Run the trim on readings already held in a tester record."""
    readings = read_record(path)

    def measure(code):
        if code not in readings:
            raise RecordError(f"{path}: no reading at code {code}, which the trim needs")
        return readings[code]

    return trim(measure, target, probe_codes, limit_pct)


# TESTER RECORD

def read_record(path):
    """Readings of a tester record as {code: current in A}."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise RecordError(f"{path}: no such tester record") from None
    except UnicodeDecodeError as exc:
        raise RecordError(f"{path}: not an ASCII text file ({exc.reason})") from None

    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if words:
            lines.append((number, words))

    if not lines:
        raise RecordError(f"{path}: empty tester record")

    # header
    number, words = lines[0]
    if len(words) != 2 or words[0] != RECORD_FORMAT:
        raise RecordError(
            f"{path}:{number}: expected header '{RECORD_FORMAT} {RECORD_VERSION}', "
            f"found '{' '.join(words)}'")
    if words[1] != str(RECORD_VERSION):
        raise RecordError(f"{path}:{number}: unsupported record version {words[1]}")

    # unit
    if len(lines) < 2:
        raise RecordError(f"{path}: no unit line after the header")
    number, words = lines[1]
    if len(words) != 2 or words[0] != "unit" or words[1] not in UNITS:
        raise RecordError(
            f"{path}:{number}: expected 'unit' and one of {', '.join(UNITS)}, "
            f"found '{' '.join(words)}'")
    scale = UNITS[words[1]]

    # readings
    readings = {}
    for number, words in lines[2:]:
        where = f"{path}:{number}"
        if len(words) != 2:
            raise RecordError(f"{where}: expected 'code current', found '{' '.join(words)}'")
        code_text, current_text = words

        if not _CODE.fullmatch(code_text):
            raise RecordError(f"{where}: code '{code_text}' is not an integer")
        code = int(code_text)
        if not CODE_MIN <= code <= CODE_MAX:
            raise RecordError(f"{where}: code {code} is outside {CODE_MIN} to {CODE_MAX}")

        if not _NUMBER.fullmatch(current_text):
            raise RecordError(f"{where}: current '{current_text}' is not a number")
        current = float(current_text) * scale
        if not (current > 0.0 and math.isfinite(current)):
            raise RecordError(f"{where}: current {current_text} is not a positive finite value")

        if code in readings and readings[code] != current:
            raise RecordError(f"{where}: code {code} read again with a different current")
        readings[code] = current

    if not readings:
        raise RecordError(f"{path}: the record holds no readings")
    return readings


def write_record(path, readings, unit="uA", comments=()):
    """Write {code: current in A} as a tester record."""
    if unit not in UNITS:
        raise RecordError(f"unknown unit {unit}")
    lines = [f"# {comment}" for comment in comments]
    lines.append(f"{RECORD_FORMAT} {RECORD_VERSION}")
    lines.append(f"unit {unit}")
    for code, current in readings.items():
        if not CODE_MIN <= code <= CODE_MAX:
            raise RecordError(f"code {code} is outside {CODE_MIN} to {CODE_MAX}")
        _check_current(code, current)
        lines.append(f"{code} {current / UNITS[unit]:.6g}")
    Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m monsd2.trim",
                                     description="Trim code from a tester record of ITEST readings.")
    parser.add_argument("record", help="tester record")
    parser.add_argument("--target-ua", type=float, default=DESIGN_CURRENT * 1e6,
                        help="design current in uA (default %(default)s)")
    args = parser.parse_args(argv)

    try:
        result = trim_record(args.record, args.target_ua * 1e-6)
    except TrimError as exc:
        print(f"trim failed: {exc}", file=sys.stderr)
        return 1

    print(f"code = {result.code}")
    print(f"current_ua = {result.current * 1e6:.4f}")
    print(f"error_pct = {result.error_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
