import numpy as np
import pytest

from monsd2.bitstream import CaptureError
from monsd2.waves import gaps, lead

VDD = 1.8


def pulse(time, starts, width, edge=0.2e-9):
    """Trapezoid pulses of the given width starting at each time in starts."""
    wave = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((start + width + edge - time) / edge, 0, 1)
        wave = np.maximum(wave, np.minimum(rise, fall))
    return wave * VDD


def test_gap_between_phases():
    time = np.linspace(0, 1e-6, 200001)
    phase1 = pulse(time, [0.0, 200e-9, 400e-9], 95e-9)
    phase2 = pulse(time, [98e-9, 298e-9, 498e-9], 95e-9)
    assert gaps(time, phase1, phase2, VDD / 2) * 1e9 == pytest.approx(3.0, abs=0.02)
    assert gaps(time, phase2, phase1, VDD / 2) * 1e9 == pytest.approx(200 - 98 - 95, abs=0.02)


def test_gap_takes_the_least():
    time = np.linspace(0, 1e-6, 200001)
    phase1 = pulse(time, [0.0, 200e-9], 95e-9)
    phase2 = pulse(time, [100e-9, 296.5e-9], 60e-9)
    assert gaps(time, phase1, phase2, VDD / 2) * 1e9 == pytest.approx(1.5, abs=0.02)


def test_early_phase_lead_and_sign():
    time = np.linspace(0, 1e-6, 200001)
    main = pulse(time, [0.0, 200e-9], 95e-9)
    early = pulse(time, [0.0, 200e-9], 93e-9)
    assert lead(time, early, main, VDD / 2) * 1e9 == pytest.approx(2.0, abs=0.02)
    # swapped lines: the main phase falls first, so the lead found is the
    # gap to the next cycle's fall, far from 2 ns
    assert lead(time, main, early, VDD / 2) * 1e9 > 100


def test_no_edges_fails():
    time = np.linspace(0, 1e-6, 1001)
    flat = np.zeros_like(time)
    with pytest.raises(CaptureError):
        gaps(time, flat, flat, VDD / 2)
    with pytest.raises(CaptureError):
        lead(time, flat, flat, VDD / 2)
