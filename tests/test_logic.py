import pytest

from kokiva.logic import BenchError, read_figures


def test_last_line_of_each_name_is_read():
    text = "case 3: x = 1.0 uA gave 9, expected 8\nchecked = 4\nfailures = 0\nfailures = 2\n"
    assert read_figures(text, ("checked", "failures")) == {"checked": 4, "failures": 2}


def test_names_are_not_mixed_up():
    text = "unknown_outputs = 7\nsamples = 88\n"
    assert read_figures(text, ("samples", "unknown_outputs")) == {"samples": 88, "unknown_outputs": 7}


def test_missing_line_fails():
    with pytest.raises(BenchError):
        read_figures("checked = 100\n", ("checked", "failures"))


@pytest.mark.parametrize("value", ["x", "-1", "2.5", ""])
def test_garbled_value_fails(value):
    with pytest.raises(BenchError):
        read_figures(f"checked = 1\nfailures = {value}\n", ("checked", "failures"))
