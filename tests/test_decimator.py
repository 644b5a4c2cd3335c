import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from monsd2 import decimator as d
from monsd2 import model
from testbench import model_bench

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
TONE = CASES / "decimator_tone.bits"
HARNESS = CASES / "decimator_harness.sv"
RTL = ROOT / "rtl" / "decimator.sv"
HARNESS_RESET_CYCLES = 4  # RESET_CYCLES of the harness
WORDS = 1024
TONE_BIN = 53


def random_bits(count, seed=3):
    return np.random.default_rng(seed).integers(0, 2, count)


def ideal_modulator(inputs):
    """Bits of an ideal second-order loop with half-scaled delaying integrators."""
    first = second = 0.0
    bits = np.empty(len(inputs))
    for index, value in enumerate(inputs.tolist()):
        bit = 1.0 if second >= 0 else -1.0
        bits[index] = bit
        second += 0.5 * (first - bit)
        first += 0.5 * (value - bit)
    return bits


def sine(count, bin_number, amplitude, phase=0.4):
    return amplitude * np.sin(2 * np.pi * bin_number * np.arange(count) / count + phase)


# TAPS

def test_taps_number_766_and_sum_to_the_full_scale_word():
    taps = d.taps()
    assert len(taps) == d.TAP_COUNT == 766
    assert int(taps.sum()) == 2 ** 24
    assert np.array_equal(taps, taps[::-1])


# CONSTANT INPUTS

@pytest.mark.parametrize("level, expected", [(1, 2 ** 24), (0, 0), (-1, 0)])
def test_constant_bitstream_gives_the_end_words_without_wrap(level, expected):
    # 40 words take integ3 through its 25-bit range many times over
    bits = np.full(40 * d.RATIO, level)
    dout, valid = d.words(bits)
    assert np.all(dout[valid] == expected)
    assert np.count_nonzero(valid) == 40 - d.FIRST_VALID
    assert np.all(dout <= 2 ** 24)
    assert np.all(d.decode(dout[valid]) == (1.0 if level == 1 else -1.0))


@pytest.mark.parametrize("first", [0, 1])
def test_alternating_bits_give_mid_scale(first):
    bits = (np.arange(20 * d.RATIO) + first) % 2
    dout, valid = d.words(bits)
    assert np.all(dout[valid] == 2 ** 23)
    assert np.all(d.decode(dout[valid]) == 0.0)


def test_cleared_history_reads_as_minus_one():
    dout, valid = d.words(np.ones(5 * d.RATIO, dtype=int))
    assert list(valid) == [False, False, False, True, True]
    assert dout[0] == 0
    assert 0 < dout[1] < dout[2] < 2 ** 24


# REGISTERS AGAINST THE DIRECT SUM

@pytest.mark.parametrize("bits", [random_bits(9000), 2 * random_bits(4000, seed=5) - 1, d.read_bits(TONE)],
                         ids=["random", "random_plus_minus", "tone"])
def test_registers_equal_the_direct_sum(bits):
    dout, dvalid = d.clock(bits)
    words, valid = d.words(bits)
    edges = d.word_edges(len(bits))
    assert np.array_equal(words, d.direct(bits))
    assert np.array_equal(dout[edges], words)
    assert np.array_equal(dvalid[edges], valid)


def test_tone_file_holds_a_tone():
    values = d.decode(d.valid_words(d.read_bits(TONE)))
    assert len(values) == 16 - d.FIRST_VALID
    assert 0.2 < np.ptp(values) / 2 < 0.55


# TIMING

def test_dvalid_first_at_edge_770_for_one_cycle_a_word():
    bits = random_bits(6 * d.RATIO)
    dout, dvalid = d.clock(bits)
    assert np.nonzero(dvalid)[0].tolist() == [770, 1026, 1282]
    changes = np.nonzero(np.diff(dout))[0] + 1
    assert set(changes.tolist()) <= set(d.word_edges(len(bits)).tolist())


def test_word_edge_takes_bits_up_to_three_edges_before_it():
    bits = np.zeros(4 * d.RATIO, dtype=int)
    bits[2 * d.RATIO - 1] = 1
    dout, _ = d.clock(bits)
    assert dout[2 * d.RATIO + 1] == 0
    assert dout[2 * d.RATIO + 2] == 1

    bits[2 * d.RATIO - 1], bits[2 * d.RATIO] = 0, 1
    dout, _ = d.clock(bits)
    assert dout[2 * d.RATIO + 2] == 0
    assert dout[3 * d.RATIO + 2] == d.taps()[d.RATIO - 1]


def test_reset_in_mid_word_restarts_the_count():
    bits = random_bits(3000, seed=9)
    resets = np.zeros(len(bits), dtype=bool)
    start, length = 1111, 5
    resets[start:start + length] = True
    dout, dvalid = d.clock(bits, resets)
    assert np.all(dout[start:start + length] == 0)
    assert not np.any(dvalid[start:start + length])

    after = start + length
    fresh_dout, fresh_dvalid = d.clock(bits[after:])
    assert np.array_equal(dout[after:], fresh_dout)
    assert np.array_equal(dvalid[after:], fresh_dvalid)
    assert np.nonzero(dvalid[after:])[0][0] == 770


# REFUSALS

@pytest.mark.parametrize("bits", [[], [0, 1, 2], [0, -1, 1], [0.5, 1], [[0, 1], [1, 0]], ["a", "b"]])
def test_garbled_or_empty_bits_fail(bits):
    with pytest.raises(d.DecimatorError):
        d.words(bits)
    with pytest.raises(d.DecimatorError):
        d.clock(bits)


@pytest.mark.parametrize("text", ["", "// header only\n", "// header\n1\n0\n2\n", "// header\n1\n\n0\n",
                                  "// header\n1\nx\n"])
def test_garbled_or_empty_bit_file_fails(tmp_path, text):
    path = tmp_path / "bits.bits"
    path.write_text(text)
    with pytest.raises(d.DecimatorError):
        d.read_bits(path)


def test_missing_bit_file_fails(tmp_path):
    with pytest.raises(d.DecimatorError, match="no such file"):
        d.read_bits(tmp_path / "absent.bits")


def test_intrst_of_another_length_fails():
    with pytest.raises(d.DecimatorError):
        d.clock([0, 1, 1], [False, True])


# WORD SNDR

def test_coherent_bin_is_odd_and_near_one_kilohertz():
    assert d.coherent_bin(WORDS, 1e3) == TONE_BIN
    assert d.coherent_bin(WORDS, 1e3) * d.WORD_RATE_HZ / WORDS == pytest.approx(1010.9, abs=0.1)
    assert math.gcd(d.coherent_bin(1000, 1e3), 1000) == 1


@pytest.mark.parametrize("amplitude, spur_amplitudes", [(0.5, (1e-4, 3e-5)), (0.9, (1e-2, 2e-3)),
                                                        (0.01, (1e-6, 1e-6))])
def test_known_word_sndr(amplitude, spur_amplitudes):
    spurs = sine(WORDS, 3 * TONE_BIN, spur_amplitudes[0], 1.0) + sine(WORDS, 400, spur_amplitudes[1], 2.0)
    result = d.word_sndr(0.1 + sine(WORDS, TONE_BIN, amplitude) + spurs, TONE_BIN)
    expected = 10 * math.log10(amplitude ** 2 / sum(a ** 2 for a in spur_amplitudes))
    assert result.sndr_db == pytest.approx(expected, abs=1e-6)
    assert result.signal_dbfs == pytest.approx(20 * math.log10(amplitude), abs=1e-6)
    assert result.tone_hz == pytest.approx(TONE_BIN * 19531.25 / WORDS)


def test_white_noise_is_counted_once():
    # a factor of 2 in the one-sided spectrum would show as 3 dB
    noise = 1e-3 * np.random.default_rng(4).standard_normal(WORDS)
    result = d.word_sndr(sine(WORDS, TONE_BIN, 0.5) + noise, TONE_BIN)
    assert result.noise_power == pytest.approx(1e-6, rel=0.1)


def test_full_scale_words_read_zero_dbfs():
    # a word sine between 0 and 2^24 must decode to amplitude 1, not 1/2 or 2
    words = np.round(2 ** 23 * (1 + sine(WORDS, TONE_BIN, 1.0))).astype(np.int64)
    result = d.word_sndr(d.decode(words), TONE_BIN)
    assert result.signal_dbfs == pytest.approx(0.0, abs=1e-4)
    assert result.sndr_db > 130


def test_ideal_loop_words_reach_about_100_db():
    count = (WORDS + d.FIRST_VALID) * d.RATIO
    amplitude = 10 ** (-6 / 20)
    bits = ideal_modulator(amplitude * np.sin(2 * np.pi * TONE_BIN * np.arange(count) / (WORDS * d.RATIO)))
    result = d.word_sndr(d.decode(d.valid_words(bits)), TONE_BIN)
    assert 95 < result.sndr_db < 110

    # sinc3 droop at the tone
    ratio = result.tone_hz / d.design.CLOCK_HZ
    droop_db = 60 * math.log10(math.sin(math.pi * d.RATIO * ratio) / (d.RATIO * math.sin(math.pi * ratio)))
    assert result.signal_dbfs == pytest.approx(-6.0 + droop_db, abs=0.01)


def test_model_bench_measures_a_coherent_record_of_valid_words():
    result = model_bench.word_sndr(model.Parameters())
    assert result.words == model_bench.WORD_COUNT == WORDS
    assert result.tone_bin == TONE_BIN
    assert result.signal_dbfs == pytest.approx(-6.1, abs=0.05)
    assert 70 < result.sndr_db < 110


@pytest.mark.parametrize("values, tone_bin, message", [
    (np.full(WORDS, np.nan), TONE_BIN, "NaN"),
    (sine(32, 3, 0.5), 3, "too short"),
    (sine(WORDS, 52, 0.5), 52, "coprime"),
    (sine(WORDS, TONE_BIN, 0.5), 600, "coprime"),
    (sine(WORDS, 101, 0.5), TONE_BIN, "largest bin"),
    (np.zeros((2, WORDS)), TONE_BIN, "single record"),
    (np.zeros(WORDS), TONE_BIN, "largest bin"),
])
def test_garbled_words_fail(values, tone_bin, message):
    with pytest.raises(d.DecimatorError, match=message):
        d.word_sndr(values, tone_bin)


# RTL

@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    if not RTL.is_file():
        pytest.fail(f"{RTL.relative_to(ROOT)} is missing, so the decimator's RTL is not checked")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    binary = tmp_path_factory.mktemp("decimator") / "harness.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(HARNESS), str(RTL)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return binary


def run_harness(binary, path, count, *plusargs):
    run = subprocess.run(["vvp", "-n", str(binary), f"+bits={path}", f"+count={count}", *plusargs],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = [line.split() for line in run.stdout.splitlines()]
    assert all(len(row) == 2 and row[0].isdigit() and row[1] in ("0", "1") for row in rows), run.stdout[-2000:]
    assert len(rows) == HARNESS_RESET_CYCLES + count
    table = np.array(rows, dtype=np.int64)
    return table[:, 0], table[:, 1].astype(bool)


def expected_cycles(bits, rearm=None, rearm_cycles=0):
    """The model driven as the harness drives the RTL, intrst first high for its reset cycles."""
    values = np.concatenate((np.zeros(HARNESS_RESET_CYCLES, dtype=np.int64), d.bit_values(bits)))
    resets = np.zeros(len(values), dtype=bool)
    resets[:HARNESS_RESET_CYCLES] = True
    if rearm is not None:
        resets[HARNESS_RESET_CYCLES + rearm:HARNESS_RESET_CYCLES + rearm + rearm_cycles] = True
    return d.clock(values, resets)


def assert_same_cycles(rtl, model):
    for name, got, want in zip(("dout", "dvalid"), rtl, model):
        wrong = np.nonzero(got != want)[0]
        assert len(wrong) == 0, (f"{name} differs at {len(wrong)} cycles, first at cycle {wrong[0]}: "
                                 f"RTL {got[wrong[0]]}, model {want[wrong[0]]}")


def test_rtl_matches_the_model_on_the_tone(harness):
    bits = d.read_bits(TONE)
    assert_same_cycles(run_harness(harness, TONE, len(bits)), expected_cycles(bits))


def test_rtl_matches_the_model_on_random_bits_with_a_reset_in_mid_word(harness, tmp_path):
    bits = random_bits(4000, seed=11)
    path = tmp_path / "random.bits"
    path.write_text("// random bits\n" + "".join(f"{bit}\n" for bit in bits))
    rtl = run_harness(harness, path, len(bits), "+rearm=2900", "+rearm_cycles=3")
    assert_same_cycles(rtl, expected_cycles(bits, rearm=2900, rearm_cycles=3))
    assert np.count_nonzero(rtl[1]) == 9 + 2
