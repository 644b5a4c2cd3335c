import sys
from pathlib import Path

import pytest

from testbench import logic_bench as bench

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def case(name):
    return (CASES / name).read_text()


# PARSING

def test_good_outputs_parse():
    assert bench.parse_figures(case("logic_selfcheck_good.log"), bench.CTRL) == {
        "failures": 0, "cycles": 5211, "checks": 41688, "releases": 224}
    assert bench.parse_figures(case("logic_decimator_good.log"), bench.DECIMATOR) == {
        "failures": 0, "cycles": 12743, "checks": 178417, "words": 34}
    assert bench.parse_figures(case("logic_reset_good.log"), bench.RESET) == {
        "unknown_outputs": 0, "reset_checks": 96750}


def test_mismatch_lines_are_not_figures():
    assert bench.parse_figures(case("logic_selfcheck_failing.log"), bench.CTRL)["failures"] == 438
    assert bench.parse_figures(case("logic_decimator_failing.log"), bench.DECIMATOR)["failures"] == 5892


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError, match="no line for checks"):
        bench.parse_figures(case("logic_selfcheck_missing_figure.log"), bench.CTRL)
    with pytest.raises(bench.BenchError, match="no line for words"):
        bench.parse_figures(case("logic_decimator_missing_figure.log"), bench.DECIMATOR)


def test_garbled_number_fails():
    with pytest.raises(bench.BenchError, match="unparsable figure line 'failures = 0x'"):
        bench.parse_figures(case("logic_selfcheck_garbled_number.log"), bench.CTRL)
    with pytest.raises(bench.BenchError, match="unparsable figure line 'words = 34.0'"):
        bench.parse_figures(case("logic_decimator_garbled_number.log"), bench.DECIMATOR)


def test_unexpected_figure_fails():
    with pytest.raises(bench.BenchError, match="unexpected figure line 'releases = 5'"):
        bench.parse_figures(case("logic_decimator_unexpected_figure.log"), bench.DECIMATOR)


def test_run_without_end_line_fails():
    with pytest.raises(bench.BenchError, match="did not reach 'end of ctrl_tb'"):
        bench.parse_figures(case("logic_selfcheck_no_end.log"), bench.CTRL)
    with pytest.raises(bench.BenchError, match="did not reach 'end of decimator_tb'"):
        bench.parse_figures(case("logic_decimator_no_end.log"), bench.DECIMATOR)


def test_figure_printed_twice_fails():
    with pytest.raises(bench.BenchError, match="unknown_outputs printed twice"):
        bench.parse_figures(case("logic_reset_twice.log"), bench.RESET)


def test_output_of_the_other_testbench_fails():
    with pytest.raises(bench.BenchError, match="did not reach"):
        bench.parse_figures(case("logic_reset_good.log"), bench.CTRL)
    with pytest.raises(bench.BenchError, match="did not reach"):
        bench.parse_figures(case("logic_selfcheck_good.log"), bench.DECIMATOR)


# WHOLE RUNNER ON STAND-IN TOOLS

FAKE_IVERILOG = """#!{python}
import sys
from pathlib import Path
if "-V" in sys.argv:
    print("Icarus Verilog version {version}.0 (stable)")
else:
    with open("{calls}", "a") as calls:
        calls.write(" ".join(sys.argv[1:]) + "\\n")
    Path(sys.argv[sys.argv.index("-o") + 1]).write_text("image")
"""

FAKE_VVP = """#!{python}
import sys
from pathlib import Path
name = sys.argv[2].removesuffix(".vvp").removesuffix("_netlist")
print(Path("{logs}", "{{}}.log".format(name)).read_text(), end="")
"""


@pytest.fixture
def fake_tools(tmp_path, monkeypatch):
    """Stand-ins for iverilog and vvp that replay logs copied from tests/cases."""
    tools = tmp_path / "bin"
    logs = tmp_path / "logs"
    tools.mkdir()
    logs.mkdir()

    def install(ctrl="logic_selfcheck_good.log", decimator="logic_decimator_good.log",
                reset="logic_reset_good.log", version=13):
        for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
            path = tools / name
            path.write_text(text.format(python=sys.executable, version=version, logs=logs,
                                        calls=tmp_path / "calls"))
            path.chmod(0o755)
        for top, log in (("ctrl_tb", ctrl), ("decimator_tb", decimator), ("digital_reset_tb", reset)):
            (logs / f"{top}.log").write_text(case(log))

    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(tools))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return install


def printed_figures(out):
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_runner_prints_every_figure(fake_tools, capsys):
    fake_tools()
    assert bench.main([]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures == {
        "failures": "0", "ctrl_failures": "0", "ctrl_cycles": "5211", "ctrl_checks": "41688",
        "ctrl_releases": "224", "decimator_failures": "0", "decimator_cycles": "12743",
        "decimator_checks": "178417", "decimator_words": "34", "unknown_outputs": "0", "reset_checks": "96750"}


def test_runner_sums_the_failures(fake_tools, capsys):
    fake_tools(ctrl="logic_selfcheck_failing.log", decimator="logic_decimator_failing.log")
    assert bench.main([]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert (figures["failures"], figures["ctrl_failures"], figures["decimator_failures"]) == ("6330", "438", "5892")


def test_runner_fails_when_a_simulation_stops_early(fake_tools, capsys):
    fake_tools(decimator="logic_decimator_no_end.log")
    assert bench.main([]) == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out
    assert "did not reach 'end of decimator_tb'" in captured.err


def test_runner_fails_without_the_tone_bitstream(fake_tools, monkeypatch, tmp_path, capsys):
    fake_tools()
    monkeypatch.setattr(bench, "TONE", tmp_path / "none.bits")
    assert bench.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "none.bits is missing" in captured.err


def test_runner_fails_on_an_old_icarus(fake_tools, capsys):
    fake_tools(version=12)
    assert bench.main([]) == 1
    assert "13 or later" in capsys.readouterr().err


def test_runner_fails_without_tools(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert bench.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog is not on PATH" in captured.err


# GATE NETLIST

NETLIST = """module digital (clk, rst_n, d, bs, intrst, intrst_n, dclear_n, dout, dvalid);
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
"""


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A stand-in PDK_ROOT with empty cell models."""
    models = tmp_path / "pdk" / bench.CELL_MODELS
    models.mkdir(parents=True)
    for source in bench.CELL_SOURCES:
        (models / source).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return models


def test_netlist_runs_both_testbenches_on_the_cell_models(fake_tools, kit, tmp_path):
    fake_tools(decimator="logic_decimator_failing.log")
    netlist = tmp_path / "digital.v"
    netlist.write_text(NETLIST)
    figures = bench.simulate_netlist(netlist, tmp_path / "run")
    assert figures == {"failures": 5892, "cycles": 12743, "checks": 178417, "words": 34,
                       "unknown_outputs": 0, "reset_checks": 96750}

    calls = (tmp_path / "calls").read_text().splitlines()
    assert len(calls) == 2
    for call in calls:
        assert "-DFUNCTIONAL -DUNIT_DELAY=#1" in call
        assert str(kit / "sky130_fd_sc_hd.v") in call
        assert str(netlist) in call
        assert not any(str(path.resolve()) in call for path in bench.DIGITAL_RTL)


def test_netlist_with_power_pins_fails(fake_tools, kit, tmp_path):
    fake_tools()
    netlist = tmp_path / "digital.v"
    netlist.write_text(NETLIST.replace("TAP_1 ()", "TAP_1 (.VPWR(VPWR), .VGND(VGND))"))
    with pytest.raises(bench.BenchError, match="power pins"):
        bench.simulate_netlist(netlist, tmp_path / "run")


def test_netlist_of_another_module_fails(fake_tools, kit, tmp_path):
    fake_tools()
    netlist = tmp_path / "ctrl.v"
    netlist.write_text(NETLIST.replace("module digital", "module ctrl"))
    with pytest.raises(bench.BenchError, match="no module digital"):
        bench.simulate_netlist(netlist, tmp_path / "run")


def test_missing_netlist_or_cell_model_fails(fake_tools, kit, tmp_path):
    fake_tools()
    with pytest.raises(bench.BenchError, match="missing"):
        bench.simulate_netlist(tmp_path / "none.v", tmp_path / "run")

    netlist = tmp_path / "digital.v"
    netlist.write_text(NETLIST)
    (kit / "primitives.v").unlink()
    with pytest.raises(bench.BenchError, match="primitives.v is missing"):
        bench.simulate_netlist(netlist, tmp_path / "run")
