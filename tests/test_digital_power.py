from pathlib import Path

import pytest

from testbench import BenchError
from testbench.digital_power import liberty, parse_power

CASES = Path(__file__).parent / "cases"


def report(name):
    return (CASES / f"digital_power_{name}.log").read_text()


def test_parse_power_reads_the_total_line():
    figures = parse_power(report("good"))
    assert figures["total"] == pytest.approx(1.096854e-04)
    assert figures["internal"] == pytest.approx(7.358195e-05)
    assert figures["switching"] == pytest.approx(3.609647e-05)
    assert figures["leakage"] == pytest.approx(7.021345e-09)


def test_parse_power_takes_total_not_a_group():
    # the clock group alone is a third of the total, a slip that must not pass
    assert parse_power(report("good"))["total"] > 2 * 3.633899e-05


def test_parse_power_rejects_pins_without_activity():
    with pytest.raises(BenchError, match="without activity"):
        parse_power(report("unannotated"))


def test_parse_power_rejects_a_garbled_total():
    with pytest.raises(BenchError, match="Total lines"):
        parse_power(report("garbled"))


def test_parse_power_rejects_a_missing_total():
    with pytest.raises(BenchError, match="Total lines"):
        parse_power(report("no_total"))


def test_parse_power_rejects_a_total_that_does_not_add_up():
    text = report("good").replace("1.096854e-04 100.0%", "2.193708e-04 100.0%")
    with pytest.raises(BenchError, match="does not add up"):
        parse_power(text)


def test_parse_power_rejects_an_empty_report():
    with pytest.raises(BenchError, match="annotation"):
        parse_power("")


def test_liberty_refuses_an_unknown_corner():
    with pytest.raises(BenchError, match="no Liberty"):
        liberty("nokit_corner")
