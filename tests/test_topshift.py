import pytest

from kokiva import topshift
from kokiva.conv_codes import MeasurementError, read_table

NAMES = ["time", "v(vdd)", "v(vx)", "v(valid)"] + [f"v(code{bit})" for bit in range(7, -1, -1)] + [
    "v(xdut.cpa_p)", "v(xdut.cpa_n)", "v(xdut.cpb_p)", "v(xdut.cpb_n)", "v(xdut.xcmp.ra)", "v(xdut.xcmp.rb)"]


def frame_table(frames, high=1.8, step=5e-9):
    """A wrdata-style table for frames 0 to 5. Each entry of frames maps a frame to
    (x in uA, its code, d7 input in V, r7 + FS/4 in uA). The code lines change exactly when valid
    rises, so the previous frame's code sits on them until then."""
    rows = [" ".join(NAMES)]
    end = topshift.FRAME_START_S + 6 * topshift.FRAME_S
    legs = 0.2
    for index in range(int(round(end / step)) + 1):
        time = index * step
        frame = int((time - topshift.FRAME_START_S) // topshift.FRAME_S) if time >= topshift.FRAME_START_S else 0
        frame = max(0, min(frame, 5))
        position = time - topshift.FRAME_START_S - frame * topshift.FRAME_S
        x, _, d7, residue = frames.get(frame, (15.0, 0, -0.1, 50.0))
        valid_rise = 1.9e-6
        valid = high if valid_rise <= position < valid_rise + 200e-9 else 0.0
        shown = frames.get(frame, (0, 0))[1] if position >= valid_rise else frames.get(frame - 1, (0, 0))[1]
        bits = [high if shown >> bit & 1 else 0.0 for bit in range(7, -1, -1)]
        # comparator inputs: cpa_n - cpa_p = d7 + (ra - rb); cpb_n - cpb_p = residue/4 legs - legs
        ra, rb = 0.9 + legs / 2, 0.9 - legs / 2
        cpa_p, cpa_n = 0.9, 0.9 + d7 + legs
        cpb_p, cpb_n = 0.9, 0.9 + residue / topshift.REFERENCE_LEG_UA * legs - legs
        rows.append(" ".join(f"{value:.9g}" for value in
                             [time, 1.8, x, valid] + bits + [cpa_p, cpa_n, cpb_p, cpb_n, ra, rb]))
    return "\n".join(rows) + "\n"


def test_transition_known_answer():
    assert topshift.transition_ua(16.0) == pytest.approx(15.84375)
    low, high = topshift.inputs_ua(16.0)
    assert low == pytest.approx(15.86375)
    assert high == pytest.approx(15.90375)


def test_frame_reading_gives_transition_and_code_after_valid():
    frames = {1: (15.90, 254, 0.05, 6.4), 2: (15.95, 255, 0.05, -3.2)}
    columns = read_table(frame_table(frames))
    first = topshift.frame_reading(columns, 1)
    second = topshift.frame_reading(columns, 2)
    # r7 + FS/4 = 128 (x - transition)
    assert first["residue_ua"] == pytest.approx(6.4, abs=1e-6)
    assert first["transition_ua"] == pytest.approx(15.90 - 0.05, abs=1e-6)
    assert second["transition_ua"] == pytest.approx(15.95 + 0.025, abs=1e-6)
    assert first["d7"] == pytest.approx(0.05, abs=1e-9)
    # the code of the frame itself, not the one still on the lines before valid rises
    assert first["code"] == 254
    assert second["code"] == 255


def readings(values):
    return [{"frame": frame, "d7": d7, "residue_ua": residue, "transition_ua": transition}
            for frame, d7, residue, transition in values]


def test_best_frame_in_both_orders():
    near = (1, 0.1, 0.5, 15.85)
    far = (2, 0.1, -7.0, 15.90)
    assert topshift.best_transition(readings([near, far])) == 15.85
    assert topshift.best_transition(readings([far, near])) == 15.85


def test_shift_from_both_supplies_in_both_orders():
    values = [(0, 0.1, 2.0, 15.900), (1, 0.1, -6.0, 15.950), (3, 0.1, -1.0, 15.960), (4, 0.1, 9.0, 15.990)]
    low, high, shift = topshift.shift_na(readings(values))
    assert (low, high) == (15.900, 15.960)
    assert shift == pytest.approx(60.0)
    low, high, shift = topshift.shift_na(readings(list(reversed(values))))
    assert shift == pytest.approx(60.0)


def test_no_frame_near_the_transition_fails():
    # d7 = -1 in one frame, the other outside the linear window
    values = [(0, -0.1, 1.0, 15.9), (1, 0.1, 12.0, 15.9), (3, 0.1, 1.0, 15.9), (4, 0.1, 1.0, 15.9)]
    with pytest.raises(MeasurementError):
        topshift.shift_na(readings(values))


def test_missing_valid_fails():
    frames = {1: (15.90, 254, 0.05, 6.4)}
    text = frame_table(frames, high=1.8).splitlines()
    header = text[0].split()
    column = header.index("v(valid)")
    flat = [text[0]] + [" ".join("0" if number == column else field for number, field in enumerate(line.split()))
                        for line in text[1:]]
    columns = read_table("\n".join(flat) + "\n")
    with pytest.raises(MeasurementError):
        topshift.frame_reading(columns, 1)


def test_garbled_table_fails():
    text = frame_table({1: (15.90, 254, 0.05, 6.4)})
    lines = text.splitlines()
    lines[10] = lines[10].replace(" ", " x", 1)
    with pytest.raises(MeasurementError):
        read_table("\n".join(lines))
    with pytest.raises(MeasurementError):
        read_table("")


def test_missing_figure_and_header_fail():
    assert topshift.read_figure("vx_v = 0.45\nfs_ua = 16.1\n", "fs_ua") == 16.1
    with pytest.raises(MeasurementError):
        topshift.read_figure("fs_err_pct = 0.1\n", "fs_ua")
    with pytest.raises(MeasurementError):
        topshift.deck_header("* corner\n.temp 27\n", 1.62)
    assert ".param vdd=1.98" in topshift.deck_header("* corner\n.param vdd=1.8\n", 1.98)
