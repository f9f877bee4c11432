import pytest

from kokiva import conv_codes
from kokiva.conv_codes import MeasurementError


def test_ideal_code_known_answers():
    assert conv_codes.ideal_code(0.0) == 128
    assert conv_codes.ideal_code(10.0) == 208
    assert conv_codes.ideal_code(-10.0) == 48
    assert conv_codes.ideal_code(-15.0) == 8
    # transitions sit 1/4 LSB (31.25 nA) early
    assert conv_codes.ideal_code(-0.030) == 128
    assert conv_codes.ideal_code(-0.032) == 127
    assert conv_codes.ideal_code(16.0) == 255
    assert conv_codes.ideal_code(-16.5) == 0


def table_text(frames, high=1.8, step=10e-9, frame_time=2e-6):
    """A wrdata-style table with one valid pulse per frame and the code held on the bits."""
    names = ["time", "v(vx)", "v(valid)"] + [f"v(code{bit})" for bit in range(7, -1, -1)]
    rows = [" ".join(names)]
    samples = int(round(frame_time * len(frames) / step))
    for index in range(samples):
        time = index * step
        frame = min(int(time / frame_time), len(frames) - 1)
        x, code = frames[frame]
        position = time - frame * frame_time
        valid = high if 1.8e-6 <= position < 2.0e-6 else 0.0
        bits = [high if code >> bit & 1 else 0.0 for bit in range(7, -1, -1)]
        rows.append(" ".join(f"{value:.6g}" for value in [time, x, valid] + bits))
    return "\n".join(rows) + "\n"


def test_conversions_decode_codes_and_inputs():
    frames = [(-14.9688, 8), (3.0312, 153), (15.0312, 255)]
    pairs = conv_codes.conversions(conv_codes.read_table(table_text(frames)))
    assert [code for _, code in pairs] == [8, 153, 255]
    assert [round(x, 4) for x, _ in pairs] == [-14.9688, 3.0312, 15.0312]


def test_worst_error_in_both_orders():
    small = (1.0312, 137)   # ideal 136
    large = (9.0312, 197)   # ideal 200
    assert conv_codes.worst_error([small, large]) == 3
    assert conv_codes.worst_error([large, small]) == 3


def test_steering_margin_picks_the_worst_in_both_orders():
    measures = {name: 0.0 for pair in conv_codes.STEERING_PAIRS for name in pair}
    measures.update(sa_fall_0=100e-9, ina_fall_0=103e-9, drva_rise_1=102e-9)
    measures.update(sb_fall_1=300e-9, drva_fall_1=304e-9, tob_fall_1=301e-9, drvb_rise_1=303e-9)
    measures.update(sa_fall_2=500e-9, toa_fall_2=502.5e-9, drvb_fall_2=505e-9)
    assert conv_codes.steering_margin_ns(measures) == pytest.approx(1.0)
    measures.update(tob_fall_1=305e-9, ina_fall_0=100.5e-9)
    assert conv_codes.steering_margin_ns(measures) == pytest.approx(0.5)
    measures.update(drvb_fall_2=499e-9)
    assert conv_codes.steering_margin_ns(measures) == pytest.approx(-1.0)


def test_read_measures_from_a_log():
    log = "sa_fall_0           =  1.400500e-06\nnoise line\nina_fall_0 = 1.4025e-06 targ= 1\n"
    values = conv_codes.read_measures(log)
    assert values["sa_fall_0"] == pytest.approx(1.4005e-6)
    assert values["ina_fall_0"] == pytest.approx(1.4025e-6)


def test_missing_column_fails():
    text = table_text([(0.0, 128)]).replace("v(code3)", "v(other)")
    with pytest.raises(MeasurementError, match="code3"):
        conv_codes.read_table(text)


def test_garbled_line_fails():
    text = table_text([(0.0, 128)])
    lines = text.splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "nan?x")
    with pytest.raises(MeasurementError):
        conv_codes.read_table("\n".join(lines))


def test_empty_file_and_no_pulse_fail():
    with pytest.raises(MeasurementError):
        conv_codes.read_table("")
    with pytest.raises(MeasurementError):
        conv_codes.worst_error([])


def test_missing_edge_measure_fails():
    with pytest.raises(MeasurementError, match="tob_fall_1"):
        conv_codes.steering_margin_ns({"sa_fall_0": 1e-6})


def test_main_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert conv_codes.main() == 1


def test_main_fails_on_a_short_run(tmp_path, monkeypatch, capsys):
    (tmp_path / "conv_codes.txt").write_text(table_text([(0.0, 128), (10.0, 208)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert conv_codes.main() == 1
    assert "expected 16" in capsys.readouterr().err


def test_main_judges_the_first_frame(tmp_path, monkeypatch, capsys):
    frames = [((code + 0.25) / 8 - 16, code) for code in range(8, 256, 16)]
    frames[0] = (frames[0][0], 3)
    (tmp_path / "conv_codes.txt").write_text(table_text(frames))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert conv_codes.main() == 0
    output = capsys.readouterr().out
    assert "code_f01 = 3" in output
    assert "ideal_f01 = 8" in output
    assert "code_err_lsb = 5" in output


def test_main_fails_on_an_extra_frame(tmp_path, monkeypatch, capsys):
    frames = [(-14.9688, 8)] + [((code + 0.25) / 8 - 16, code) for code in range(8, 256, 16)]
    (tmp_path / "conv_codes.txt").write_text(table_text(frames))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert conv_codes.main() == 1
    assert "found 17" in capsys.readouterr().err
