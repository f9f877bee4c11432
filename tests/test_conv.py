import pytest

from kokiva.conv import agreement
from kokiva.conv_codes import MeasurementError


def test_worst_difference_is_found():
    assert agreement([8, 24, 40, 56], [8, 25, 40, 53]) == 3


@pytest.mark.parametrize("transistor, model", [([10, 20], [12, 21]), ([12, 21], [10, 20])])
def test_either_side_high_counts(transistor, model):
    assert agreement(transistor, model) == 2


def test_equal_codes_agree():
    assert agreement([0, 255], [0, 255]) == 0


@pytest.mark.parametrize("transistor, model", [([8, 24], [8]), ([], [])])
def test_missing_codes_fail(transistor, model):
    with pytest.raises(MeasurementError):
        agreement(transistor, model)
