import math

import pytest

from kokiva import aperture
from kokiva.conv_codes import MeasurementError, ideal_code

HIGH = 1.8
FRAME = 2e-6
CYCLE = 200e-9
FIRST_FRAME = 1.6e-6
TONE = 218.75e3
AMPLITUDE = 15.5


def tone(moment):
    return AMPLITUDE * math.sin(2 * math.pi * TONE * moment + 0.3)


def switch_level(moment):
    """s_a: high in cycles 8, 9 and 0, low for a 5 ns blank after every clock edge."""
    position = (moment - FIRST_FRAME) % FRAME
    cycle = int(position // CYCLE)
    into_cycle = position - cycle * CYCLE
    return HIGH if cycle in (0, 8, 9) and into_cycle >= 5e-9 else 0.0


def steering_level(moment):
    """ina: high in cycle 0 of every frame, 2 ns behind the clock edges."""
    position = (moment - FIRST_FRAME - 2e-9) % FRAME
    return HIGH if moment >= FIRST_FRAME and position < CYCLE else 0.0


def edges_table(frames=16, step=1e-9):
    stop = FIRST_FRAME + frames * FRAME + 200e-9
    count = int(round(stop / step))
    times = [k * step for k in range(count)]
    return {
        "time": times,
        "vx": [tone(moment) for moment in times],
        "xdut.s_a": [switch_level(moment) for moment in times],
        "xdut.ina": [steering_level(moment) for moment in times],
    }


def codes_table(delay, frames=16, step=10e-9):
    """valid high from cycle 9.5 of each frame for one cycle, the code the input gave delay before the edge."""
    codes = [ideal_code(tone(FIRST_FRAME + k * FRAME + CYCLE - delay)) for k in range(frames)]
    stop = FIRST_FRAME + frames * FRAME + 200e-9
    count = int(round(stop / step))
    columns = {"time": [], "vx": [], "valid": []}
    columns.update({f"code{bit}": [] for bit in range(8)})
    for k in range(count):
        moment = k * step
        position = moment - FIRST_FRAME - 1.9e-6
        frame = math.floor(position / FRAME + 1e-9)
        code = codes[frame] if 0 <= frame < frames else 0
        columns["time"].append(moment)
        columns["vx"].append(tone(moment))
        columns["valid"].append(HIGH if 0 <= frame < frames and position - frame * FRAME < CYCLE else 0.0)
        for bit in range(8):
            columns[f"code{bit}"].append(HIGH if code >> bit & 1 else 0.0)
    return columns, codes


@pytest.fixture(scope="module")
def edges():
    return edges_table()


def test_edges_are_the_switch_falls_before_steering(edges):
    found = aperture.sampling_edges(edges, HIGH / 2)
    assert len(found) == 16
    assert found[0] == pytest.approx(FIRST_FRAME + CYCLE, abs=1e-9)
    assert found[5] - found[4] == pytest.approx(FRAME, abs=1e-9)


def test_known_delay_comes_back(edges):
    columns, _ = codes_table(20e-9)
    figures = aperture.measure(edges, columns, HIGH / 2)
    assert figures["aperture_ns"] == pytest.approx(20.0, abs=2.0)
    assert figures["tone_code_err_lsb"] <= 1
    assert figures["edge_code_err_lsb"] >= 2


def test_wrong_sign_of_delay_is_not_taken(edges):
    columns, _ = codes_table(-20e-9)
    figures = aperture.measure(edges, columns, HIGH / 2)
    assert figures["aperture_ns"] == pytest.approx(-20.0, abs=2.0)


def test_codes_pair_with_their_own_frame(edges):
    columns, codes = codes_table(20e-9)
    pairs = aperture.pair_frames(aperture.sampling_edges(edges, HIGH / 2), aperture.codes_with_times(columns))
    assert [code for _, code in pairs] == codes


def test_delay_outside_the_scan_fails(edges):
    columns, _ = codes_table(400e-9)
    with pytest.raises(MeasurementError):
        aperture.measure(edges, columns, HIGH / 2)


def test_worst_error_in_both_orders():
    time = [0.0, 1.0, 2.0, 3.0]
    vx = [0.0, 0.0, 10.0, 10.0]          # ideal 128 before 1 s, 208 after 2 s
    near, far = (0.5, 129), (2.5, 205)
    assert aperture.worst_error(time, vx, [near, far], 0.0) == 3
    assert aperture.worst_error(time, vx, [far, near], 0.0) == 3


def test_missing_conversions_fail(edges):
    columns, _ = codes_table(20e-9, frames=12)
    with pytest.raises(MeasurementError):
        aperture.measure(edges, columns, HIGH / 2)


def test_no_valid_pulse_fails(edges):
    columns, _ = codes_table(20e-9)
    columns["valid"] = [0.0] * len(columns["valid"])
    with pytest.raises(MeasurementError):
        aperture.measure(edges, columns, HIGH / 2)


def test_code_without_a_sampling_edge_fails():
    with pytest.raises(MeasurementError):
        aperture.pair_frames([5e-6], [(2e-6, 100)])
    with pytest.raises(MeasurementError):
        aperture.pair_frames([1e-6], [(1.2e-6, 100)])


def test_missing_switch_column_fails(edges):
    columns, _ = codes_table(20e-9)
    broken = {name: values for name, values in edges.items() if name != "xdut.s_a"}
    with pytest.raises(MeasurementError):
        aperture.measure(broken, columns, HIGH / 2)


@pytest.mark.parametrize("text", [
    "",
    "time v(vx) v(xdut.s_a) v(xdut.ina)\n0 1 2\n",
    "time v(vx) v(xdut.s_a) v(xdut.ina)\n0 1 two 3\n",
    "time v(vx) v(xdut.s_a) v(xdut.ina)\n0 nan 1.8 0\n",
    "time v(vx) v(xdut.ina)\n0 1 0\n1 1 0\n",
])
def test_garbled_table_fails(text):
    with pytest.raises(MeasurementError):
        aperture.read_columns(text, ("time", "vx", "xdut.s_a", "xdut.ina"))


def test_main_fails_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert aperture.main() == 1
