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
    assert bench.parse_figures(case("logic_selfcheck_good.log"), bench.SELFCHECK) == {
        "failures": 0, "cycles": 5211, "checks": 41688, "releases": 224}
    assert bench.parse_figures(case("logic_reset_good.log"), bench.RESET) == {
        "unknown_outputs": 0, "reset_checks": 1124}


def test_mismatch_lines_are_not_figures():
    figures = bench.parse_figures(case("logic_selfcheck_failing.log"), bench.SELFCHECK)
    assert figures["failures"] == 438


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError, match="no line for checks"):
        bench.parse_figures(case("logic_selfcheck_missing_figure.log"), bench.SELFCHECK)


def test_garbled_number_fails():
    with pytest.raises(bench.BenchError, match="unparsable figure line 'failures = 0x'"):
        bench.parse_figures(case("logic_selfcheck_garbled_number.log"), bench.SELFCHECK)


def test_run_without_end_line_fails():
    with pytest.raises(bench.BenchError, match="did not reach 'end of ctrl_tb'"):
        bench.parse_figures(case("logic_selfcheck_no_end.log"), bench.SELFCHECK)


def test_figure_printed_twice_fails():
    with pytest.raises(bench.BenchError, match="unknown_outputs printed twice"):
        bench.parse_figures(case("logic_reset_twice.log"), bench.RESET)


def test_output_of_the_other_testbench_fails():
    with pytest.raises(bench.BenchError, match="did not reach"):
        bench.parse_figures(case("logic_reset_good.log"), bench.SELFCHECK)


# WHOLE RUNNER ON STAND-IN TOOLS

FAKE_IVERILOG = """#!{python}
import sys
from pathlib import Path
if "-V" in sys.argv:
    print("Icarus Verilog version {version}.0 (stable)")
else:
    Path(sys.argv[sys.argv.index("-o") + 1]).write_text("image")
"""

FAKE_VVP = """#!{python}
import sys
from pathlib import Path
name = "selfcheck" if sys.argv[2] == "ctrl_tb.vvp" else "reset"
print(Path("{cases}", "{{}}.log".format(name)).read_text(), end="")
"""


@pytest.fixture
def fake_tools(tmp_path, monkeypatch):
    """Stand-ins for iverilog and vvp that replay logs copied from tests/cases."""
    tools = tmp_path / "bin"
    logs = tmp_path / "logs"
    tools.mkdir()
    logs.mkdir()

    def install(selfcheck, reset, version=13):
        for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
            path = tools / name
            path.write_text(text.format(python=sys.executable, version=version, cases=logs))
            path.chmod(0o755)
        (logs / "selfcheck.log").write_text(case(selfcheck))
        (logs / "reset.log").write_text(case(reset))

    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(tools))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return install


def test_runner_prints_every_figure(fake_tools, capsys):
    fake_tools("logic_selfcheck_good.log", "logic_reset_good.log")
    assert bench.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines


def test_runner_fails_when_a_simulation_stops_early(fake_tools, capsys):
    fake_tools("logic_selfcheck_no_end.log", "logic_reset_good.log")
    assert bench.main([]) == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out
    assert "did not reach" in captured.err


def test_runner_fails_on_an_old_icarus(fake_tools, capsys):
    fake_tools("logic_selfcheck_good.log", "logic_reset_good.log", version=12)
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
