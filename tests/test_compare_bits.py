import numpy as np
import pytest

from testbench import BenchError
from testbench.bitstream import RECORD, read_record, write_record
from testbench.compare_bits import compare, main

DECISIONS = 222


def record(bits, x2):
    return np.array(bits), np.array(x2, dtype=float)


def quarter_scale():
    bits = np.array(([1] * 5 + [-1] * 3) * 28)[:DECISIONS]
    return record(bits, 0.05 * bits)


def test_known_split(tmp_path, capsys):
    bits, x2 = quarter_scale()
    other_bits, other_x2 = bits.copy(), x2 + 0.3e-3
    other_x2[12] += 1.2e-3
    other_x2[25] += 5e-3
    other_bits[20:] = -other_bits[20:]
    figures = compare((bits, x2), (other_bits, other_x2))
    assert figures["first_difference"] == 20
    assert figures["bits_differ"] == 200
    assert figures["x2_difference_mv"] == pytest.approx(1.5)
    assert figures["mean_reference"] == pytest.approx(0.25)
    assert figures["mean_other"] == pytest.approx(-0.25)
    # the other run's x2 keeps its sign while its bits flip, so every flipped counted bit is wrong
    assert figures["wrong_decisions_reference"] == 0
    assert figures["wrong_decisions_other"] == 200

    for name, (b, v) in (("a", (bits, x2)), ("b", (other_bits, other_x2))):
        (tmp_path / name).mkdir()
        write_record(tmp_path / name / RECORD, b, v)
    assert main([str(tmp_path / "a"), str(tmp_path / "b" / RECORD)]) == 0
    out = capsys.readouterr().out
    assert "first_difference = 20" in out and "x2_difference_mv = 1.5000" in out


def test_equal_runs(tmp_path, capsys):
    bits, x2 = quarter_scale()
    write_record(tmp_path / RECORD, bits, x2)
    assert main([str(tmp_path), str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "bits_differ = 0" in out and "first_difference = -1" in out and "x2_difference_mv = 0.0000" in out


def test_record_round_trip(tmp_path):
    bits, x2 = quarter_scale()
    write_record(tmp_path / RECORD, bits, x2)
    read_bits, read_x2 = read_record(tmp_path / RECORD)
    assert list(read_bits) == list(bits)
    assert read_x2 == pytest.approx(x2, abs=1e-9)


@pytest.mark.parametrize("content", ["", "# only a comment\n", "0 +1 0.01\n2 -1 0.02\n", "0 0 0.01\n",
                                     "0 +1 x\n", "0 +1 nan\n", "0 +1\n"])
def test_garbled_record_fails(tmp_path, content):
    path = tmp_path / RECORD
    path.write_text(content)
    with pytest.raises(BenchError):
        read_record(path)


def test_short_record_fails():
    bits, x2 = quarter_scale()
    with pytest.raises(BenchError, match="counted decisions"):
        compare((bits[:150], x2[:150]), (bits, x2))


def test_missing_record_fails(tmp_path):
    assert main([str(tmp_path), str(tmp_path)]) == 1
