"""Figures of the sampled-noise bench: the integrated noise of the first OTA and of its choppers on Cs1 and on the summing nodes."""

import math
import re
import sys
from pathlib import Path

from testbench import BenchError, environment

OTA = "xota1"
CHOPPER = "xchop"

# Device lines only; a generator's line has one more field after the model
DEVICE = re.compile(r"^onoise_total\.m\.(?P<path>[\w.]+?)\.msky130_fd_pr__\w+ = (?P<value>\S+)$")

FILES = {
    "cs1": "cs1_totals.txt",
    "cs1_2ghz": "cs1_2ghz_totals.txt",
    "summing": "summing_totals.txt",
}


def block_noise(path, instance=OTA):
    """Root-sum-square of the integrated output noise of every device in instance, in volts."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no noise totals")
    power = 0.0
    devices = 0
    for line in path.read_text().splitlines():
        match = DEVICE.match(line.strip())
        if not match or match["path"].split(".")[0] != instance:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise BenchError(f"{path}: not a number in {line.strip()!r}") from None
        power += value ** 2
        devices += 1
    if devices == 0:
        raise BenchError(f"{path}: no device of {instance}")
    return math.sqrt(power), devices


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        ota = {name: block_noise(folder / file, OTA) for name, file in FILES.items()}
        chopper = {name: block_noise(folder / file, CHOPPER) for name, file in FILES.items()}
    except BenchError as error:
        print(f"noise_sampled: {error}", file=sys.stderr)
        return 1
    for name, (volts, _) in ota.items():
        print(f"{name}_uvrms = {volts * 1e6:.2f}")
    for name, (volts, _) in chopper.items():
        print(f"chopper_{name}_uvrms = {volts * 1e6:.2f}")
    print(f"ota_devices = {ota['cs1'][1]}")
    print(f"chopper_devices = {chopper['cs1'][1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
