import pytest

from monsd2.compare_bits import BitsError, differences, main, read_bits


def write(path, bits):
    path.write_text("".join(f"{bit:+d}\n" for bit in bits))
    return path


def test_known_differences_in_both_orders(tmp_path, capsys):
    first = [1, -1] * 100
    second = list(first)
    second[3] = -second[3]
    second[150] = -second[150]
    a = write(tmp_path / "a.txt", first)
    b = write(tmp_path / "b.txt", second)
    assert differences(read_bits(a), read_bits(b)) == [3, 150]
    assert differences(read_bits(b), read_bits(a)) == [3, 150]
    assert main([str(a), str(b)]) == 0
    assert "bits_differ = 2" in capsys.readouterr().out


def test_equal_runs(tmp_path, capsys):
    a = write(tmp_path / "a.txt", [1] * 200)
    assert main([str(a), str(a)]) == 0
    out = capsys.readouterr().out
    assert "bits_differ = 0" in out and "first_difference = -1" in out


@pytest.mark.parametrize("content", ["", "+1\n" * 199, "+1\n" * 199 + "0\n", "+1\n" * 199 + "one\n"])
def test_short_or_garbled_file_fails(tmp_path, content):
    path = tmp_path / "bits.txt"
    path.write_text(content)
    with pytest.raises(BitsError):
        read_bits(path)


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.txt"), str(tmp_path / "none.txt")]) == 1
