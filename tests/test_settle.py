import pytest

from kokiva import settle
from kokiva.conv_codes import MeasurementError


def current_wave(settle_at, final=8e-6, start=0.0, stop=20e-6, step=5e-9, ripple=0.04, drift=0.0):
    """A branch at half its value until settle_at, then at its final value with ripple inside each cycle.

    drift adds a slope in share of the final value per microsecond, from 10 us on.
    """
    time, values = [], []
    index = 0
    moment = start
    while moment <= stop + step / 2:
        level = final if moment >= settle_at else final * 0.5
        level += final * drift * max(0.0, moment - 10e-6) * 1e6
        values.append(level * (1 + (ripple if index % 2 else -ripple)))
        time.append(moment)
        index += 1
        moment = start + index * step
    return time, values


def columns_with(*waves, names=None):
    names = names or [f"current_{k}" for k in range(len(waves))]
    time = waves[0][0]
    # one conversion after the ramp, code 168
    pulse = [1.8 if 12.0e-6 <= moment < 12.2e-6 else 0.0 for moment in time]
    columns = {"time": time, "vx": [5.0312] * len(time), "valid": pulse}
    for bit in range(8):
        columns[f"code{bit}"] = pulse if bit in (7, 5, 3) else [0.0] * len(time)
    for name, (_, values) in zip(names, waves):
        columns[name] = values
    return columns


def test_settle_time_known_answer():
    settled, final, _ = settle.settling(columns_with(current_wave(12.0e-6)), "current_0")
    assert settled == pytest.approx(2.0e-6, abs=0.21e-6)
    assert final == pytest.approx(8e-6, rel=1e-3)


def test_ripple_inside_a_cycle_is_not_unsettled():
    settled, _, _ = settle.settling(columns_with(current_wave(9.0e-6, ripple=0.3)), "current_0")
    assert settled == 0.0


def test_a_pattern_that_repeats_each_frame_is_settled():
    time, values = current_wave(9.0e-6, ripple=0.0)
    pattern = [0.0, 0.03, -0.03, 0.03, -0.03, 0.0, 0.0, 0.02, 0.0, -0.02]
    values = [value * (1 + pattern[int(moment / 200e-9 + 1e-9) % 10]) for moment, value in zip(time, values)]
    settled, final, _ = settle.settling(columns_with((time, values)), "current_0")
    assert settled == 0.0
    assert final == pytest.approx(8e-6, rel=1e-3)


def test_pattern_that_breaks_is_unsettled():
    time, values = current_wave(9.0e-6, ripple=0.0)
    values = [value * (1.03 if int(moment / 200e-9 + 1e-9) % 10 == 3 and moment < 13e-6 else 1.0)
              for moment, value in zip(time, values)]
    settled, _, _ = settle.settling(columns_with((time, values)), "current_0")
    assert settled == pytest.approx(2.8e-6, abs=1e-9)


def test_either_digit_path_of_the_window_is_settled():
    # cycles 1 to 3 of the frame move by 1.3 % and -0.65 % in every frame but the last, as at ff
    time, values = current_wave(9.0e-6, ripple=0.0)
    shift = {1: 0.013, 2: -0.0065, 3: -0.0065}
    values = [value * (1 + (shift.get(int(moment / 200e-9 + 1e-9) % 10, 0.0) if moment < 18e-6 else 0.0))
              for moment, value in zip(time, values)]
    settled, _, _ = settle.settling(columns_with((time, values)), "current_0")
    assert settled == 0.0
    values = [value * (1.03 if abs(moment - 12.3e-6) < 0.1e-6 else 1.0) for moment, value in zip(time, values)]
    settled, _, _ = settle.settling(columns_with((time, values)), "current_0")
    assert settled == pytest.approx(2.4e-6, abs=1e-9)


def test_short_glitch_counts_with_its_charge():
    # 1 ns at eleven times the level inside a 200 ns cycle lifts its mean by 5 %
    time = [0.0, 100e-9, 100e-9 + 1e-12, 101e-9, 101e-9 + 1e-12, 400e-9]
    values = [1.0, 1.0, 11.0, 11.0, 1.0, 1.0]
    means = settle.cycle_means(time, values)
    assert [round(value, 4) for _, value in means] == [1.05, 1.0]


def test_a_line_ten_percent_low_is_unsettled():
    time, values = current_wave(0.0)
    values = [value * (0.9 if moment < 13e-6 else 1.0) for moment, value in zip(time, values)]
    settled, _, _ = settle.settling(columns_with((time, values)), "current_0")
    assert settled == pytest.approx(3.0e-6, abs=0.21e-6)


def test_negative_branch_settles_like_a_positive_one():
    time, values = current_wave(12.0e-6, final=-32e-6)
    settled, final, _ = settle.settling(columns_with((time, values)), "current_0")
    assert settled == pytest.approx(2.0e-6, abs=0.21e-6)
    assert final == pytest.approx(-32e-6, rel=1e-3)


def test_drifting_window_fails():
    # 0.1 % a microsecond moves the frame means 0.2 % apart
    with pytest.raises(MeasurementError, match="not flat"):
        settle.settling(columns_with(current_wave(11e-6, drift=0.001)), "current_0")


def test_slow_drift_inside_the_flatness_passes():
    settled, _, _ = settle.settling(columns_with(current_wave(11e-6, drift=0.0002)), "current_0")
    assert settled == pytest.approx(1.0e-6, abs=0.21e-6)


def test_window_too_early_fails():
    with pytest.raises(MeasurementError):
        settle.settling(columns_with(current_wave(11e-6, stop=14e-6)), "current_0")


def test_worst_of_two_branches_in_both_orders():
    early, late = current_wave(11e-6), current_wave(14e-6)
    for waves in ((early, late), (late, early)):
        lines, figures, judged = settle.judge(columns_with(*waves))
        assert judged
        assert figures["conversions_after_ramp"] == "1" and figures["code_err_lsb"] == "0"
        assert float(figures["settle_us"]) == pytest.approx(4.0, abs=0.21)


def test_judge_withholds_settle_when_one_window_drifts():
    lines, figures, judged = settle.judge(columns_with(current_wave(11e-6), current_wave(11e-6, drift=0.001)))
    assert not judged
    assert "settle_us" not in figures
    assert any("not flat" in line for line in lines)


def test_judge_needs_current_columns():
    time, values = current_wave(11e-6)
    with pytest.raises(MeasurementError):
        settle.judge(columns_with((time, values), names=["node_line"]))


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
        settle.final_values([])


CELL = """\
.subckt kok_mem vdd vss inp inn ibias
X1 vdd ibias jp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2
X2 inp vcp jp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1
X3 jn vcp inn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1
X4 jn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2
C1 jp vss 1f
X5 jp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
"""


def test_branch_probe_moves_the_cascode_terminal_in_either_order():
    text = settle.insert_branch_probes(CELL, {"kok_mem": (("jp", ("vcp",)), ("jn", ("vcp",)))})
    lines = text.splitlines()
    assert "X2 inp vcp jp_brk vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1" in lines
    assert "X3 jn_brk vcp inn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1" in lines
    assert "X1 vdd ibias jp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2" in lines
    assert "C1 jp vss 1f" in lines and "X5 jp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in lines
    assert lines.index("vprb_jp jp jp_brk 0") < lines.index(".ends")


@pytest.mark.parametrize("probes", [
    {"kok_mdac": (("nsnk", ("vcn",)),)},
    {"kok_mem": (("jq", ("vcp",)),)},
    {"kok_mem": (("jp", ("va",)),)},
])
def test_branch_probe_without_its_device_fails(probes):
    with pytest.raises(MeasurementError):
        settle.insert_branch_probes(CELL, probes)


TOP = """\
.subckt kokiva vdd vss iref
xbias vdd vss iref ib_mema ib_memb kok_bias
xmema vdd vss ib_mema kok_mem
+ s_a
.ends
"""


def test_line_probe_sits_on_the_tree_side():
    lines = settle.insert_line_probes(TOP, "xbias", ("ib_mema", "ib_memb")).splitlines()
    assert "xbias vdd vss iref ib_mema_tree ib_memb_tree kok_bias" in lines
    assert "vprb_ib_mema ib_mema ib_mema_tree 0" in lines
    assert "xmema vdd vss ib_mema kok_mem s_a" in lines


@pytest.mark.parametrize("instance, nets", [("xbias", ("ib_cmp",)), ("xtree", ("ib_mema",))])
def test_line_probe_without_its_net_fails(instance, nets):
    with pytest.raises(MeasurementError):
        settle.insert_line_probes(TOP, instance, nets)


def test_main_fails_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settle.main() == 1
