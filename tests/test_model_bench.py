import math

import pytest

from monsd2 import model, model_bench


def test_areas_follow_the_unit_counts_of_the_netlist():
    unit = 11 * 11
    assert model_bench.mim_area("cir/integrator2.sp", {"tp", "bp"}) == 2 * unit
    assert model_bench.mim_area("cir/integrator2.sp", {"tp", "dp"}) == unit
    assert model_bench.mim_area("cir/integrator2.sp", {"sp", "outp"}) == 4 * unit
    assert model_bench.mim_area("cir/integrator1.sp", {"sp", "outp"}) == 16 * unit


def test_capacitances_scale_with_the_measured_unit():
    caps, bench_load = model_bench.capacitances(0.25e-12)
    assert caps["cs2_f"] == pytest.approx(0.5e-12)
    assert caps["cd2_f"] == pytest.approx(0.25e-12)
    assert caps["ci2_f"] == pytest.approx(1e-12)
    # ota_ac: Ci1 of 4 pF against Cs1 of 1 pF and its 0.5 pF Cp, and 50 fF of wiring
    assert bench_load == pytest.approx(4 * 1.5 / 5.5 * 1e-12 + 50e-15)


@pytest.mark.parametrize("line", ["xc1 a b sky130_fd_pr__cap_mim_m3_1 w={unit} l=11",
                                  "xc1 a b sky130_fd_pr__cap_mim_m3_1 l=11"])
def test_capacitor_without_plain_size_fails(tmp_path, monkeypatch, line):
    (tmp_path / "cir").mkdir()
    (tmp_path / "cir/net.sp").write_text(line + "\n")
    monkeypatch.setattr(model_bench.ngspice, "ROOT", tmp_path)
    with pytest.raises(model_bench.BenchError):
        model_bench.mim_area("cir/net.sp", {"a", "b"})


def test_missing_capacitor_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.mim_area("cir/integrator2.sp", {"tp", "nowhere"})


@pytest.mark.parametrize("corner, sigma", [("tt", 4.67e-3), ("slow_cold", 4.64e-3), ("fast_hot", 4.67e-3)])
def test_mismatch_at_three_sigma(corner, sigma):
    matched = model_bench.with_mismatch(model.Parameters(), corner)
    assert matched.comparator_offset_v == pytest.approx(3 * sigma)
    assert matched.g2g3_error == pytest.approx(3 * 3.883e-4 / math.sqrt(2))
    assert model.Parameters().comparator_offset_v == 0
