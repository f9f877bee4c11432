import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

CELL = """.subckt kok_mem vdd vss inp
XM1P inp yp vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=16 ad=11.6 $ memory
XQ1 qs qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24
+ l=6 ad=1
XC1 yp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
"""


def load():
    spec = importlib.util.spec_from_file_location("varsplit", ROOT / "tools" / "varsplit.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_probed_cell_moves_each_gate_behind_a_source():
    varsplit = load()
    text, devices = varsplit.probed_cell(CELL)
    assert ".subckt kok_mem_probed vdd vss inp" in text
    assert "vth_xm1p yp__xm1p yp dc 0" in text
    assert "XM1P inp yp__xm1p vss vss sky130_fd_pr__nfet_01v8" in text
    assert "vth_xq1 qp__xq1 qp dc 0" in text
    names = [device[0] for device in devices]
    assert names == ["XM1P", "XQ1"]


def test_probed_cell_sigma_and_sign():
    varsplit = load()
    _, devices = varsplit.probed_cell(CELL)
    nmos, pmos = devices
    assert nmos[4] == -1 and pmos[4] == 1
    assert nmos[5] == pytest.approx(3.356e-3 / math.sqrt(160))
    assert pmos[5] == pytest.approx(1.089e-2 / math.sqrt(144))


def test_figures_from_held_outputs():
    varsplit = load()
    gain, offset = varsplit.figures([-32.32e-6, 0.5e-6, 32.32e-6])
    assert gain == pytest.approx(1.0, abs=1e-9)
    assert offset == pytest.approx(0.5)
    gain, _ = varsplit.figures([32e-6, 0.0, -32e-6])
    assert gain == pytest.approx(-200.0)
