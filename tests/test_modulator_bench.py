from dataclasses import replace

import numpy as np
import pytest

from monsd2 import design, model
from testbench import ROOT, BenchError, modulator_bench
from testbench.bitstream import read_wrdata
from testbench.modulator_bench import DECKS, applied_input, check_input, inputs, transient, x2_agreement

VDD = 1.8
PERIOD = 200e-9
FIRST_EDGE = 100.5e-9
RELEASE_EDGE = 7
NOMINAL = model.Parameters(swing_v=0.8)
QUARTER = np.full(20, design.QUARTER_SCALE_V)


def replayed(p, count=20, **changes):
    """Bits and x2 at each decision of the noise-free model, with changes to its parameters."""
    bits, _, x2 = model.simulate(replace(p, **changes), np.full(count, design.QUARTER_SCALE_V), noise=False)
    return bits, x2[:count]


# X2 AGREEMENT

def test_model_against_its_own_replay_agrees_exactly():
    bits, x2 = replayed(NOMINAL)
    assert bits[0] == -1
    assert x2_agreement(NOMINAL, QUARTER, bits, x2) == 0.0


@pytest.mark.parametrize("coefficient", ["g1_error", "g2_error"])
def test_a_doubled_coefficient_gives_tens_of_millivolts(coefficient):
    bits, x2 = replayed(NOMINAL, **{coefficient: 1.0})
    _, _, own = model.simulate(NOMINAL, QUARTER, noise=False, decisions=bits)
    # at decision 2 the doubled term g2 g1 (u + Vref) adds 62.5 mV, less what settling leaves
    assert abs(x2[2] - own[2]) == pytest.approx(0.0625, abs=2e-3)
    assert abs(x2[1] - own[1]) < 1e-9
    assert x2_agreement(NOMINAL, QUARTER, bits, x2) > 0.06


def test_replay_keeps_a_split_decision_from_growing():
    # a run whose decision at a near-zero x2 went the other way is replayed as it went
    bits, x2 = replayed(NOMINAL)
    near_zero = int(np.argmin(np.abs(x2[1:]))) + 1
    bits[near_zero] = -bits[near_zero]
    _, _, own = model.simulate(NOMINAL, QUARTER, noise=False, decisions=bits)
    assert x2_agreement(NOMINAL, QUARTER, bits, own[:20]) == 0.0


def test_first_decision_must_be_the_cleared_one():
    bits, x2 = replayed(NOMINAL)
    bits[0] = 1
    with pytest.raises(BenchError, match="misaligned"):
        x2_agreement(NOMINAL, QUARTER, bits, x2)


def test_short_record_fails():
    bits, x2 = replayed(NOMINAL)
    with pytest.raises(BenchError, match="fewer than 20"):
        x2_agreement(NOMINAL, QUARTER, bits[:12], x2[:12])


# WAVEFORMS
# A transient built from the model itself: decision n is taken at rising edge
# RELEASE_EDGE + n on x2[n], which holds through the 100 ns before that edge,
# and BS and the DAC's decision carry it from the falling edge after.

def waveforms(p, u, cycles=RELEASE_EDGE + 20 + 200 + 4, release=True):
    time = np.arange(0, cycles * PERIOD, 0.5e-9)
    decisions = cycles - RELEASE_EDGE
    bits, _, x2 = model.simulate(p, np.resize(u, decisions), noise=False)

    phase = np.mod(time - (FIRST_EDGE - 0.5e-9), PERIOD)
    clk = np.where(phase < PERIOD / 2, np.clip(phase / 1e-9, 0, 1), np.clip((PERIOD / 2 + 1e-9 - phase) / 1e-9, 0, 1))
    clk = np.where(time < FIRST_EDGE - 0.5e-9, 0.0, clk) * VDD

    # index of the decision whose edge is the next rising edge after each time
    upcoming = np.ceil((time - FIRST_EDGE) / PERIOD).astype(int) - RELEASE_EDGE
    # index of the last decision whose falling edge has passed
    carried = np.floor((time - FIRST_EDGE - PERIOD / 2) / PERIOD).astype(int) - RELEASE_EDGE
    # index of the decision whose cycle, phase 1 first, holds each time
    current = np.floor((time - FIRST_EDGE) / PERIOD).astype(int) - RELEASE_EDGE
    applied = np.resize(u, decisions)[np.clip(current, 0, decisions - 1)]
    release_time = FIRST_EDGE + RELEASE_EDGE * PERIOD + 2e-9
    level = np.where(upcoming >= 0, x2[np.clip(upcoming, 0, decisions - 1)], 0.0)
    bit = np.where(carried >= 0, bits[np.clip(carried, 0, decisions - 1)], -1)
    return {
        "time": time,
        "clk": clk,
        "bs": (bit > 0) * VDD,
        "d": (bit > 0) * VDD,
        "intrst": np.where(time < release_time, VDD, 0.0) if release else np.full_like(time, VDD),
        "idd": np.full_like(time, -1e-3),
        "x2p": 0.9 + level / 2,
        "x2n": 0.9 - level / 2,
        "vinp": 0.9 + applied / 2,
        "vinn": 0.9 - applied / 2,
    }, bits, x2


def test_transient_reads_the_model_back_in_step():
    waves, bits, x2 = waveforms(NOMINAL, design.QUARTER_SCALE_V)
    figures = transient(waves, VDD)
    count = len(figures["decisions"])
    assert count >= design.SETTLE_CYCLES + design.COUNTED_BITS
    assert list(figures["decisions"]) == list(bits[:count])
    assert figures["x2"] == pytest.approx(x2[:count], abs=1e-12)
    assert figures["mean"] == pytest.approx(bits[20:220].mean())
    assert figures["wrong"] == 0 and figures["disagreements"] == 0
    assert figures["power"] == pytest.approx(1.8e-3)

    applied = applied_input(waves, figures["edges"][:count], VDD)
    check_input(applied, inputs(DECKS["modulator"], count))
    assert x2_agreement(NOMINAL, applied, figures["decisions"], figures["x2"]) == pytest.approx(0, abs=1e-9)


def test_a_record_one_decision_late_disagrees():
    waves, _, _ = waveforms(NOMINAL, design.QUARTER_SCALE_V)
    figures = transient(waves, VDD)
    late = np.concatenate(([0.0], figures["x2"][:-1]))
    assert x2_agreement(NOMINAL, QUARTER, figures["decisions"], late) > 0.05


def test_deck_input_against_its_table():
    waves, _, _ = waveforms(NOMINAL, design.QUARTER_SCALE_V)
    figures = transient(waves, VDD)
    count = len(figures["decisions"])
    applied = applied_input(waves, figures["edges"][:count], VDD)
    with pytest.raises(BenchError, match="its table gives 0.3600 V"):
        check_input(applied, inputs(DECKS["modulator_near_full_scale"], count))


def test_transient_without_release_fails():
    waves, _, _ = waveforms(NOMINAL, design.QUARTER_SCALE_V, release=False)
    with pytest.raises(BenchError, match="INTRST falls 0 times"):
        transient(waves, VDD)


def test_short_transient_fails():
    waves, _, _ = waveforms(NOMINAL, design.QUARTER_SCALE_V, cycles=RELEASE_EDGE + 120)
    with pytest.raises(BenchError, match="bits in the window"):
        transient(waves, VDD)


@pytest.mark.parametrize("text, message", [("", "fewer than two"), ("0 0.1 0 0.2\n1e-9 nan 1e-9 0.2\n", "not finite"),
                                           ("0 0.1 0\n", "columns"), ("0 0.1 0 0.2\n0 0.1 0 0.2\n", "increase")])
def test_garbled_waveform_data_fails(tmp_path, text, message):
    path = tmp_path / "modulator.dat"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        read_wrdata(path, ["clk", "bs"])


def test_every_deck_of_the_table_exists():
    for deck in DECKS:
        text = (ROOT / "benches" / f"{deck}.sp").read_text()
        assert ".include $ROOT/benches/modulator_tb.sp" in text
        assert "wrdata modulator.dat v(clk) v(bs) v(xdut.intrst) i(vdd) v(xdut.d) v(xdut.x2p) v(xdut.x2n) " \
               "v(vinp) v(vinn)" in text


def pwl(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source))
    values = [float(word.replace("u", "e-6")) for word in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_overload_deck_follows_its_table():
    text = (ROOT / "benches" / "modulator_overload.sp").read_text()
    overload = DECKS["modulator_overload"]
    # decision 0 at the rising edge of 1.5 us; Cs1 holds the input at the end of phase 1
    ends = 1.5005e-6 + PERIOD * np.arange(overload.count) + 98e-9
    positive, negative = pwl(text, "vsinp"), pwl(text, "vsinn")
    applied = np.interp(ends, *positive) - np.interp(ends, *negative)
    assert applied == pytest.approx(overload.inputs(design.FULL_SCALE_V), abs=1e-9)
    stop = float(text.split("\ntran 2n ")[1].split()[0].replace("u", "e-6"))
    assert stop > ends[-1] + PERIOD


def test_overload_run_end_to_end(tmp_path, monkeypatch, capsys):
    overload = DECKS["modulator_overload"]
    clipped = replace(NOMINAL, swing_v=0.6)
    u = overload.inputs(design.FULL_SCALE_V)
    waves, _, x2 = waveforms(clipped, u, cycles=RELEASE_EDGE + overload.count + 2)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(modulator_bench, "run", lambda corner, deck, with_model=True: (waves, clipped))
    assert modulator_bench.main(["modulator_overload"]) == 0
    out = capsys.readouterr().out
    expected = model.recovery_cycles(x2, overload)
    assert expected is not None
    assert f"recovery_cycles = {expected}\n" in out and f"model_recovery_cycles = {expected}\n" in out
    assert "x2_agreement_mv = 0.00" in out and "mean_error" not in out

    # the unclipped model does not recover, and the bench says so
    unclipped = replace(NOMINAL, swing_v=float("inf"))
    monkeypatch.setattr(modulator_bench, "run", lambda corner, deck, with_model=True: (waves, unclipped))
    assert modulator_bench.main(["modulator_overload"]) == 1
    assert "the model x2 does not stay in its steady range" in capsys.readouterr().err


def test_mismatch_sample_runs_the_transient_alone(tmp_path, monkeypatch, capsys):
    u = DECKS["modulator"] * np.ones(design.SETTLE_CYCLES + design.COUNTED_BITS + 2)
    waves, _, _ = waveforms(NOMINAL, u, cycles=RELEASE_EDGE + len(u))
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_SEED", "3")):
        monkeypatch.setenv(name, value)
    calls = []

    def run(corner, deck, with_model=True):
        calls.append(with_model)
        return waves, None

    monkeypatch.setattr(modulator_bench, "run", run)
    assert modulator_bench.main(["modulator"]) == 0
    out = capsys.readouterr().out
    assert calls == [False]
    assert "mean_error = " in out and "x2_agreement_mv" not in out and "mean_agreement" not in out
