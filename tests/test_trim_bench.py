import pytest

from testbench import BenchError, corners, trim_bench


def fake_run(rows):
    def run(folder, name, text, timeout, trouble):
        (folder / f"{name}.data").write_text("".join(" ".join(f"{v:g}" for v in row) + "\n" for row in rows))
        return ""
    return run


def test_run_deck_reads_columns(tmp_path, monkeypatch):
    stop = trim_bench.STOP
    monkeypatch.setattr(trim_bench.ngspice, "run", fake_run([(0, 0, 0, 1e-6), (stop, 1e-5, stop, 2e-6)]))
    times, columns = trim_bench.run_deck(tmp_path, "deck", "{data}")
    assert times == [0, stop]
    # wrdata pairs each vector with its own time column
    assert columns == [[0, 1e-5], [1e-6, 2e-6]]


def test_run_deck_fails_on_a_short_transient(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_bench.ngspice, "run", fake_run([(0, 0), (trim_bench.STOP / 2, 1e-5)]))
    with pytest.raises(BenchError, match="stopped before"):
        trim_bench.run_deck(tmp_path, "deck", "{data}")


def test_trim_decks_stop_on_any_error_line():
    assert trim_bench.TROUBLE.search("some error in a model card")
    assert trim_bench.TROUBLE.search("doAnalyses: TRAN:  Timestep too small")


def test_the_otas_come_from_the_netlist_or_their_schematic(tmp_path):
    with_ota = tmp_path / "both.spice"
    with_ota.write_text(".subckt bias a\n.ends\n.subckt ota a\n.ends\n")
    bias_alone = tmp_path / "bias.spice"
    bias_alone.write_text(".subckt bias a\n.ends\n")
    assert trim_bench.ota_include(with_ota) == ""
    assert trim_bench.ota_include(bias_alone).strip() == f".include {trim_bench.ROOT / 'cir' / 'ota.sp'}"
    deck = trim_bench.DECK.format(code=8, header="h", netlist="n", ota="", ramp=1e-5, stop=4e-5,
                                  trim_pins=trim_bench.trim_pins(8), data="d")
    assert deck.count(" ota\n") == 2 and "xload" not in deck


class FakeTester:
    """ITEST of a part whose best code is 9: 10 uA at code 9 with a 4% step a code."""

    log = []

    def __init__(self, folder, header, cells_netlist):
        pass

    def __call__(self, code):
        return 10e-6 / (1 + 0.04 * (9 - code))


@pytest.mark.parametrize("corner, status", [("tt", 1), ("fast_res_high", 1), ("unknown", 1)])
def test_a_code_other_than_the_table_s_fails(tmp_path, monkeypatch, capsys, corner, status):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_CORNER", corner)):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(trim_bench, "Tester", FakeTester)
    assert trim_bench.main() == status
    captured = capsys.readouterr()
    if corner == "tt":
        assert "code = 9" in captured.out
        assert "chose code 9 at tt, testbench/corners.py holds 8" in captured.err


def test_the_table_s_code_passes(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(trim_bench, "Tester", FakeTester)
    monkeypatch.setitem(corners.TRIMMED_CODE, "tt", 9)
    assert trim_bench.main() == 0
    assert "code = 9" in capsys.readouterr().out
