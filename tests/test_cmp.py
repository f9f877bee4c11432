import pytest

from kokiva import cmp
from kokiva.conv_codes import MeasurementError

NODE_FILE = """* Intermediate Transient Solution
* Circuit: * cmp operating point
* Recorded at simulation time: 0
.ic v(vdd) = 1.8
.ic v(xa.gp) = 0.628806
.ic v(cpa_n) = -1.5e-3
"""


def test_nodesets_keep_names_values_and_signs():
    assert cmp.nodesets(NODE_FILE) == [
        ".nodeset v(vdd)=1.8",
        ".nodeset v(xa.gp)=0.628806",
        ".nodeset v(cpa_n)=-0.0015",
    ]


def test_nodesets_refuse_a_garbled_line():
    with pytest.raises(MeasurementError):
        cmp.nodesets(NODE_FILE + ".ic v(xb.gn) = 0.6x\n")
    with pytest.raises(MeasurementError):
        cmp.nodesets(NODE_FILE + "v(xb.gn) 0.6\n")


def test_nodesets_refuse_an_empty_file():
    with pytest.raises(MeasurementError):
        cmp.nodesets("* Intermediate Transient Solution\n\n")


def test_control_is_split_from_the_circuit():
    circuit, control = cmp.split_control("vdd vdd 0 1.8\n.control\nop\n.endc\n.end\n")
    assert circuit == "vdd vdd 0 1.8\n"
    assert control.startswith(".control\nop\n")
    with pytest.raises(MeasurementError):
        cmp.split_control("vdd vdd 0 1.8\n.end\n")
