import math
from dataclasses import replace

import numpy as np
import pytest

from monsd2 import model, sndr

FS = 5e6
BAND = 9.8e3
IDEAL = model.Parameters(ota_gain=1e9, ota_ugf_hz=1e12, ota_slew_current_a=1.0)


# FINITE GAIN

def charge_step(gain, cs, ci, cp, vo, vin):
    """One integrating phase solved from the charge at the summing node, vx = -vo/A."""
    before = -cs * vin + cp * (-vo / gain) + ci * (-vo / gain - vo)
    # after: cs vx + cp vx + ci (vx - vo'), with vx = -vo'/A and the DAC at zero
    return before / (-(cs + cp + ci) / gain - ci)


@pytest.mark.parametrize("gain", [30.0, 300.0, 3000.0])
def test_leakage_matches_charge_conservation(gain):
    cs, ci, cp = 1e-12, 4e-12, 0.5e-12
    pole, factor = model.leakage(gain, cs, ci, cp)
    for vo, vin in [(0.2, 0.0), (0.0, 0.1), (-0.3, 0.05)]:
        expected = charge_step(gain, cs, ci, cp, vo, vin)
        assert pole * vo + factor * cs / ci * vin == pytest.approx(expected, rel=1e-12, abs=1e-15)


def test_leakage_vanishes_with_gain():
    pole, factor = model.leakage(1e12, 1e-12, 4e-12, 0.5e-12)
    assert pole == pytest.approx(1, abs=1e-11)
    assert factor == pytest.approx(1, abs=1e-11)
    pole, _ = model.leakage(100, 1e-12, 4e-12, 0.5e-12)
    assert 1 - pole == pytest.approx(0.25 / 100, rel=0.05)


# SETTLING AND SLEW

def loop(crossover, phase_margin_deg, slew_rate):
    return model.Loop(crossover, crossover * math.tan(math.radians(phase_margin_deg)), slew_rate)


def test_settling_is_first_order_with_a_far_second_pole():
    fast = loop(1e8, 89.999, 1e12)
    for time in (5e-9, 20e-9, 40e-9):
        assert model.settling_residual(0.1, time, fast) == pytest.approx(0.1 * math.exp(-1e8 * time), rel=1e-3)


def test_settling_starts_from_the_whole_step():
    assert model.settling_residual(-0.2, 0.0, loop(1e8, 70, 1e12)) == pytest.approx(-0.2)


def test_underdamped_loop_overshoots():
    ringing = loop(1e8, 45, 1e12)
    residuals = [model.settling_residual(0.1, t * 1e-9, ringing) for t in range(0, 80)]
    assert min(residuals) < 0


def test_slewing_then_linear_settling():
    crossover, slew_rate = 1e8, 1e7  # linear range SR/wc = 0.1 V
    limited = loop(crossover, 89.999, slew_rate)
    step = 0.5
    slewing = step / slew_rate - 1 / crossover
    assert model.settling_residual(step, 0.5 * slewing, limited) == pytest.approx(step - slew_rate * 0.5 * slewing)
    after = 30e-9
    expected = slew_rate / crossover * math.exp(-crossover * after)
    assert model.settling_residual(step, slewing + after, limited) == pytest.approx(expected, rel=1e-3)
    # a step inside the linear range does not slew
    assert model.settling_residual(0.05, 30e-9, limited) == pytest.approx(0.05 * math.exp(-3), rel=1e-3)


def test_closed_loop_scales_with_load_and_feedback():
    p = replace(IDEAL, ota_ugf_hz=100e6, ota_slew_current_a=100e-6, output_wiring_f=50e-15)
    cs, ci, cp = 1e-12, 4e-12, 0.5e-12
    own = model.closed_loop(p, cs, ci, cp)
    assert own.crossover == pytest.approx(2 * math.pi * 100e6 * 4 / 5.5)
    assert own.slew_rate == pytest.approx(200e-6 / model.load(cs, ci, cp, 50e-15))
    heavier = replace(p, bench_load_f=2 * model.load(cs, ci, cp, 50e-15))
    assert model.closed_loop(heavier, cs, ci, cp).crossover == pytest.approx(2 * own.crossover)


# NOISE

def test_ktc_noise():
    assert model.ktc_noise_rms(1e-12, 27.0) == pytest.approx(128.7e-6, rel=1e-3)
    assert model.ktc_noise_rms(0.5e-12, 27.0) ** 2 == pytest.approx(2 * model.ktc_noise_rms(1e-12, 27.0) ** 2)


def test_ota_noise_is_referred_by_the_parasitic():
    p = replace(IDEAL, cs1_f=1e-12, cp1_f=0.5e-12, ota_band_noise_v=20e-6, ota_white_v_rthz=10e-9,
                noise_bandwidth_hz=100e6)
    sampled = 10e-9 * math.sqrt(100e6 / p.oversampling_ratio)
    assert model.ota_noise_rms(p) == pytest.approx(1.5 * math.hypot(20e-6, sampled))
    # Cs1 halved doubles Cp/Cs1
    assert model.noise_gain(replace(p, cs1_f=0.5e-12)) == pytest.approx(2.0)


def test_input_noise_puts_its_band_figure_in_band():
    p = replace(IDEAL, temperature_c=-273.15, cp1_f=0.0, ota_band_noise_v=25e-6)
    in_band = model.input_noise_rms(p) / math.sqrt(p.oversampling_ratio)
    assert in_band == pytest.approx(25e-6, rel=1e-6)
    warm = replace(p, temperature_c=27.0, ota_band_noise_v=0.0)
    assert model.input_noise_rms(warm) == pytest.approx(model.ktc_noise_rms(1e-12, 27.0))


@pytest.mark.parametrize("noise_uv, chop_period", [(30.0, 0), (60.0, 4)])
def test_sndr_follows_the_input_noise(noise_uv, chop_period):
    # no kT/C at absolute zero, so the OTA's white noise alone sets the noise, chopped or not
    bandwidth = (noise_uv * 1e-6 / 10e-9) ** 2 * IDEAL.oversampling_ratio
    p = replace(IDEAL, temperature_c=-273.15, cp1_f=0.0, ota_white_v_rthz=10e-9, noise_bandwidth_hz=bandwidth,
                chop_period=chop_period)
    assert model.white_in_band(p) == pytest.approx(noise_uv * 1e-6)
    bits, _, _ = model.tone(p, -6.0, 1e3, 262144, seed=3)
    expected = 20 * math.log10(0.4 * 10 ** (-6 / 20) / math.sqrt(2) / (noise_uv * 1e-6))
    assert sndr.measure(bits, FS, BAND).sndr_db == pytest.approx(expected, abs=1.2)


# OTA NOISE SERIES

def one_sided_density(samples):
    transform = np.fft.rfft(samples)
    return np.fft.rfftfreq(len(samples), 1 / FS), 2 * np.abs(transform) ** 2 / (len(samples) * FS)


def in_band_power(samples):
    frequency, density = one_sided_density(samples)
    return float(np.sum(density[frequency <= BAND])) * FS / len(samples)


def test_white_sample_rms():
    p = replace(IDEAL, ota_white_v_rthz=10e-9, noise_bandwidth_hz=100e6)
    series = model.ota_noise(p, 65536, np.random.default_rng(7))
    assert np.std(series) == pytest.approx(100e-6, rel=0.02)


def test_flicker_follows_its_corner():
    white, corner = 10e-9, 300e3
    p = replace(IDEAL, ota_white_v_rthz=white, noise_bandwidth_hz=0.0, flicker_corner_hz=corner)
    frequency, density = one_sided_density(model.ota_noise(p, 262144, np.random.default_rng(7)))
    fitted = (frequency > 100) & (frequency < 1e6)
    # density times f is white^2 fc at every frequency
    assert np.mean(density[fitted] * frequency[fitted]) == pytest.approx(white ** 2 * corner, rel=0.05)
    slope = np.polyfit(np.log(frequency[fitted]), np.log(density[fitted]), 1)[0]
    assert slope == pytest.approx(-1, abs=0.05)


# CHOPPER

def test_chopper_sequence():
    assert list(model.chopper_sign(8, 4)) == [1, 1, -1, -1, 1, 1, -1, -1]
    assert list(model.chopper_sign(4, 2)) == [1, -1, 1, -1]
    assert list(model.chopper_sign(5, 0)) == [1] * 5
    assert list(model.chopper_sign(5, 1)) == [1] * 5
    assert list(model.flips(model.chopper_sign(8, 4))) == [0, 0, 1, 0, 1, 0, 1, 0]
    assert not model.flips(model.chopper_sign(8, 0)).any()
    with pytest.raises(ValueError):
        model.chopper_sign(8, 3)


def test_chopping_moves_flicker_out_of_the_band():
    # white kept tiny and the corner huge, so flicker dominates and the loop's own noise is negligible
    count = 262144
    p = replace(IDEAL, temperature_c=-273.15, cp1_f=0.0, ota_white_v_rthz=2e-9, noise_bandwidth_hz=1e6,
                flicker_corner_hz=1e10)
    straight = replace(p, chop_period=0)
    noise = {}
    for name, q in (("chopped", p), ("straight", straight)):
        bits, _, _ = model.tone(q, -6.0, 1e3, count, seed=1)
        noise[name] = math.sqrt(sndr.measure(bits, FS, BAND).noise_power) * 0.4
    lowest = (sndr.DC_BINS + 1) * FS / count  # lowest frequency that the SNDR counts
    assert noise["straight"] == pytest.approx(model.flicker_in_band(straight, lowest), rel=0.2)
    assert noise["chopped"] == pytest.approx(model.flicker_in_band(p), rel=0.15)
    assert noise["chopped"] < noise["straight"] / 20


@pytest.mark.parametrize("chop_period, flips_per_cycle", [(4, 0.5), (2, 1.0)])
def test_flip_term_in_band(chop_period, flips_per_cycle):
    # weight 2 Cg/Cs1 = 0.5, and the flip term is what chopping adds beyond the sign
    p = replace(IDEAL, temperature_c=-273.15, cp1_f=0.0, ota_white_v_rthz=10e-9, noise_bandwidth_hz=100e6,
                cg_f=0.25e-12, chop_period=chop_period)
    count = 262144
    chopped, _ = model.input_errors(p, count, seed=2)
    straight, _ = model.input_errors(replace(p, chop_period=0), count, seed=2)
    flip = chopped - model.chopper_sign(count, chop_period) * straight
    expected = (0.5 * 10e-9 * math.sqrt(100e6)) ** 2 * flips_per_cycle / p.oversampling_ratio
    assert in_band_power(flip) == pytest.approx(expected, rel=0.12)
    assert model.flip_in_band(p) ** 2 == pytest.approx(expected)


def test_ota_offset_shifts_the_mean_only_unchopped():
    # referred by 1 + Cp/Cs1 = 1.5, so 4 mV moves the input by 6 mV
    p = replace(IDEAL, ota_offset_v=4e-3)
    straight = model.dc_mean(replace(p, chop_period=0), 0.1, settle=100, count=20000)
    assert straight == pytest.approx((0.1 + 6e-3) / 0.4, abs=2e-3)
    assert model.dc_mean(p, 0.1, settle=100, count=20000) == pytest.approx(0.25, abs=2e-3)


def test_the_seed_sets_the_record():
    p = replace(IDEAL, ota_white_v_rthz=10e-9, noise_bandwidth_hz=100e6, flicker_corner_hz=300e3, cg_f=0.28e-12)
    first = model.tone(p, -6.0, 1e3, 8192, seed=4)[0]
    assert np.array_equal(first, model.tone(p, -6.0, 1e3, 8192, seed=4)[0])
    assert not np.array_equal(first, model.tone(p, -6.0, 1e3, 8192, seed=5)[0])


# LOOP

def test_ideal_loop_sndr():
    bits, x1, x2 = model.tone(IDEAL, -6.0, 1e3, 262144, noise=False)
    assert sndr.measure(bits, FS, BAND).sndr_db > 95
    # swings of the architecture's ideal run, 0.27 V and 0.21 V
    assert np.max(np.abs(x1)) == pytest.approx(0.27, abs=0.02)
    assert np.max(np.abs(x2)) == pytest.approx(0.21, abs=0.02)


@pytest.mark.parametrize("input_v, mean", [(0.1, 0.25), (-0.2, -0.5), (0.0, 0.0)])
def test_long_dc_mean_follows_the_input(input_v, mean):
    assert model.dc_mean(IDEAL, input_v, settle=100, count=20000) == pytest.approx(mean, abs=2e-3)


def test_first_decision_is_held_low():
    bits, _, _ = model.simulate(IDEAL, np.full(3, 0.3), noise=False)
    assert bits[0] == -1
    bits, _, _ = model.simulate(IDEAL, np.full(3, 0.3), noise=False, first_decision=1)
    assert bits[0] == 1


def test_comparator_offset_is_shaped_out_of_the_mean():
    shifted = replace(IDEAL, comparator_offset_v=20e-3)
    assert model.dc_mean(shifted, 0.1, settle=100, count=20000) == pytest.approx(0.25, abs=2e-3)


def test_low_gain_costs_sndr():
    # a gain below the OSR moves the NTF zeros out to the band edge
    leaky = replace(IDEAL, ota_gain=20.0)
    bits, _, _ = model.tone(leaky, -6.0, 1e3, 65536, noise=False)
    assert sndr.measure(bits, FS, BAND).sndr_db < 90


def test_capacitor_ratio_errors_scale_the_coefficients():
    p = replace(IDEAL, g1_error=0.01, g2_error=-0.02, g2g3_error=0.03)
    g1, g2, g2g3 = model.coefficients(p)
    assert (g1, g2, g2g3) == pytest.approx((0.25 * 1.01, 0.5 * 0.98, 0.25 * 1.03))


# CLIPPING

def test_states_clip_at_the_swing():
    overloaded = np.full(300, 0.48)
    _, x1, x2 = model.simulate(replace(IDEAL, swing_v=0.3), overloaded, noise=False)
    assert np.max(np.abs(x1)) == pytest.approx(0.3)
    assert np.max(np.abs(x2)) == pytest.approx(0.3)
    _, x1, x2 = model.simulate(IDEAL, overloaded, noise=False)
    assert np.max(np.abs(x2)) > 10


def test_a_swing_beyond_the_states_changes_nothing():
    free = model.tone(IDEAL, -6.0, 1e3, 8192, noise=False)
    clipped = model.tone(replace(IDEAL, swing_v=0.5), -6.0, 1e3, 8192, noise=False)
    assert np.array_equal(free[0], clipped[0])


def test_replayed_decisions_replace_the_loop_s_own():
    decisions = np.array([1, 1, -1, 1])
    bits, _, x2 = model.simulate(IDEAL, np.zeros(4), noise=False, decisions=decisions)
    assert list(bits) == list(decisions)
    # x2[1] = -g2g3 v[0] Vref with x1[0] = 0
    assert x2[1] == pytest.approx(-0.25 * 0.4, rel=1e-6)
    with pytest.raises(ValueError):
        model.simulate(IDEAL, np.zeros(4), noise=False, decisions=[1, 0, 1, 1])


# OVERLOAD AND RECOVERY

def test_recovery_of_a_made_up_record():
    overload = model.Overload(steady=10, length=5, after=60, steady_from=2)
    steady = [0.1, -0.1] * 5
    # steady range -0.1 to 0.1, doubled about its centre to -0.2 to 0.2
    after = [0.5, 0.35, 0.25, 0.15, -0.21, 0.2, -0.2] + [0.05, -0.05] * 26 + [0.0]
    x2 = np.array(steady + [0.6] * 5 + after)
    assert model.steady_range(x2, overload) == pytest.approx((-0.2, 0.2))
    assert model.recovery_cycles(x2, overload) == 5
    # the same excursion later leaves too few decisions inside
    late = x2.copy()
    late[overload.step + 20] = 0.3
    assert model.recovery_cycles(late, overload) is None
    with pytest.raises(ValueError):
        model.recovery_cycles(x2[:70], overload)


def test_overload_input_sequence():
    overload = model.Overload()
    u = overload.inputs(0.4)
    assert len(u) == 370
    assert np.all(u[:120] == pytest.approx(0.1)) and np.all(u[220:] == pytest.approx(0.1))
    assert np.all(u[120:220] == pytest.approx(0.48))
    assert len(overload.inputs(0.4, 400)) == 400 and overload.inputs(0.4, 400)[399] == pytest.approx(0.1)


def test_a_smaller_swing_recovers_sooner():
    nominal = model.Parameters()
    _, _, unclipped = model.overload_run(nominal)
    _, _, wide = model.overload_run(replace(nominal, swing_v=0.8))
    _, _, narrow = model.overload_run(replace(nominal, swing_v=0.4))
    assert unclipped is None
    assert 0 < narrow < wide < model.Overload().after - model.RECOVERY_HOLD


def test_near_full_scale_mean():
    assert model.near_full_scale_mean(IDEAL) == pytest.approx(0.9, abs=0.02)


def test_flip_sample_holds_the_switches_ktc():
    quiet = replace(IDEAL, ota_white_v_rthz=0.0, noise_bandwidth_hz=1e8, cg_f=0.3e-12, temperature_c=85.0)
    assert model.flip_sample_rms(quiet) == pytest.approx(math.sqrt(2 * model.BOLTZMANN * 358.15 / 0.3e-12), rel=1e-9)
    loud = replace(quiet, ota_white_v_rthz=10e-9)
    assert model.flip_sample_rms(loud) ** 2 == pytest.approx(
        model.flip_sample_rms(quiet) ** 2 + (10e-9 * math.sqrt(1e8)) ** 2, rel=1e-9)


def test_margin_over_90_degrees_settles_first_order():
    p = replace(IDEAL, ota_ugf_hz=150e6, ota_slew_current_a=1.0)
    lead = model.closed_loop(replace(p, ota_phase_margin_deg=109.0), 2e-12, 8e-12, 0.6e-12)
    capped = model.closed_loop(replace(p, ota_phase_margin_deg=model.FIRST_ORDER_MARGIN_DEG), 2e-12, 8e-12, 0.6e-12)
    assert lead.second_pole > 0
    assert lead == capped
    assert abs(model.settling_residual(0.1, 50e-9, lead)) < 1e-6
