import math

import pytest

from monsd2 import model
from testbench import BenchError, model_bench, netlist, ngspice


def test_areas_follow_the_unit_counts_of_the_netlist():
    unit = 11 * 11
    assert netlist.mim_area("cir/integrator2.sp", {"tp", "bp"}) == 2 * unit
    assert netlist.mim_area("cir/integrator2.sp", {"tp", "dp"}) == unit
    assert netlist.mim_area("cir/integrator2.sp", {"sp", "outp"}) == 4 * unit
    assert netlist.mim_area("cir/integrator1.sp", {"sp", "outp"}) == 32 * unit


def test_capacitances_scale_with_the_measured_unit():
    caps = model_bench.capacitances(0.25e-12)
    assert caps["cs2_f"] == pytest.approx(0.5e-12)
    assert caps["cd2_f"] == pytest.approx(0.25e-12)
    assert caps["ci2_f"] == pytest.approx(1e-12)


@pytest.mark.parametrize("line", ["xc1 a b sky130_fd_pr__cap_mim_m3_1 w={unit} l=11",
                                  "xc1 a b sky130_fd_pr__cap_mim_m3_1 l=11"])
def test_capacitor_without_plain_size_fails(tmp_path, line):
    (tmp_path / "net.sp").write_text(line + "\n")
    with pytest.raises(BenchError):
        netlist.mim_area(tmp_path / "net.sp", {"a", "b"})


def test_missing_capacitor_fails():
    with pytest.raises(BenchError):
        netlist.mim_area("cir/integrator2.sp", {"tp", "nowhere"})


def test_netlist_reader_joins_continuations_and_finds_subcircuits(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".SUBCKT ota inp inn\n* tail\nXM9 tail b\n+ VSS vss sky130_fd_pr__nfet_01v8 w=1\n.ends\n"
                    ".subckt bias a\n.ends\n")
    assert netlist.subcircuits(path) == {"ota", "bias"}
    assert netlist.devices(path, "ota") == [["xm9", "tail", "b", "vss", "vss", "sky130_fd_pr__nfet_01v8", "w=1"]]
    with pytest.raises(BenchError, match="no subcircuit dac"):
        netlist.devices(path, "dac")
    with pytest.raises(BenchError, match="no netlist"):
        netlist.subcircuits(tmp_path / "absent.spice")


@pytest.mark.parametrize("corner, sigma", [("tt", 4.67e-3), ("slow_cold", 4.64e-3), ("fast_hot", 4.67e-3)])
def test_mismatch_at_three_sigma(corner, sigma):
    matched = model_bench.with_mismatch(model.Parameters(), corner)
    assert matched.comparator_offset_v == pytest.approx(3 * sigma)
    assert matched.g2g3_error == pytest.approx(3 * 3.883e-4 / math.sqrt(2))
    assert matched.ota_offset_v == pytest.approx(3 * 0.97e-3)
    assert model.Parameters().comparator_offset_v == 0
    assert model.Parameters().ota_offset_v == 0


def test_block_figures_are_required(tmp_path, monkeypatch):
    # an ota_gain run that prints its gain but no swing leaves the model without its clipping level
    def run(folder, name, text, timeout):
        return {"ota_gain": "gain_min_db = 69.1\n"}.get(name, "")
    monkeypatch.setattr(ngspice, "run", run)
    corner = type("Corner", (), {"folder": tmp_path, "deck": lambda self, name: ""})()
    with pytest.raises(BenchError, match="ota_gain: no figure swing_v"):
        model_bench.parameters(corner)


BLOCK_OUTPUTS = {
    "ota_gain": "gain_min_db = 65.6\nswing_v = 0.62\n",
    "ota_ac": "ugf_mhz = 165.6\npm_deg = 78.8\nload_ff = 1046.9\n",
    "ota_slew": "slew_ua = 93.7\n",
    "noise": "ota_uvrms = 14.9\nwhite_nv_rthz = 10.76\nnoise_bw_mhz = 183.7\nflicker_corner_khz = 636.85\n"
             "cg_ff = 280\ncs1_pf = 0.87\nci1_pf = 3.48\ncp_ff = 535.6\nunit_ff = 217.5\ntemp_c = 85\n",
    "clkgen": "nonoverlap_ns = 2.5\n",
}


def fake_corner(tmp_path, monkeypatch, outputs):
    monkeypatch.setattr(ngspice, "run", lambda folder, name, text, timeout: outputs.get(name, ""))
    return type("Corner", (), {"folder": tmp_path, "deck": lambda self, name: ""})()


def test_chopper_figures_of_the_noise_bench(tmp_path, monkeypatch):
    p = model_bench.parameters(fake_corner(tmp_path, monkeypatch, BLOCK_OUTPUTS))
    assert p.flicker_corner_hz == pytest.approx(636.85e3)
    assert p.cg_f == pytest.approx(280e-15)
    assert p.chop_period == 4
    assert model.flip_weight(p) == pytest.approx(2 * 0.28 / 0.87)


def test_noise_bench_without_gate_capacitance_fails(tmp_path, monkeypatch):
    outputs = dict(BLOCK_OUTPUTS, noise=BLOCK_OUTPUTS["noise"].replace("cg_ff = 280\n", ""))
    with pytest.raises(BenchError, match="noise: no figure cg_ff"):
        model_bench.parameters(fake_corner(tmp_path, monkeypatch, outputs))
