import math

import pytest

from testbench import BenchError
from testbench.sampled_noise import FILES, block_noise, main

TOTALS = """\
inoise_total = 8.479867e-04
onoise_total = 2.400541e-04
onoise_total.m.xota1.x0.msky130_fd_pr__nfet_01v8 = 3.0e-05
onoise_total.m.xota1.x0.msky130_fd_pr__nfet_01v8.id = 2.9e-05
onoise_total.m.xota1.x0.msky130_fd_pr__nfet_01v8.1overf = 5.0e-06
onoise_total.m.xota1.x12.msky130_fd_pr__pfet_01v8_lvt = 4.0e-05
onoise_total.m.xota2.x0.msky130_fd_pr__nfet_01v8 = 1.0e-03
onoise_total.m.xint1.xssp.xp.msky130_fd_pr__pfet_01v8_lvt = 1.0e-03
onoise_total.m.xbias.x3.msky130_fd_pr__nfet_01v8 = 1.0e-03
onoise_total.m.xchop.xchisp.xp.msky130_fd_pr__pfet_01v8_lvt = 6.0e-05
onoise_total.m.xchop.xq0.x1.msky130_fd_pr__nfet_01v8 = 8.0e-05
onoise_total.m.xchop3.xchisp.xp.msky130_fd_pr__pfet_01v8_lvt = 1.0e-03
"""


def write(tmp_path, text):
    path = tmp_path / "totals.txt"
    path.write_text(text)
    return path


def test_sums_the_first_ota_alone(tmp_path):
    volts, devices = block_noise(write(tmp_path, TOTALS))
    assert devices == 2
    assert volts == pytest.approx(math.hypot(3e-5, 4e-5))


def test_sums_the_chopper_alone(tmp_path):
    volts, devices = block_noise(write(tmp_path, TOTALS), "xchop")
    assert devices == 2
    assert volts == pytest.approx(1e-4)


def test_generator_lines_are_not_counted_twice(tmp_path):
    text = TOTALS.replace("= 2.9e-05", "= 1.0")
    assert block_noise(write(tmp_path, text))[0] == pytest.approx(5e-5)


def test_schematic_device_names(tmp_path):
    text = "onoise_total.m.xota1.xm1_0.msky130_fd_pr__nfet_01v8 = 2.0e-05\n"
    assert block_noise(write(tmp_path, text)) == (pytest.approx(2e-5), 1)


def test_missing_file(tmp_path):
    with pytest.raises(BenchError, match="no noise totals"):
        block_noise(tmp_path / "absent.txt")


def test_no_ota_device(tmp_path):
    text = "onoise_total = 1e-4\nonoise_total.m.xbias.x3.msky130_fd_pr__nfet_01v8 = 1.0e-03\n"
    with pytest.raises(BenchError, match="no device of xota1"):
        block_noise(write(tmp_path, text))


def test_garbled_value(tmp_path):
    text = "onoise_total.m.xota1.x0.msky130_fd_pr__nfet_01v8 = nan-ish\n"
    with pytest.raises(BenchError):
        block_noise(write(tmp_path, text))


def test_main_prints_both_blocks(tmp_path, monkeypatch, capsys):
    for file in FILES.values():
        (tmp_path / file).write_text(TOTALS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["cs1_uvrms"] == "50.00"
    assert printed["chopper_summing_uvrms"] == "100.00"
    assert printed["ota_devices"] == "2"
    assert printed["chopper_devices"] == "2"


def test_main_fails_without_the_chopper(tmp_path, monkeypatch, capsys):
    for file in FILES.values():
        (tmp_path / file).write_text(TOTALS.replace("m.xchop.", "m.xother."))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1
    assert "no device of xchop" in capsys.readouterr().err
