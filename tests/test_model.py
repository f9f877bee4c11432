"""Real-number model in Icarus: ideal conversion, its parameter file, and a gain slip in a cell."""

import pathlib
import subprocess

import numpy as np
import pytest

from kokiva.conv_codes import MeasurementError, ideal_code
from kokiva.linearity import code_density
from kokiva.model import MODEL_SOURCES, ramp_inputs, run_model

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + [str(ROOT / name) for name in MODEL_SOURCES],
                   check=True)
    return path


def test_ideal_model_converts_exactly(image, tmp_path):
    inputs = np.linspace(-16.5, 16.5, 1001)
    codes = run_model(image, tmp_path, "ideal", inputs, {})
    assert list(codes) == [ideal_code(x) for x in inputs]
    assert ideal_code(10.0) == 208 and ideal_code(-15.0) == 8


def test_gain_slip_in_one_cell_shows_in_dnl(image, tmp_path):
    ideal = code_density(run_model(image, tmp_path, "ideal", ramp_inputs(), {}))
    slipped = code_density(run_model(image, tmp_path, "slipped", ramp_inputs(), {"gain_b": 0.97}))
    assert abs(ideal["dnl_worst"]) < 0.05
    assert abs(slipped["dnl_worst"]) > 0.75


def test_unknown_parameter_fails(image, tmp_path):
    with pytest.raises(MeasurementError):
        run_model(image, tmp_path, "unknown", [0.0], {"gian_a": 1.0})


def test_garbled_parameter_file_fails(image, tmp_path):
    (tmp_path / "inputs.txt").write_text("0 0\n")
    (tmp_path / "params.txt").write_text("gain_a = one\n")
    result = subprocess.run(["vvp", "-n", str(image), "+stimulus=inputs.txt", "+codes=codes.txt",
                             "+params=params.txt"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
