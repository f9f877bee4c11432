"""DNL yield summary of tools/yield.py: known counts, worst in either order, missing inputs."""

import importlib.util
import pathlib

import numpy as np
import pytest

from kokiva.conv_codes import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("yield_tool", ROOT / "tools/yield.py")
yield_tool = importlib.util.module_from_spec(spec)
spec.loader.exec_module(yield_tool)


def test_summary_counts_dnl_and_missing_codes():
    worst = [0.3, -0.8, 0.5, 0.74, 0.2]
    missing = [0, 0, 2, 0, 0]
    for order in (slice(None), slice(None, None, -1)):
        result = yield_tool.summary(worst[order], missing[order])
        assert result["yield_pct"] == pytest.approx(60.0)
        assert result["failing"] == 2
        assert result["missing_converters"] == 1
        assert result["worst_lsb"] == pytest.approx(0.8)
    values = np.abs(worst)
    assert result["mean_3sigma_lsb"] == pytest.approx(values.mean() + 3 * values.std(ddof=1))


@pytest.mark.parametrize("worst, missing", [([0.1], [0]), ([0.1, 0.2], [0]), ([0.1, float("nan")], [0, 0])])
def test_summary_of_too_few_or_broken_figures_fails(worst, missing):
    with pytest.raises(MeasurementError):
        yield_tool.summary(worst, missing)


def test_bench_folder_without_the_bench_files_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_params.txt").write_text("gain_a = 1\n")
    with pytest.raises(MeasurementError):
        yield_tool.bench_folder(tmp_path, "tt")
