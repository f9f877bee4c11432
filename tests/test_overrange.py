import pytest

from kokiva import overrange
from kokiva.conv_codes import MeasurementError

FRAMES = [(24.0, 255), (-14.9688, 8), (-24.0, 0), (15.0312, 248)]


def table_text(frames, high=1.8, step=10e-9, frame_time=2e-6, start=1.6e-6, bumps=()):
    """A wrdata-style table: one valid pulse per frame, and input nodes at 1.2 V but for their bumps.

    Each bump is (node, rise start, width at the top, height above vdd) and rises and falls in 10 ns.
    """
    names = (["time", "v(vx)", "v(valid)"] + [f"v(code{bit})" for bit in range(7, -1, -1)]
             + ["v(vdd)"] + overrange.NODES)
    rows = [" ".join(names)]
    samples = int(round((start + frame_time * len(frames)) / step))
    for index in range(samples):
        time = index * step
        frame = min(max(int((time - start) / frame_time), 0), len(frames) - 1)
        x, code = frames[frame]
        position = time - start - frame * frame_time
        valid = high if time >= start and 1.7e-6 <= position < 1.9e-6 else 0.0
        bits = [high if code >> bit & 1 else 0.0 for bit in range(7, -1, -1)]
        nodes = []
        for name in overrange.NODES:
            level = 1.2
            for node, rise, width, height in bumps:
                if node != name:
                    continue
                top = high + height
                if rise <= time < rise + 10e-9:
                    level = 1.2 + (top - 1.2) * (time - rise) / 10e-9
                elif rise + 10e-9 <= time <= rise + 10e-9 + width:
                    level = top
                elif rise + 10e-9 + width < time < rise + 20e-9 + width:
                    level = top - (top - 1.2) * (time - rise - 10e-9 - width) / 10e-9
            nodes.append(level)
        rows.append(" ".join(f"{value:.9g}" for value in [time, x, valid] + bits + [high] + nodes))
    return "\n".join(rows) + "\n"


def run_main(tmp_path, monkeypatch, text):
    (tmp_path / "overrange_wave.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return overrange.main()


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_known_codes_and_excursion(tmp_path, monkeypatch, capsys):
    text = table_text(FRAMES, bumps=[("node_a_n", 3.7e-6, 50e-9, 0.2)])
    assert run_main(tmp_path, monkeypatch, text) == 0
    values = figures(capsys.readouterr().out)
    assert values["code_f01"] == 255 and values["ideal_f01"] == 255
    assert values["code_f02"] == 8 and values["ideal_f02"] == 8
    assert values["code_f03"] == 0 and values["code_f04"] == 248
    assert values["code_err_lsb"] == 0
    assert values["input_peak_over_vdd_mv"] == pytest.approx(200.0, abs=0.5)
    # 50 ns at the top and two 10 ns ramps from 1.2 V cross 1.8 V three quarters up
    assert values["input_above_vdd_ns"] == pytest.approx(50 + 2 * 2.5, abs=0.5)
    assert values["peak_over_vdd_mv_iinp"] == pytest.approx(-600.0, abs=0.5)


def test_recovery_error_in_both_orders(tmp_path, monkeypatch, capsys):
    for frames, worst in [
        ([(24.0, 255), (-14.9688, 11), (-24.0, 0), (15.0312, 247)], 3),
        ([(24.0, 255), (-14.9688, 9), (-24.0, 0), (15.0312, 244)], 4),
    ]:
        assert run_main(tmp_path, monkeypatch, table_text(frames)) == 0
        values = figures(capsys.readouterr().out)
        assert values["code_err_lsb"] == worst


def test_over_range_codes_are_not_judged_with_the_recovery(tmp_path, monkeypatch, capsys):
    frames = [(24.0, 200), (-14.9688, 8), (-24.0, 0), (15.0312, 248)]
    assert run_main(tmp_path, monkeypatch, table_text(frames)) == 0
    values = figures(capsys.readouterr().out)
    assert values["code_err_lsb"] == 0
    assert values["over_code_err_lsb"] == 55


def test_excursion_interpolates_the_crossings():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    peak, above = overrange.excursion(time, [1.7, 1.9, 1.9, 1.7], [1.8] * 4, 0.0)
    assert peak == pytest.approx(0.1)
    assert above == pytest.approx(2.0e-9)


def test_worst_node_in_both_orders(tmp_path, monkeypatch, capsys):
    small = ("node_iinp", 2.0e-6, 20e-9, 0.05)
    large = ("node_b_p", 6.0e-6, 80e-9, 0.15)
    for bumps in ([small, large], [large, small]):
        assert run_main(tmp_path, monkeypatch, table_text(FRAMES, bumps=bumps)) == 0
        values = figures(capsys.readouterr().out)
        assert values["input_peak_over_vdd_mv"] == pytest.approx(150.0, abs=0.5)
        assert values["input_above_vdd_ns"] == pytest.approx(80 + 2 * 10 * 0.15 / 0.75, abs=0.5)
        assert values["peak_over_vdd_mv_iinp"] == pytest.approx(50.0, abs=0.5)


def test_missing_recovery_conversion_fails(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, table_text(FRAMES[:3])) == 1
    assert "expected 4" in capsys.readouterr().err


def test_frames_out_of_order_fail(tmp_path, monkeypatch, capsys):
    frames = [(-14.9688, 8), (24.0, 255), (-24.0, 0), (15.0312, 248)]
    assert run_main(tmp_path, monkeypatch, table_text(frames)) == 1
    assert "not over range" in capsys.readouterr().err


def test_missing_node_column_fails(tmp_path, monkeypatch, capsys):
    text = table_text(FRAMES).replace("node_b_p", "node_other", 1)
    assert run_main(tmp_path, monkeypatch, text) == 1
    assert "node_b_p" in capsys.readouterr().err


def test_garbled_line_and_missing_file_fail(tmp_path, monkeypatch):
    lines = table_text(FRAMES).splitlines()
    lines[7] = lines[7].replace(lines[7].split()[-1], "1.2?", 1)
    assert run_main(tmp_path, monkeypatch, "\n".join(lines)) == 1
    (tmp_path / "overrange_wave.txt").unlink()
    assert overrange.main() == 1
