"""Real-number model in Icarus: ideal conversion, its parameter file, and a gain slip in a cell."""

import pathlib
import re
import subprocess

import numpy as np
import pytest

from kokiva.conv_codes import MeasurementError, ideal_code
from kokiva.linearity import code_density
from kokiva.model import (APERTURE_FROM_S, APERTURE_SPAN_UA, APERTURE_TO_S, FRAME_S, MODEL_SOURCES, FitError,
                          aperture_frame, aperture_ns, converter_figures, crossing, deviation_covariance, monte_carlo_cases,
                          number, ramp_inputs, read_samples, run_model, sample_figures, sample_header, sigmas,
                          write_samples)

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


# mismatch samples

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/parameters_fet_tt.spice
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.8
"""


def test_sample_header_switches_mismatch_on_with_its_seed():
    text = sample_header(HEADER, 17)
    assert ".param MC_MM_SWITCH=1" in text.splitlines()
    assert ".option seed=17 reltol=1e-4" in text.splitlines()
    assert ".param MC_PR_SWITCH=0" in text.splitlines()


@pytest.mark.parametrize("broken", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                    HEADER.replace("seed=1 ", ""),
                                    HEADER + ".param MC_MM_SWITCH=0\n"])
def test_sample_header_without_its_lines_fails(broken):
    with pytest.raises(MeasurementError):
        sample_header(broken, 3)


def test_number_reads_one_finite_value():
    assert number("a = 1\nheld = -2.5e-1\n", "held") == -0.25


@pytest.mark.parametrize("log", ["", "held = 1\nheld = 2\n", "held = 1.2.3\n", "held = nan\n",
                                 "held = $&held\n", "held =\n"])
def test_number_missing_or_garbled_fails(log):
    with pytest.raises(MeasurementError):
        number(log, "held")


def line_points(xs, threshold=3.7, slope=-0.06, gain=1.01, offset=0.1):
    return [(x, slope * (x - threshold), gain * 2 * x + offset) for x in xs]


def test_crossing_of_a_line_in_either_order():
    points = line_points([3.0, 5.0, 3.69])
    for ordered in (points, points[::-1]):
        x, held = crossing(ordered)
        assert x == pytest.approx(3.7)
        assert held == pytest.approx(1.01 * 2 * 3.7 + 0.1)


def test_crossing_outside_the_window_extrapolates():
    x, _ = crossing(line_points([3.0, 5.0], threshold=5.4))
    assert x == pytest.approx(5.4)


def test_crossing_of_a_flat_output_fails():
    with pytest.raises(MeasurementError):
        crossing([(3.0, 0.01, 6.0), (5.0, 0.01, 10.0)])


def sample_log(gain=1.01, offset=0.2, high=3.8, low=-4.3):
    held = {"m16": -32 * gain + offset, "zero": offset, "p16": 32 * gain + offset}
    lines = [f"{name}_held = {value:.9g}" for name, value in held.items()]
    for comparator, threshold, xs in (("hi", high, (3.0, 5.0)), ("lo", low, (-5.0, -3.0))):
        x2 = threshold + 0.01
        for step, x in enumerate(list(xs) + [x2]):
            lines += [f"{comparator}{step}_x = {x:.9g}", f"{comparator}{step}_preamp = {-0.06 * (x - threshold):.9g}",
                      f"{comparator}{step}_held = {gain * 2 * x + offset:.9g}"]
    return "\n".join(lines) + "\n"


def test_sample_figures_known_cell_and_thresholds():
    figures = sample_figures(sample_log(gain=1.01, offset=0.2, high=3.8, low=-4.3))
    assert figures["gain_err_pct"] == pytest.approx(1.0)
    assert figures["offset_ua"] == pytest.approx(0.2)
    assert figures["thr_hi_x_ua"] == pytest.approx(3.8)
    assert figures["thr_lo_x_ua"] == pytest.approx(-4.3)
    # the residue at the threshold carries the cell's gain and half its offset
    assert figures["thr_hi_ua"] == pytest.approx(1.01 * 3.8 + 0.1)
    assert figures["thr_lo_ua"] == pytest.approx(1.01 * -4.3 + 0.1)


def test_sample_figures_with_a_missing_or_garbled_figure_fail():
    log = sample_log()
    with pytest.raises(MeasurementError):
        sample_figures(log.replace("lo2_preamp", "lo2_pre"))
    with pytest.raises(MeasurementError):
        sample_figures(re.sub(r"zero_held = \S+", "zero_held = 0.2x", log))


def synthetic_samples(count=40, gain_sigma_pct=0.4, offset_sigma=0.3, seed=5):
    generator = np.random.default_rng(seed)
    samples = []
    for index in range(count):
        gain, offset, high, low = generator.standard_normal(4)
        samples.append({"seed": index + 1, "gain_err_pct": gain_sigma_pct * gain, "offset_ua": offset_sigma * offset,
                        "thr_hi_x_ua": 3.7 + 0.2 * high, "thr_hi_ua": 3.7 + 0.2 * high + offset_sigma * offset / 2,
                        "thr_lo_x_ua": -4.3 + 0.25 * low, "thr_lo_ua": -4.3 + 0.25 * low})
    return samples


def test_covariance_gives_each_sigma_in_its_unit():
    samples = synthetic_samples()
    spread = sigmas(deviation_covariance(samples))
    gains = np.array([sample["gain_err_pct"] for sample in samples]) / 100
    assert spread["gain"] == pytest.approx(gains.std(ddof=1))
    assert 0.002 < spread["gain"] < 0.006
    assert spread["offset_ua"] == pytest.approx(np.std([s["offset_ua"] for s in samples], ddof=1))


def test_too_few_or_identical_samples_fail():
    with pytest.raises(MeasurementError):
        deviation_covariance(synthetic_samples(count=5))
    with pytest.raises(MeasurementError):
        deviation_covariance([dict(synthetic_samples(count=1)[0], seed=k) for k in range(20)])


def test_monte_carlo_draws_keep_sigma_correlation_and_prefix():
    covariance = np.array([[0.004 ** 2, 0.9 * 0.004 * 0.3, 0, 0], [0.9 * 0.004 * 0.3, 0.3 ** 2, 0, 0],
                           [0, 0, 0.2 ** 2, 0], [0, 0, 0, 0.25 ** 2]])
    nominal = {"gain_a": 1.0, "gain_b": 1.0, "offset_a_ua": 0.0, "offset_b_ua": 0.0, "seed": 1}
    many = monte_carlo_cases(nominal, covariance, "tt", count=4000)
    assert many[:100] == monte_carlo_cases(nominal, covariance, "tt")
    gains = np.array([case["gain_a"] - 1 for case in many])
    offsets = np.array([case["offset_a_ua"] for case in many])
    assert gains.std() == pytest.approx(0.004, rel=0.05)
    assert offsets.std() == pytest.approx(0.3, rel=0.05)
    assert np.corrcoef(gains, offsets)[0, 1] == pytest.approx(0.9, abs=0.03)
    assert monte_carlo_cases(nominal, covariance, "ss", count=1)[0] != many[0]


def test_samples_file_round_trip_and_garbled_line_fails(tmp_path):
    samples = synthetic_samples(count=12)
    write_samples(tmp_path / "samples.txt", samples)
    read = read_samples((tmp_path / "samples.txt").read_text())
    assert read[3]["offset_ua"] == pytest.approx(samples[3]["offset_ua"])
    text = (tmp_path / "samples.txt").read_text().replace(f"{samples[4]['seed']:.9g} ", "five ", 1)
    with pytest.raises(MeasurementError):
        read_samples(text)
    with pytest.raises(MeasurementError):
        read_samples("")


def figure(dnl, missing=()):
    return {"dnl_worst": dnl, "missing": list(missing)}


def test_converter_figures_worst_yield_and_missing():
    converters = [figure(0.2), figure(-0.9), figure(0.5, missing=[3]), figure(0.7)]
    for ordered in (converters, converters[::-1]):
        result = converter_figures(ordered)
        assert result["dnl_mc_worst_lsb"] == pytest.approx(0.9)
        assert result["mc_missing_converters"] == 1
        assert result["dnl_yield_pct"] == pytest.approx(50.0)
    worst = np.array([0.2, 0.9, 0.5, 0.7])
    assert result["dnl_mc_3sigma_lsb"] == pytest.approx(worst.mean() + 3 * worst.std(ddof=1))


def test_aperture_takes_the_input_before_the_edge(image, tmp_path):
    inputs = np.linspace(-10.0, 10.0, 41)
    plain = run_model(image, tmp_path, "plain", inputs, {})
    late = run_model(image, tmp_path, "late", inputs, {"aperture_ns": 150.0})
    assert list(plain) == [ideal_code(x) for x in inputs]
    # A new input comes 100 ns before cycle 0, so with 150 ns cell A still takes the previous one.
    assert list(late[1:]) == list(plain[:-1])


def test_aperture_from_a_known_ramp_frame():
    polynomial = [0.0, 0.0, 1.01, 0.05]
    start_ns = (aperture_frame() * FRAME_S + APERTURE_FROM_S) * 1e9
    rate = 2 * APERTURE_SPAN_UA / ((APERTURE_TO_S - APERTURE_FROM_S) * 1e9)
    # input -1.6 uA is reached 80 ns into the ramp; the switch edge 20 ns later
    sampled = start_ns + (-1.6 + APERTURE_SPAN_UA) / rate
    held = 1.01 * 2 * -1.6 + 0.05
    assert aperture_ns(held, sampled + 20.0, polynomial) == pytest.approx(20.0)
    assert aperture_ns(held, sampled - 5.0, polynomial) == pytest.approx(-5.0)
    with pytest.raises(FitError):
        aperture_ns(2 * 9.0, sampled, polynomial)
