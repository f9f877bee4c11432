import pytest

from kokiva import thresholds
from kokiva.thresholds import RecordError


def bisection(search, true_threshold, centre, steps=6, window=2.0):
    """Records of an ideal comparator searched as the bench does."""
    low, high = centre - window, centre + window
    lines = []
    for _ in range(steps):
        x = (low + high) / 2
        digit = 1 if x > true_threshold else 0
        lines.append(f"{search} {x} {digit}")
        if digit:
            high = x
        else:
            low = x
    return lines


def records_text(hi_below, hi_above, lo_below, lo_above):
    lines = ["search x_ua digit"]
    lines += bisection("hi_from_below", hi_below, 4.0)
    lines += bisection("hi_from_above", hi_above, 4.0)
    lines += bisection("lo_from_below", lo_below, -4.0)
    lines += bisection("lo_from_above", lo_above, -4.0)
    return "\n".join(lines) + "\n"


def test_known_thresholds_within_a_step():
    figures = thresholds.thresholds(thresholds.read_records(records_text(4.3, 4.3, -3.7, -3.7)))
    # 6 steps over 4 uA leave a 62.5 nA bracket, so the midpoint is within 31.25 nA
    assert figures["thr_hi"] == pytest.approx(4.3, abs=0.032)
    assert figures["thr_lo"] == pytest.approx(-3.7, abs=0.032)


def test_midpoint_of_the_bracket():
    text = "search x_ua digit\nhi_from_below 3.0 0\nhi_from_below 3.5 1\nhi_from_below 3.25 0\n"
    assert thresholds.threshold(thresholds.read_records(text)["hi_from_below"]) == pytest.approx(3.375)


def test_worse_direction_is_taken_in_both_orders():
    first = thresholds.thresholds(thresholds.read_records(records_text(4.2, 3.5, -4.1, -4.9)))
    second = thresholds.thresholds(thresholds.read_records(records_text(3.5, 4.2, -4.9, -4.1)))
    for figures in (first, second):
        assert figures["thr_hi"] == pytest.approx(3.5, abs=0.032)
        assert figures["thr_lo"] == pytest.approx(-4.9, abs=0.032)


def test_worse_is_by_distance_from_nominal_not_by_sign():
    assert thresholds.worst([4.4, 3.5], 4.0) == 3.5
    assert thresholds.worst([3.5, 4.4], 4.0) == 3.5
    assert thresholds.worst([-4.6, -3.5], -4.0) == -4.6
    assert thresholds.worst([-3.5, -4.6], -4.0) == -4.6


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["thresholds.py"])
    assert thresholds.main() == 1
    assert "thr_hi_ua" not in capsys.readouterr().out


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "cmp_records.txt").write_text(records_text(4.3, 4.1, -3.8, -4.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["thresholds.py"])
    assert thresholds.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["thr_hi_ua"]) == pytest.approx(4.3, abs=0.032)
    assert float(printed["thr_lo_ua"]) == pytest.approx(-3.8, abs=0.032)


@pytest.mark.parametrize("text", [
    "",
    "x_ua digit\nhi_from_below 4 1\n",
    "search x_ua digit\nhi_from_below 4\n",
    "search x_ua digit\nhi_from_below four 1\n",
    "search x_ua digit\nhi_from_below nan 1\n",
    "search x_ua digit\nhi_from_below 4 0.5\n",
    "search x_ua digit\nmid_from_below 4 1\n",
])
def test_garbled_records_fail(text):
    with pytest.raises(RecordError):
        thresholds.read_records(text)


def test_missing_search_fails():
    text = records_text(4.0, 4.0, -4.0, -4.0)
    kept = [line for line in text.splitlines() if not line.startswith("lo_from_above")]
    with pytest.raises(RecordError, match="lo_from_above"):
        thresholds.thresholds(thresholds.read_records("\n".join(kept)))


def test_one_sided_search_fails():
    text = "search x_ua digit\nhi_from_below 4 0\nhi_from_below 5 0\n"
    with pytest.raises(RecordError, match="both digits"):
        thresholds.threshold(thresholds.read_records(text)["hi_from_below"])


def test_non_monotonic_decisions_fail():
    text = "search x_ua digit\nhi_from_below 4 1\nhi_from_below 4.5 0\n"
    with pytest.raises(RecordError, match="non-monotonic"):
        thresholds.threshold(thresholds.read_records(text)["hi_from_below"])
