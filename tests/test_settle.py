import pytest

from kokiva import settle
from kokiva.conv_codes import MeasurementError


def ramp_wave(settle_at, final=1.0, start=10e-6, stop=20e-6, step=5e-9, ripple=0.004):
    """A node that sits at half its value until settle_at, then at its final value with ripple."""
    time, values = [], []
    moment = start
    index = 0
    while moment < stop:
        level = final if moment >= settle_at else final * 0.5
        values.append(level + (ripple if index % 2 else -ripple))
        time.append(moment)
        index += 1
        moment = start + index * step
    return time, values


def test_settle_time_known_answer():
    time, values = ramp_wave(12.0e-6)
    settled = settle.settle_time(settle.cycle_means(time, values), 10e-6)
    assert settled == pytest.approx(2.0e-6, abs=0.21e-6)


def test_ripple_inside_a_cycle_is_not_unsettled():
    time, values = ramp_wave(10.0e-6, ripple=0.05)
    assert settle.settle_time(settle.cycle_means(time, values), 10e-6) < 0.25e-6


def test_worst_of_two_nodes_in_both_orders():
    early = settle.settle_time(settle.cycle_means(*ramp_wave(11e-6)), 10e-6)
    late = settle.settle_time(settle.cycle_means(*ramp_wave(14e-6)), 10e-6)
    assert max(early, late) == max(late, early) == pytest.approx(4.0e-6, abs=0.21e-6)


def test_codes_after_ramp():
    columns = {"time": [0, 1, 2, 3, 4, 5], "valid": [0, 1.8, 0, 0, 1.8, 0]}
    for bit in range(8):
        columns[f"code{bit}"] = [0] * 6
    columns["code7"] = [0, 1.8, 0, 0, 1.8, 0]
    columns["code4"] = [0, 0, 0, 0, 1.8, 0]
    assert settle.codes_after(columns, 0.5) == [128, 144]
    assert settle.codes_after(columns, 2.5) == [144]


def test_empty_waveform_fails():
    with pytest.raises(MeasurementError):
        settle.cycle_means([], [])
    with pytest.raises(MeasurementError):
        settle.settle_time([], 0.0)


def test_main_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 1
