import subprocess
import sys
from pathlib import Path

import pytest

from monsd2 import trim as t
from testbench import BenchError
from testbench.tail_trim_bench import tail_devices

CASES = Path(__file__).parent / "cases"
DESIGN = t.DESIGN_CURRENT


def synthetic(k):
    return lambda code: DESIGN * k / (1 + 0.04 * (8 - code))


def best_by_sweep(k):
    current = synthetic(k)
    return min(range(16), key=lambda code: abs(current(code) - DESIGN))


# SOLVER

@pytest.mark.parametrize("k, estimate", [(0.85, 11.75), (1.0, 8.0), (1.215, 2.625)])
def test_solve_code_on_inverse_current(k, estimate):
    current = synthetic(k)
    assert t.solve_code((4, current(4)), (12, current(12))) == pytest.approx(estimate, abs=1e-9)
    assert t.solve_code((12, current(12)), (4, current(4))) == pytest.approx(estimate, abs=1e-9)


def test_solve_code_from_uneven_probes():
    current = synthetic(0.85)
    assert t.solve_code((1, current(1)), (14, current(14))) == pytest.approx(11.75, abs=1e-9)


def test_solve_code_rejects_swapped_readings():
    current = synthetic(0.85)
    with pytest.raises(t.TrimError, match="does not rise"):
        t.solve_code((4, current(12)), (12, current(4)))


def test_solve_code_rejects_flat_or_bad_readings():
    with pytest.raises(t.TrimError, match="does not rise"):
        t.solve_code((4, 10e-6), (12, 10e-6))
    with pytest.raises(t.TrimError, match="both readings"):
        t.solve_code((4, 9e-6), (4, 11e-6))
    with pytest.raises(t.TrimError, match="not a positive"):
        t.solve_code((4, -9e-6), (12, 11e-6))


def test_round_code_clamps():
    assert t.round_code(-3.2) == 0
    assert t.round_code(2.5) == 3
    assert t.round_code(11.49) == 11
    assert t.round_code(17.0) == 15
    assert t.neighbourhood(0) == [0, 1]
    assert t.neighbourhood(15) == [14, 15]


def test_closest_code_in_both_orders():
    low_first = {10: 9.78261e-6, 11: 10.22727e-6}
    high_first = {11: 10.22727e-6, 10: 9.78261e-6}
    assert t.closest_code(low_first) == 10
    assert t.closest_code(high_first) == 10
    assert t.closest_code({3: 10.5e-6, 4: 9.4e-6}) == 3
    assert t.closest_code({4: 9.4e-6, 3: 10.5e-6}) == 3


def test_error_sign():
    assert t.error_pct(10.5e-6) == pytest.approx(5.0)
    assert t.error_pct(9.5e-6) == pytest.approx(-5.0)


# PROCEDURE WITH A TESTER

@pytest.mark.parametrize("k, code, error", [
    (0.85, 12, 1.190476),
    (1.0, 8, 0.0),
    (1.215, 3, 1.25),
    (0.9, 10, -2.173913),  # rounds to 11, but 10 is closer
])
@pytest.mark.parametrize("probes", [(4, 12), (12, 4)])
def test_trim_synthetic(k, code, error, probes):
    result = t.trim(synthetic(k), probe_codes=probes)
    assert result.code == code
    assert result.error_pct == pytest.approx(error, abs=1e-5)
    assert result.current == pytest.approx(synthetic(k)(code), rel=1e-12)


@pytest.mark.parametrize("k", [0.78 + 0.005 * i for i in range(114)])
def test_trim_matches_sweep(k):
    assert t.trim(synthetic(k)).code == best_by_sweep(k)


def test_trim_reads_few_codes():
    asked = []

    def tester(code):
        asked.append(code)
        return synthetic(0.85)(code)

    t.trim(tester)
    assert asked == [4, 12, 11, 13]


def test_trim_rejects_bad_tester_reading():
    with pytest.raises(t.TrimError, match="not a positive"):
        t.trim(lambda code: 0.0)
    with pytest.raises(t.TrimError, match="not a positive"):
        t.trim(lambda code: float("nan"))


def test_trim_out_of_range_part_clamps():
    with pytest.raises(t.UntrimmableError) as failure:
        t.trim(synthetic(0.6))
    result = failure.value.result
    assert result.code == 15
    assert result.error_pct == pytest.approx(100 * (0.6 / 0.72 - 1), abs=1e-6)


# PARTS BEYOND THE TRIM RANGE
# Code 0 gives k / 1.32 and code 15 gives k / 0.72, so k above 1.3992 or
# below 0.6768 leaves more than 6% at the end of the range.

@pytest.mark.parametrize("k, code, error, message", [
    (1.45, 0, 9.848485, "too high even at code 0"),
    (1.60, 0, 21.212121, "too high even at code 0"),
    (0.64, 15, -11.111111, "too low even at code 15"),
    (0.50, 15, -30.555556, "too low even at code 15"),
])
@pytest.mark.parametrize("probes", [(4, 12), (12, 4)])
def test_untrimmable_part_fails(k, code, error, message, probes):
    with pytest.raises(t.UntrimmableError, match=message) as failure:
        t.trim(synthetic(k), probe_codes=probes)
    result = failure.value.result
    assert result.code == code
    assert result.error_pct == pytest.approx(error, abs=1e-5)
    assert "limit ±6%" in str(failure.value)
    assert isinstance(failure.value, t.TrimError)


@pytest.mark.parametrize("k, code, error", [
    (1.39788, 0, 5.9),  # just inside at the low-current end
    (0.67752, 15, -5.9),  # just inside at the high-current end
])
@pytest.mark.parametrize("probes", [(4, 12), (12, 4)])
def test_part_just_inside_limit_passes(k, code, error, probes):
    result = t.trim(synthetic(k), probe_codes=probes)
    assert result.code == code
    assert result.error_pct == pytest.approx(error, abs=1e-4)


def test_limit_is_inclusive_and_tightens():
    result = t.TrimResult(0, 10.6e-6, 6.0, -1.0)
    assert t.check_limit(result) is result
    with pytest.raises(t.UntrimmableError, match="too high even at code 0"):
        t.check_limit(result, limit_pct=5.9)
    with pytest.raises(t.UntrimmableError, match="too high even at code 0"):
        t.trim(synthetic(1.36), limit_pct=2.0)


def test_out_of_limit_mid_code_names_no_end():
    with pytest.raises(t.UntrimmableError, match="closest code") as failure:
        t.check_limit(t.TrimResult(7, 10.7e-6, 7.0, 7.2))
    assert "even at code" not in str(failure.value)


# TESTER RECORDS

@pytest.mark.parametrize("name, code, error", [
    ("trim_k085.rec", 12, 1.1905),
    ("trim_k085_reversed.rec", 12, 1.1905),
    ("trim_k100.rec", 8, 0.0),
    ("trim_k1215.rec", 3, 1.25),
])
def test_trim_record(name, code, error):
    result = t.trim_record(CASES / name)
    assert result.code == code
    assert result.error_pct == pytest.approx(error, abs=1e-3)


def test_record_units_agree():
    forward = t.read_record(CASES / "trim_k085.rec")
    reversed_ = t.read_record(CASES / "trim_k085_reversed.rec")
    assert forward.keys() == reversed_.keys()
    for code in forward:
        assert reversed_[code] == pytest.approx(forward[code], rel=1e-9)
    assert forward[8] == pytest.approx(8.5e-6, rel=1e-12)


def test_record_round_trip(tmp_path):
    readings = {code: synthetic(1.215)(code) for code in (12, 4, 2, 3, 8)}
    path = tmp_path / "part.rec"
    t.write_record(path, readings, comments=["round trip"])
    back = t.read_record(path)
    assert list(back) == list(readings)
    for code in readings:
        assert back[code] == pytest.approx(readings[code], rel=1e-5)
    assert t.trim_record(path).code == 3


@pytest.mark.parametrize("name, message", [
    ("garbled_header.rec", "expected header"),
    ("garbled_version.rec", "unsupported record version"),
    ("garbled_unit.rec", "expected 'unit'"),
    ("garbled_no_unit.rec", "expected 'unit'"),
    ("garbled_number.rec", "not a number"),
    ("garbled_code_range.rec", "outside 0 to 15"),
    ("garbled_duplicate.rec", "different current"),
    ("garbled_zero_current.rec", "not a positive"),
    ("garbled_negative_current.rec", "not a positive"),
    ("garbled_truncated.rec", "expected 'code current'"),
])
def test_garbled_record_fails(name, message):
    with pytest.raises(t.RecordError, match=message):
        t.read_record(CASES / name)
    with pytest.raises(t.RecordError):
        t.trim_record(CASES / name)


@pytest.mark.parametrize("name, code", [("missing_neighbour.rec", 13), ("missing_probe.rec", 4)])
def test_record_without_needed_reading_fails(name, code):
    with pytest.raises(t.RecordError, match=f"no reading at code {code}"):
        t.trim_record(CASES / name)


def test_missing_record_fails(tmp_path):
    with pytest.raises(t.RecordError, match="no such tester record"):
        t.trim_record(tmp_path / "absent.rec")


def test_empty_record_fails(tmp_path):
    path = tmp_path / "empty.rec"
    path.write_text("# nothing read\n")
    with pytest.raises(t.RecordError, match="empty"):
        t.read_record(path)
    path.write_text("monsd2-itest 1\nunit uA\n")
    with pytest.raises(t.RecordError, match="no readings"):
        t.read_record(path)


def test_command_line(capsys):
    assert t.main([str(CASES / "trim_k1215.rec")]) == 0
    assert "code = 3" in capsys.readouterr().out
    assert t.main([str(CASES / "garbled_duplicate.rec")]) == 1
    assert "different current" in capsys.readouterr().err


@pytest.mark.parametrize("name, code, error, message", [
    ("untrimmable_high.rec", 0, 9.8485, "too high even at code 0"),
    ("untrimmable_high_reversed.rec", 0, 9.8485, "too high even at code 0"),
    ("untrimmable_low.rec", 15, -11.1111, "too low even at code 15"),
    ("untrimmable_low_reversed.rec", 15, -11.1111, "too low even at code 15"),
])
def test_untrimmable_record_fails(name, code, error, message, capsys):
    with pytest.raises(t.UntrimmableError, match=message) as failure:
        t.trim_record(CASES / name)
    assert failure.value.result.code == code
    assert failure.value.result.error_pct == pytest.approx(error, abs=1e-3)

    assert t.main([str(CASES / name)]) == 1
    streams = capsys.readouterr()
    assert "code =" not in streams.out
    assert message in streams.err
    assert f"code {code}" in streams.err


def test_command_line_exit_status():
    root = Path(__file__).parent.parent
    for name, status in [("trim_k1215.rec", 0), ("untrimmable_high.rec", 1), ("untrimmable_low.rec", 1)]:
        run = subprocess.run([sys.executable, "-m", "monsd2.trim", str(CASES / name)],
                             cwd=root, capture_output=True, text=True)
        assert run.returncode == status, run.stderr


# TAIL BENCH

def test_tail_devices_found_by_net(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt bias vbn vss\n"
        "xm1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1\n"
        ".ends\n"
        ".subckt ota inp inn tail_out vbn cmfb vss\n"
        "xm9 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=150 l=1\n"
        "X2 vss vbn tail vss sky130_fd_pr__nfet_01v8\n"
        "+ w=12.5 l=1\n"
        "X7 vss vss vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=1\n"
        "xm1 drainn inp tail vss sky130_fd_pr__nfet_01v8 w=50 l=1\n"
        "xp tail vbp vss vdd sky130_fd_pr__pfet_01v8 w=1 l=1\n"
        ".ends ota\n")
    assert tail_devices(netlist) == ["@m.xota.xm9.msky130_fd_pr__nfet_01v8[id]",
                                     "@m.xota.x2.msky130_fd_pr__nfet_01v8[id]"]


def test_tail_devices_missing_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota inp vss\nxm1 drainn inp tail vss sky130_fd_pr__nfet_01v8\n.ends\n")
    with pytest.raises(BenchError, match="no nfet between tail and vss"):
        tail_devices(netlist)
