import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(Exception):
    """A bench that cannot give its figures: a missing input, a failed run or data that cannot be read."""


def environment(name, default=None):
    """A variable that signoff sets for a bench; default only where the bench also runs outside signoff."""
    value = os.environ.get(name)
    if value:
        return value
    if default is not None:
        return default
    raise BenchError(f"{name} is not set; run this bench through signoff")
