"""Behavioural model of the monsd2 modulator, written as its difference equations.

Signals are differential voltages. The loop is

    x1[n+1] = p1 x1[n] + a1 g1 (u[n] + e1[n] - v[n] Vref)
    x2[n+1] = p2 x2[n] + a2 (g2 (x1[n] + e2[n]) - g2g3 v[n] Vref)
    v[n]    = sign(x2[n] + Vc)

where p and a are the leakage and gain error of an integrator with a finite
OTA gain, e are the sampled errors, and each step of an integrator output is
then cut short by its settling in the integrating phase and clipped at the
OTA's output swing. The first integrator's OTA is chopped, so its input error
reaches e1 through the chopper sign c[n] = +1 or -1:

    e1[n] = k1[n] + (1 + Cp/Cs1) c[n] (eo[n] + Vos) + (2 Cg/Cs1) f[n] ef[n]

with k1 the kT/C of Cs1, eo the OTA's white and 1/f input noise sampled at
the end of phase 2, Vos its offset, f[n] = 1 on the cycles where c flips and
ef a fresh sample of the OTA's white noise and of the switches' kT/Cg, which
the gate charge Cg carries between the summing nodes at each flip. e2 is the
kT/C of Cs2.
"""

import cmath
from dataclasses import dataclass
from functools import cached_property
import math

import numpy as np

from monsd2 import design

BOLTZMANN = 1.380649e-23  # J/K
FULL_SCALE_DBFS = 0.0  # a sine of amplitude Vref


@dataclass(frozen=True)
class Parameters:
    clock_hz: float = design.CLOCK_HZ  # Hz
    band_hz: float = design.BAND_HZ  # Hz, signal band
    reference_v: float = design.FULL_SCALE_V  # V, VREFP - VREFN, differential full scale
    cs1_f: float = 1e-12  # F, input and DAC, first integrator
    ci1_f: float = 4e-12  # F
    cs2_f: float = 0.5e-12  # F, x1 sampling, second integrator
    cd2_f: float = 0.25e-12  # F, DAC, second integrator
    ci2_f: float = 1e-12  # F
    cp1_f: float = 0.5e-12  # F, summing-node parasitic a side, first integrator
    cp2_f: float = 0.5e-12  # F, the same for the second integrator
    output_wiring_f: float = 50e-15  # F, at each OTA output
    bench_load_f: float = 0.0  # F, load a side of the bench that measured ota_ugf_hz, 0 for the first integrator's
    ota_gain: float = 1e4  # V/V, least DC gain over the output swing
    ota_ugf_hz: float = 165e6  # Hz, loaded by bench_load_f
    ota_phase_margin_deg: float = 80.0  # deg
    ota_slew_current_a: float = 100e-6  # A a side, pair fully steered
    swing_v: float = math.inf  # V, differential output swing of the OTA, where x1 and x2 clip
    integrating_time_s: float = 97e-9  # s, phase 2 less the non-overlap
    temperature_c: float = 27.0  # C
    ota_band_noise_v: float = 0.0  # V rms, 10 Hz to the band edge at the OTA's own input, from .noise
    ota_white_v_rthz: float = 0.0  # V/sqrt(Hz), white input noise density of the OTA
    noise_bandwidth_hz: float = 0.0  # Hz, of the first integrator in its integrating phase
    flicker_corner_hz: float = 0.0  # Hz, where the OTA's 1/f density meets its white density
    ota_offset_v: float = 0.0  # V, input offset of the first integrator's OTA
    cg_f: float = 0.0  # F, input gate capacitance a side of the first integrator's OTA
    chop_period: int = 4  # cycles, 0 or 1 holds the chopper straight
    comparator_offset_v: float = 0.0  # V
    g1_error: float = 0.0  # relative error of Cs1/Ci1
    g2_error: float = 0.0  # relative error of Cs2/Ci2
    g2g3_error: float = 0.0  # relative error of Cd2/Ci2

    @property
    def oversampling_ratio(self):
        return design.oversampling_ratio(self.clock_hz, self.band_hz)


# CAPACITORS

def capacitors(p):
    """Cs, Ci and Cp of each integrator in farads; Cs of the second holds Cd2 too."""
    return (p.cs1_f, p.ci1_f, p.cp1_f), (p.cs2_f + p.cd2_f, p.ci2_f, p.cp2_f)


def coefficients(p):
    """g1 = Cs1/Ci1, g2 = Cs2/Ci2 and g2g3 = Cd2/Ci2, with their mismatch."""
    g1 = p.cs1_f / p.ci1_f * (1 + p.g1_error)
    g2 = p.cs2_f / p.ci2_f * (1 + p.g2_error)
    g2g3 = p.cd2_f / p.ci2_f * (1 + p.g2g3_error)
    return g1, g2, g2g3


# FINITE GAIN

def leakage(gain, cs, ci, cp):
    """Pole and gain factor of a parasitic-insensitive integrator with OTA gain A.

    Charge conservation at the summing node, with vx = -vo/A, gives
    vo[n+1] (Ci + (Ci + Cs + Cp)/A) = vo[n] (Ci + (Ci + Cp)/A) + Cs (vin - vdac).
    """
    closing = 1 + (ci + cs + cp) / (gain * ci)
    pole = (1 + (ci + cp) / (gain * ci)) / closing
    return pole, 1 / closing


# SETTLING AND SLEW

def load(cs, ci, cp, wiring):
    """Load a side of the OTA output in the integrating phase."""
    return ci * (cs + cp) / (ci + cs + cp) + wiring


def feedback_factor(cs, ci, cp):
    return ci / (ci + cs + cp)


@dataclass(frozen=True)
class Loop:
    crossover: float  # rad/s
    second_pole: float  # rad/s
    slew_rate: float  # V/s, differential

    @cached_property
    def roots(self):
        """Poles of the closed loop wc w2 / (s^2 + w2 s + wc w2), rad/s."""
        root = cmath.sqrt(self.second_pole ** 2 - 4 * self.crossover * self.second_pole)
        return (-self.second_pole + root) / 2, (-self.second_pole - root) / 2


# The chopper's output switch in series with the load adds a zero, and the
# bench's phase margin can then exceed 90 deg, where tan() would turn the
# second pole negative. Such a loop settles as a first-order one.
FIRST_ORDER_MARGIN_DEG = 85.0


def closed_loop(p, cs, ci, cp):
    """Crossover, second pole and differential slew rate of one integrator.

    The unity-gain frequency scales with the load against the bench's, the
    crossover is the feedback factor times it, and the phase margin places
    the second pole at crossover times tan(PM).
    """
    own_load = load(cs, ci, cp, p.output_wiring_f)
    bench_load = p.bench_load_f or own_load
    ugf = 2 * math.pi * p.ota_ugf_hz * bench_load / own_load
    crossover = feedback_factor(cs, ci, cp) * ugf
    second_pole = crossover * math.tan(math.radians(min(p.ota_phase_margin_deg, FIRST_ORDER_MARGIN_DEG)))
    slew_rate = 2 * p.ota_slew_current_a / own_load
    return Loop(crossover, second_pole, slew_rate)


def linear_residual(time, loop):
    """Share of a step not yet settled by the two-pole loop, (s2 e^s1t - s1 e^s2t)/(s2 - s1)."""
    s1, s2 = loop.roots
    if abs(s1 - s2) < 1e-6 * abs(s1):
        # critically damped
        return ((1 - s1 * time) * cmath.exp(s1 * time)).real
    return ((s2 * cmath.exp(s1 * time) - s1 * cmath.exp(s2 * time)) / (s2 - s1)).real


def settling_residual(step, time, loop):
    """Part of an output step still missing at the end of the integrating phase.

    Above the slew limit the output ramps at the slew rate until the rest of
    the step is within the linear range, SR/wc, and settles linearly from there.
    """
    size = abs(step)
    if size == 0:
        return 0.0
    if size * loop.crossover <= loop.slew_rate:
        missing = size * linear_residual(time, loop)
    else:
        slewing = size / loop.slew_rate - 1 / loop.crossover
        if time <= slewing:
            missing = size - loop.slew_rate * time
        else:
            missing = loop.slew_rate / loop.crossover * linear_residual(time - slewing, loop)
    return missing if step > 0 else -missing


# NOISE

def ktc_noise_rms(cap, temperature_c):
    """Differential kT/C noise of one sample, both phases and both sides: 4kT/C."""
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) / cap)


def band_to_sample_rms(band_rms, p):
    """Sample rms of white noise that puts band_rms into the signal band."""
    return band_rms * math.sqrt(p.oversampling_ratio)


def noise_gain(p):
    """OTA input noise to modulator input, 1 + Cp/Cs1."""
    return 1 + p.cp1_f / p.cs1_f


def sampled_white_rms(p):
    """Sample rms of the OTA's white noise held at the end of phase 2, over the noise bandwidth."""
    return p.ota_white_v_rthz * math.sqrt(p.noise_bandwidth_hz)


def flicker_density(p, frequency):
    """One-sided 1/f density of the OTA's input noise (V^2/Hz)."""
    return p.ota_white_v_rthz ** 2 * p.flicker_corner_hz / frequency


def ota_noise(p, count, rng):
    """OTA input noise at the end of each phase 2 (V), white plus 1/f.

    The 1/f part is shaped in frequency from the first bin up to fs/2 and has
    no DC. Its lowest frequency is therefore set by the record length.
    """
    white = rng.normal(0.0, sampled_white_rms(p), count)
    frequency = np.fft.rfftfreq(count, 1 / p.clock_hz)
    density = np.zeros(len(frequency))
    density[1:] = flicker_density(p, frequency[1:])
    # unit Gaussian samples have a one-sided density of 2/fs
    spectrum = np.fft.rfft(rng.standard_normal(count)) * np.sqrt(density * p.clock_hz / 2)
    return white + np.fft.irfft(spectrum, count)


def second_noise_rms(p):
    """Sample rms of the kT/C noise of Cs2, at the second integrator's input."""
    _, (cs2, _, _) = capacitors(p)
    return ktc_noise_rms(cs2, p.temperature_c)


# CHOPPER

def chopped(p):
    return p.chop_period > 1


def chopper_sign(count, period):
    """c[n] for count cycles from reset, +1 over the first half of each period and -1 over the second."""
    if period in (0, 1):
        return np.ones(count)
    if period < 0 or period % 2:
        raise ValueError(f"chop period {period} is not an even number of cycles")
    return np.where(np.arange(count) % period < period // 2, 1.0, -1.0)


def flips(sign):
    """1 on each cycle whose chopper state differs from the cycle before, else 0.

    The chopper is held straight through reset, so the first cycle never flips.
    """
    return (np.diff(sign, prepend=1.0) != 0).astype(float)


def flips_per_cycle(p):
    return 2 / p.chop_period if chopped(p) else 0.0


def flip_sample_rms(p):
    """Differential noise on the gates that a flip moves: the OTA's sampled white noise and kT/Cg of the switches."""
    switches = math.sqrt(2 * BOLTZMANN * (p.temperature_c + 273.15) / p.cg_f) if p.cg_f > 0 else 0.0
    return math.hypot(sampled_white_rms(p), switches)


def flip_weight(p):
    """Gate charge that a flip moves onto Ci1, against the charge of Cs1: 2 Cg/Cs1."""
    return 2 * p.cg_f / p.cs1_f


# IN-BAND ESTIMATES
# Analytic rms of each term at the modulator input over the signal band. The
# loop runs on the sampled series, and these are printed beside its SNDR.

def ota_noise_rms(p):
    """Unchopped OTA noise as the noise bench books it.

    The .noise figure over the band, and the white noise that the first
    integrator samples at the end of phase 2 over its noise bandwidth and folds
    into the band, both referred by 1 + Cp/Cs1.
    """
    sampled = p.ota_white_v_rthz * math.sqrt(p.noise_bandwidth_hz / p.oversampling_ratio)
    return noise_gain(p) * math.hypot(p.ota_band_noise_v, sampled)


def input_noise_rms(p):
    """Sample rms of the unchopped noise at the modulator input: kT/C of Cs1 and ota_noise_rms."""
    return math.hypot(ktc_noise_rms(p.cs1_f, p.temperature_c), band_to_sample_rms(ota_noise_rms(p), p))


def white_in_band(p):
    return noise_gain(p) * sampled_white_rms(p) / math.sqrt(p.oversampling_ratio)


def flicker_in_band(p, low_hz=10.0):
    """The 1/f term, from low_hz to the band edge unchopped, or at the chopping frequency over the band."""
    if chopped(p):
        power = flicker_density(p, p.clock_hz / p.chop_period) * p.band_hz
    else:
        power = p.ota_white_v_rthz ** 2 * p.flicker_corner_hz * math.log(p.band_hz / low_hz)
    return noise_gain(p) * math.sqrt(power)


def flip_in_band(p):
    return flip_weight(p) * flip_sample_rms(p) * math.sqrt(flips_per_cycle(p) / p.oversampling_ratio)


def total_in_band(p, low_hz=10.0):
    """kT/C of Cs1 and the three OTA terms of the series."""
    ktc = ktc_noise_rms(p.cs1_f, p.temperature_c) / math.sqrt(p.oversampling_ratio)
    return math.sqrt(ktc ** 2 + white_in_band(p) ** 2 + flicker_in_band(p, low_hz) ** 2 + flip_in_band(p) ** 2)


# LOOP

def input_errors(p, count, seed=1, noise=True):
    """e1 and e2 (V) for count cycles from reset, drawn from a generator seeded with seed.

    Without noise, e1 holds the chopped offset alone.
    """
    sign = chopper_sign(count, p.chop_period)
    if noise:
        rng = np.random.default_rng(seed)
        ktc1 = rng.normal(0.0, ktc_noise_rms(p.cs1_f, p.temperature_c), count)
        e2 = rng.normal(0.0, second_noise_rms(p), count)
        ota = ota_noise(p, count, rng)
        fresh = rng.normal(0.0, flip_sample_rms(p), count)
    else:
        ktc1 = e2 = ota = fresh = np.zeros(count)
    e1 = ktc1 + noise_gain(p) * sign * (ota + p.ota_offset_v) + flip_weight(p) * flips(sign) * fresh
    return e1, e2


def simulate(p, u, seed=1, noise=True, first_decision=-1, decisions=None):
    """Run the loop on input samples u (V); return the bits and both states (V).

    The first decision is held at first_decision, as the comparator's latch
    is cleared through the edge that ends the integrator reset. Given
    decisions, the loop replays them in place of its own.
    """
    u = np.asarray(u, dtype=float)
    count = len(u)
    if decisions is not None:
        decisions = np.asarray(decisions, dtype=int)
        if len(decisions) != count or not np.all(np.abs(decisions) == 1):
            raise ValueError(f"replay needs {count} decisions of +1 or -1")
    (cs1, ci1, cp1), (cs2, ci2, cp2) = capacitors(p)
    g1, g2, g2g3 = coefficients(p)
    pole1, gain1 = leakage(p.ota_gain, cs1, ci1, cp1)
    pole2, gain2 = leakage(p.ota_gain, cs2, ci2, cp2)
    loop1 = closed_loop(p, cs1, ci1, cp1)
    loop2 = closed_loop(p, cs2, ci2, cp2)
    time = p.integrating_time_s
    reference = p.reference_v
    swing = p.swing_v

    e1, e2 = input_errors(p, count, seed, noise)

    bits = np.empty(count, dtype=int)
    x1 = np.empty(count + 1)
    x2 = np.empty(count + 1)
    x1[0] = x2[0] = 0.0
    for n in range(count):
        if decisions is not None:
            v = decisions[n]
        elif n == 0 and first_decision:
            v = first_decision
        else:
            v = 1 if x2[n] + p.comparator_offset_v > 0 else -1
        bits[n] = v

        target1 = pole1 * x1[n] + gain1 * g1 * (u[n] + e1[n] - v * reference)
        step1 = target1 - x1[n]
        x1[n + 1] = clip(target1 - settling_residual(step1, time, loop1), swing)

        target2 = pole2 * x2[n] + gain2 * (g2 * (x1[n] + e2[n]) - g2g3 * v * reference)
        step2 = target2 - x2[n]
        x2[n + 1] = clip(target2 - settling_residual(step2, time, loop2), swing)
    return bits, x1, x2


def clip(value, swing):
    return min(swing, max(-swing, value))


def dc_mean(p, input_v, settle=design.SETTLE_CYCLES, count=design.COUNTED_BITS, noise=False, seed=1):
    """Mean of count bits after settle cycles, from a reset loop, as the modulator bench counts them."""
    bits, _, _ = simulate(p, np.full(settle + count, input_v), seed=seed, noise=noise)
    return float(bits[settle:].mean())


def tone(p, level_dbfs=-6.0, frequency_hz=1e3, count=65536, settle=1024, seed=1, noise=True):
    """Bitstream of count samples for a sine at level_dbfs, after settle cycles."""
    amplitude = p.reference_v * 10 ** ((level_dbfs - FULL_SCALE_DBFS) / 20)
    n = np.arange(settle + count)
    u = amplitude * np.sin(2 * np.pi * frequency_hz / p.clock_hz * n)
    bits, x1, x2 = simulate(p, u, seed=seed, noise=noise)
    return bits[settle:], x1[settle:], x2[settle:]


# NEAR FULL SCALE

NEAR_FULL_SCALE = 0.9  # of full scale


def near_full_scale_mean(p):
    """The DC mean at 0.9 of full scale, counted as the modulator bench counts it."""
    return dc_mean(p, NEAR_FULL_SCALE * p.reference_v)


# OVERLOAD AND RECOVERY
# The loop runs from reset at quarter scale, is overloaded, and returns to
# quarter scale. The range of x2 at the quarter-scale decisions before the
# overload, doubled about its centre, is the steady range. Recovery is counted
# in decisions from the first one back at quarter scale to the first one from
# which x2 stays within the steady range to the end of the record.
# The range is doubled because x2 at a DC input drifts slowly through a limit
# cycle, and a hundred decisions see only part of its span.

RECOVERY_MARGIN = 0.5  # of the span, added at each end
RECOVERY_HOLD = 50  # least decisions inside the range at the end of the record


@dataclass(frozen=True)
class Overload:
    steady: int = 120  # decisions from reset at quarter scale
    length: int = 100  # decisions at the overload level
    after: int = 150  # decisions back at quarter scale
    level: float = 1.2  # of full scale
    steady_from: int = design.SETTLE_CYCLES  # first decision of the steady range

    @property
    def step(self):
        """Index of the first decision back at quarter scale."""
        return self.steady + self.length

    @property
    def count(self):
        return self.steady + self.length + self.after

    def inputs(self, full_scale_v, count=None):
        """Input at each decision (V differential), quarter scale after the run's own decisions."""
        u = np.full(count or self.count, design.QUARTER_SCALE_MEAN * full_scale_v)
        u[self.steady:self.step] = self.level * full_scale_v
        return u


def steady_range(x2, overload):
    """Range of x2 at the quarter-scale decisions before the overload, widened by the margin."""
    window = np.asarray(x2[overload.steady_from:overload.steady], dtype=float)
    if len(window) == 0:
        raise ValueError("no decisions in the steady window")
    low, high = float(window.min()), float(window.max())
    margin = RECOVERY_MARGIN * (high - low)
    return low - margin, high + margin


def recovery_cycles(x2, overload):
    """Decisions from the step back to quarter scale until x2 stays in its steady range.

    x2 holds the level at each decision from reset on. Returns None when x2
    does not stay inside for the last RECOVERY_HOLD decisions of the record.
    """
    x2 = np.asarray(x2, dtype=float)
    if len(x2) < overload.count:
        raise ValueError(f"{len(x2)} decisions in the record, the overload run needs {overload.count}")
    low, high = steady_range(x2, overload)
    after = x2[overload.step:overload.count]
    outside = np.nonzero((after < low) | (after > high))[0]
    recovered = int(outside[-1]) + 1 if len(outside) else 0
    if len(after) - recovered < RECOVERY_HOLD:
        return None
    return recovered


def overload_run(p, overload=Overload()):
    """Bits and x2 at each decision of the noise-free model in the overload run, and its recovery."""
    bits, _, x2 = simulate(p, overload.inputs(p.reference_v), noise=False)
    levels = x2[:overload.count]
    return bits, levels, recovery_cycles(levels, overload)
