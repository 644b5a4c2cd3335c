import pytest

from testbench import BenchError, trim_bench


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
