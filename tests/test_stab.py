import cmath
import math

import pytest

from kokiva import stab
from kokiva.stab import MeasurementError

CELL = """* test cell
.subckt cell vdd vss a b
XM1 a y vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 b y vss vss sky130_fd_pr__nfet_01v8
+ w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 y a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
XC1 y vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR1 y b vss sky130_fd_pr__res_high_po_0p35 l=10
.ends
"""


def sweep(loop_gain, start=10.0, stop=1e10, per_decade=10):
    """(frequency, T) points of a loop gain function of s."""
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    frequencies = [start * 10 ** (k / per_decade) for k in range(count)]
    return [(f, loop_gain(2j * math.pi * f)) for f in frequencies]


def two_pole(dc_gain, first_hz, second_hz, sign=1.0):
    return lambda s: sign * dc_gain / ((1 + s / (2 * math.pi * first_hz)) * (1 + s / (2 * math.pi * second_hz)))


def exact_margin(loop_gain):
    """Margin from a fine sweep, for comparison."""
    points = sweep(loop_gain, per_decade=2000)
    for (f0, t0), (f1, t1) in zip(points, points[1:]):
        if abs(t0) >= 1 > abs(t1):
            return 180 - abs(math.degrees(cmath.phase(t1)))
    raise AssertionError("no crossing")


def test_probes_move_only_gates():
    text = stab.insert_probes(CELL, {"cell": ("y",)})
    lines = text.splitlines()
    assert "XM1 a y_brk vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58" in lines
    assert any(line.startswith("XM2 b y_brk vss vss") for line in lines)
    assert "XM3 y a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1" in lines
    assert "XC1 y vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in lines
    assert "XR1 y b vss sky130_fd_pr__res_high_po_0p35 l=10" in lines
    assert "vprb_y y y_brk 0" in lines
    assert "iprb_y vss y_brk 0" in lines
    assert lines.index("vprb_y y y_brk 0") < lines.index(".ends")


def test_probe_on_a_net_without_gates_fails():
    with pytest.raises(MeasurementError):
        stab.insert_probes(CELL, {"cell": ("b",)})


def test_probe_in_a_missing_cell_fails():
    with pytest.raises(MeasurementError):
        stab.insert_probes(CELL, {"other": ("y",)})


def test_margin_of_two_pole_loops():
    wide = two_pole(1000, 1e3, 100e6)
    close = two_pole(10000, 1e3, 1e6)
    wide_margin, wide_crossing = stab.phase_margin(sweep(wide))
    close_margin, _ = stab.phase_margin(sweep(close))
    assert wide_margin == pytest.approx(exact_margin(wide), abs=1.0)
    assert close_margin == pytest.approx(exact_margin(close), abs=1.0)
    assert wide_margin > 85 and close_margin < 30
    assert wide_crossing == pytest.approx(1e6, rel=0.05)


def test_positive_feedback_has_no_margin():
    margin, _ = stab.phase_margin(sweep(two_pole(1000, 1e3, 100e6, sign=-1.0)))
    assert margin < 10


def test_no_crossing_fails():
    with pytest.raises(MeasurementError):
        stab.phase_margin(sweep(two_pole(0.5, 1e3, 1e6)))
    with pytest.raises(MeasurementError):
        stab.phase_margin(sweep(two_pole(1e9, 1e3, 1e12), stop=1e6))


def test_worst_in_both_orders():
    assert stab.worst([(60.0, "a"), (45.0, "b")]) == (45.0, "b")
    assert stab.worst([(45.0, "b"), (60.0, "a")]) == (45.0, "b")
    with pytest.raises(MeasurementError):
        stab.worst([])


def test_read_loop_known_file():
    text = " frequency gain_re gain_im\n 1e3 10 -1\n 1e4 5 -2\n 1e5 0.5 -0.5\n"
    points = stab.read_loop(text)
    assert points[1] == (1e4, complex(5, -2))


@pytest.mark.parametrize("text", [
    "",
    " frequency gain_re gain_im\n 1e3 10 -1\n",
    " frequency re im\n 1e3 10 -1\n 1e4 5 -2\n 1e5 1 1\n",
    " frequency gain_re gain_im\n 1e3 10 -1\n 1e4 5\n 1e5 1 1\n",
    " frequency gain_re gain_im\n 1e3 10 -1\n 1e4 5 nan\n 1e5 1 1\n",
    " frequency gain_re gain_im\n 1e3 10 -1\n 1e4 5 x\n 1e5 1 1\n",
    " frequency gain_re gain_im\n 1e4 10 -1\n 1e3 5 -2\n 1e5 1 1\n",
])
def test_read_loop_refuses_garbled_files(text):
    with pytest.raises(MeasurementError):
        stab.read_loop(text)


RAW = """Title: * stab run
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xa.yp)\tvoltage
\t2\tv(m.xa.xm1p.msky130_fd_pr__nfet_01v8#body)\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t1.8
\t0.652
\t0.1
\t-3e-4
"""


def test_operating_point_and_nodesets():
    voltages = stab.read_operating_point(RAW)
    assert voltages["v(xa.yp)"] == pytest.approx(0.652)
    assert voltages["i(vdd)"] == pytest.approx(-3e-4)
    assert stab.nodesets(voltages) == [".nodeset v(vdd)=1.8", ".nodeset v(xa.yp)=0.652",
                                       ".nodeset v(m.xa.xm1p.msky130_fd_pr__nfet_01v8#body)=0.1"]


@pytest.mark.parametrize("text", ["", RAW.replace("Values:", "Data:"), RAW.replace("0.652", "x"),
                                  RAW.replace("\t-3e-4\n", "")])
def test_garbled_operating_point_fails(text):
    with pytest.raises(MeasurementError):
        stab.read_operating_point(text)
