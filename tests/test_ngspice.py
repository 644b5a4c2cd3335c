import pytest

from testbench import BenchError, ngspice


def test_figures_read_echo_and_print_lines():
    output = "Circuit: x\nugf_mhz = 166.3\n  pm_deg = 6.96e+01  \nnote: cm_error_mv = 1\n"
    assert ngspice.figures(output, ["ugf_mhz", "pm_deg"]) == {"ugf_mhz": 166.3, "pm_deg": 69.6}


@pytest.mark.parametrize("output", ["ugf_mhz = 12\n", "pm_deg = 1x\n", "pm_deg = nan\n", "pm_deg =\n", ""])
def test_missing_or_garbled_figure_fails(output):
    with pytest.raises(BenchError):
        ngspice.figures(output, ["pm_deg"])


def test_error_lines_are_trouble_but_figure_names_are_not():
    assert ngspice.TROUBLE.search("Error: no such device xm1")
    assert ngspice.TROUBLE.search("ERROR: gain does not cross 0 dB")
    assert ngspice.TROUBLE.search("doAnalyses: TRAN:  Timestep too small".lower())
    assert not ngspice.TROUBLE.search("cm_error_mv = 0.8\nerror_pct = 0.4")


def test_compose_drops_the_netlist_cells_and_inlines_the_rest(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt bias a b\n.ends\n.subckt ota a b\n.ends\n")
    text = ngspice.compose("benches/ota_ac.sp", "/h/header.spice", cells, params={"trim_code": 8})
    lines = text.splitlines()
    assert lines[0].startswith("OTA unity-gain frequency")
    assert lines[1:4] == [".include /h/header.spice", f".include {cells}", ".param trim_code=8"]
    assert ".subckt bias" not in text
    assert "$ROOT" not in text
    (tmp_path / "ota.spice").write_text(".subckt ota a b\n.ends\n")
    noise = ngspice.compose("benches/noise.sp", "h", tmp_path / "ota.spice")
    assert ".subckt integrator1" in noise


def test_kit_include_stays_an_include_with_pdk_root_expanded(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "cells.spice").write_text(".subckt inv a y\n.ends inv\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $PDK_ROOT/cells.spice\nr1 a 0 1k\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    assert ngspice.inline(deck, set()) == ["title", f".include {kit / 'cells.spice'}", "r1 a 0 1k"]
    (kit / "cells.spice").unlink()
    with pytest.raises(BenchError):
        ngspice.inline(deck, set())
