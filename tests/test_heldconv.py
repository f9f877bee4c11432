from pathlib import Path

import pytest

from kokiva import heldconv
from kokiva.conv_codes import MeasurementError, read_table
from kokiva.topshift import body

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
STEP = 0.5e-9
COMMON_IN = 30e-6
COMMON_OUT = -20e-6
# signed error of each cycle's hold in nA, and the differential input sampled in the cycle before it
ERRORS_NA = {1: 40.0, 2: -25.0, 3: 12.5, 4: -60.0, 5: 7.0, 6: -3.0, 7: 90.0}
INPUTS = {cycle: (cycle - 4.5) * 3e-6 for cycle in range(9)}
# what the pins carry outside the windows that count
OTHER_INPUT = 9e-6
DUMPED_OUTPUT = 1e-6
OTHER_OUTPUT = -3e-6


def position(moment):
    """Cycle of frame 1 and the time into it."""
    since = moment - heldconv.frame_start(1)
    cycle = int(since // heldconv.CYCLE_S)
    return cycle, since - cycle * heldconv.CYCLE_S


def clock(moment):
    _, into = position(moment)
    if into < 1e-9:
        return VDD * into / 1e-9
    if into < 100e-9:
        return VDD
    if into < 101e-9:
        return VDD * (101e-9 - into) / 1e-9
    return 0.0


def switch(cell, moment, holds):
    """Open from 1 ns after the edge through a hold, open for the 5 ns blank at every other edge."""
    cycle, into = position(moment)
    if holds.get(cycle) == cell:
        return 0.0 if into >= 1e-9 else VDD
    if into < 5e-9 and (into >= 1e-9 or holds.get(cycle - 1) == cell):
        return 0.0
    return VDD


def drive(cell, moment, holds):
    """The output steering: onto the pins from 45 ns into a hold until 2 ns after its end."""
    cycle, into = position(moment)
    if holds.get(cycle) == cell and cycle not in heldconv.DUMPED and into >= 45e-9:
        return VDD
    if holds.get(cycle - 1) == cell and cycle - 1 not in heldconv.DUMPED and into < 2e-9:
        return VDD
    return 0.0


def pins(cell, moment, holds):
    """(inp, inn, outp, outn) of a cell: its input while it samples, the held output near the end
    of a hold and something else everywhere else."""
    cycle, into = position(moment)
    sampling = holds.get(cycle + 1) == cell
    entry = INPUTS.get(cycle, 0.0) if sampling else OTHER_INPUT
    if holds.get(cycle) == cell and cycle in heldconv.DUMPED:
        output = 0.0
    elif holds.get(cycle) == cell:
        late = into >= heldconv.CYCLE_S - 20e-9
        output = 2 * INPUTS[cycle - 1] + ERRORS_NA[cycle] * 1e-9 if late else DUMPED_OUTPUT
    else:
        output = OTHER_OUTPUT
    return COMMON_IN + entry, COMMON_IN - entry, COMMON_OUT + output, COMMON_OUT - output


def wave(holds=None, stop=None, edit=None):
    """A wrdata table of frame 1, from just before its first edge to just after its tenth."""
    holds = holds or heldconv.HOLDS
    start = heldconv.frame_start(1) - 20e-9
    stop = stop or heldconv.frame_start(1) + 9 * heldconv.CYCLE_S + 20e-9
    names = ["time", "v(vdd)", "v(clk)", "v(xdut.s_a)", "v(xdut.s_b)", "v(xdut.drv_a)", "v(xdut.drv_b)",
             "v(vx)", "v(valid)"] + [
        f"v(code{bit})" for bit in range(7, -1, -1)] + [
        f"{cell}_{pin}" for cell in heldconv.CELLS for pin in heldconv.PINS]
    lines = [" ".join(names)]
    for index in range(int((stop - start) / STEP) + 1):
        moment = start + index * STEP
        values = {"s_a": switch("a", moment, holds), "s_b": switch("b", moment, holds),
                  "drv_a": drive("a", moment, holds), "drv_b": drive("b", moment, holds)}
        if edit:
            edit(moment, values)
        row = [moment, VDD, clock(moment), values["s_a"], values["s_b"], values["drv_a"], values["drv_b"],
               5.3, 0.0] + [0.0] * 8
        row += list(pins("a", moment, holds)) + list(pins("b", moment, holds))
        lines.append(" ".join(f"{value:.12g}" for value in row))
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def columns():
    return read_table(wave())


# held output against twice the input

def test_known_errors(columns):
    rows = heldconv.holds(columns, [1])
    assert [(row["cycle"], row["cell"]) for row in rows] == sorted(heldconv.HOLDS.items())
    for row in rows:
        assert row["input_ua"] == pytest.approx(INPUTS[row["cycle"] - 1] * 1e6, abs=1e-6)
        if row["cycle"] in heldconv.DUMPED:
            assert row["held_ua"] is None and row["error_na"] is None
            continue
        assert row["held_ua"] == pytest.approx(2 * row["input_ua"] + ERRORS_NA[row["cycle"]] / 1000, abs=1e-6)
        assert row["error_na"] == pytest.approx(ERRORS_NA[row["cycle"]], abs=0.01)
        assert row["opened_s"] - heldconv.frame_start(1) - row["cycle"] * heldconv.CYCLE_S == pytest.approx(
            1.0e-9, abs=0.5e-9)


def test_figures_from_known_errors(columns):
    rows = heldconv.holds(columns, [1])
    assert heldconv.worst(rows) == pytest.approx(90.0, abs=0.01)
    assert heldconv.worst(rows, "a") == pytest.approx(90.0, abs=0.01)
    assert heldconv.worst(rows, "b") == pytest.approx(60.0, abs=0.01)


def test_window_mean_known_answer():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 2.0, 0.0]
    assert heldconv.window_mean(times, values, 0.5, 2.5) == pytest.approx(1.75)
    assert heldconv.window_mean(times, values, 1.0, 2.0) == pytest.approx(2.0)


def test_crossings_one_direction():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 2.0, 0.0, 2.0, 2.0]
    assert heldconv.crossings(times, values, 1.0, rising=True) == pytest.approx([0.5, 2.5])
    assert heldconv.crossings(times, values, 1.0, rising=False) == pytest.approx([1.5])


# worst

@pytest.mark.parametrize("errors", [[10.0, -30.0], [-30.0, 10.0]])
def test_worst_in_either_order(errors):
    rows = [{"cell": "a", "error_na": error} for error in errors] + [{"cell": "b", "error_na": None}]
    assert heldconv.worst(rows) == 30.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_cell(order):
    rows = [{"cell": "a", "error_na": 5.0}, {"cell": "b", "error_na": -50.0},
            {"cell": "a", "error_na": -7.0}, {"cell": "b", "error_na": 20.0}][::order]
    assert heldconv.worst(rows, "a") == 7.0
    assert heldconv.worst(rows, "b") == 50.0
    assert heldconv.worst(rows) == 50.0


def test_worst_of_nothing_raises():
    with pytest.raises(MeasurementError):
        heldconv.worst([])
    with pytest.raises(MeasurementError):
        heldconv.worst([{"cell": "a", "error_na": 1.0}], "b")
    with pytest.raises(MeasurementError):
        heldconv.worst([{"cell": "b", "error_na": None}], "b")


# edges and inputs that must not give a figure

def test_cells_swapped_raise():
    swapped = {cycle: "b" if cell == "a" else "a" for cycle, cell in heldconv.HOLDS.items()}
    with pytest.raises(MeasurementError, match="cycle 1, cell a"):
        heldconv.holds(read_table(wave(holds=swapped)), [1])


def test_switch_that_never_opens_raises():
    def stuck(moment, values):
        cycle, _ = position(moment)
        if cycle in (3, 4):
            values["s_a"] = VDD
    with pytest.raises(MeasurementError, match="cycle 3, cell a: the switch does not open"):
        heldconv.holds(read_table(wave(edit=stuck)), [1])


def test_switch_that_closes_inside_its_hold_raises():
    def early(moment, values):
        cycle, into = position(moment)
        if cycle == 4 and into > 100e-9:
            values["s_b"] = VDD
    with pytest.raises(MeasurementError, match="cycle 4, cell b: the switch closes"):
        heldconv.holds(read_table(wave(edit=early)), [1])


def test_switch_open_in_the_input_window_raises():
    def late(moment, values):
        cycle, into = position(moment)
        if cycle == 4 and into > 196e-9:
            values["s_a"] = 0.0
    with pytest.raises(MeasurementError, match="cycle 5, cell a: the switch is not closed"):
        heldconv.holds(read_table(wave(edit=late)), [1])


def test_hold_left_in_its_dump_raises():
    def dumped(moment, values):
        cycle, _ = position(moment)
        if cycle == 6:
            values["drv_b"] = 0.0
    with pytest.raises(MeasurementError, match="cycle 6, cell b: the held output goes to its dump"):
        heldconv.holds(read_table(wave(edit=dumped)), [1])


def test_last_hold_on_the_pins_raises():
    def driven(moment, values):
        cycle, _ = position(moment)
        if cycle == 8:
            values["drv_b"] = VDD
    with pytest.raises(MeasurementError, match="cycle 8, cell b: the held output goes to its pins"):
        heldconv.holds(read_table(wave(edit=driven)), [1])


def test_steering_that_moves_in_the_window_raises():
    def late(moment, values):
        cycle, into = position(moment)
        if cycle == 3 and into > 196e-9:
            values["drv_a"] = 0.0
    with pytest.raises(MeasurementError, match="cycle 3, cell a: the output steering changes"):
        heldconv.holds(read_table(wave(edit=late)), [1])


def test_run_that_ends_early_raises():
    text = wave(stop=heldconv.frame_start(1) + 8.5 * heldconv.CYCLE_S)
    with pytest.raises(MeasurementError, match="clock edge"):
        heldconv.holds(read_table(text), [1])


def test_missing_column_raises(columns):
    partial = {name: values for name, values in columns.items() if name != "b_outn"}
    with pytest.raises(MeasurementError, match="b_outn"):
        heldconv.holds(partial, [1])


def test_garbled_table_raises():
    lines = wave(stop=heldconv.frame_start(1) + 100e-9).splitlines()
    lines[40] = lines[40].replace(" ", " nan? ", 1)
    with pytest.raises(MeasurementError):
        heldconv.holds(read_table("\n".join(lines)), [1])


def test_window_outside_the_run_raises():
    with pytest.raises(MeasurementError):
        heldconv.window_mean([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)
    with pytest.raises(MeasurementError):
        heldconv.window_mean([], [], 0.0, 1.0)


# deck

TOP = """.subckt kokiva vdd vss a_p a_n b_p b_n
xmema vdd vss a_p a_n b_n b_p cpa_p cpa_n ib_mema s_a sb_a drv_a drvb_a pd pdb kok_mem
xmemb vdd vss b_p b_n a_n a_p cpb_p cpb_n ib_memb s_b sb_b drv_b drvb_b pd pdb kok_mem
.ends
"""
PORTS = "vdd vss inp inn outp outn cpp cpn ibias s sb drv drvb pd pdb".split()


def test_probes_in_series_with_each_pin():
    text = heldconv.insert_pin_probes(TOP, {"xmema", "xmemb"}, PORTS)
    lines = text.splitlines()
    assert ("xmema vdd vss xmema_inp xmema_inn xmema_outp xmema_outn cpa_p cpa_n ib_mema s_a sb_a drv_a"
            " drvb_a pd pdb kok_mem") in lines
    for probe in ("vxmema_inp a_p xmema_inp 0", "vxmema_outp b_n xmema_outp 0",
                  "vxmemb_inn b_n xmemb_inn 0", "vxmemb_outn a_p xmemb_outn 0"):
        assert probe in lines
    assert len([line for line in lines if line.startswith("v")]) == 8


def test_probes_on_a_missing_or_doubled_instance_raise():
    with pytest.raises(MeasurementError):
        heldconv.insert_pin_probes(TOP.replace("xmemb", "xother"), {"xmema", "xmemb"}, PORTS)
    with pytest.raises(MeasurementError):
        heldconv.insert_pin_probes(TOP.replace("xmemb", "xmema"), {"xmema", "xmemb"}, PORTS)
    with pytest.raises(MeasurementError):
        heldconv.insert_pin_probes(TOP.replace(" pd pdb kok_mem", " pd kok_mem"), {"xmema", "xmemb"}, PORTS)


def test_kok_mem_ports():
    netlist = ".subckt kok_cmp a b\n.ends\n.subckt kok_mem vdd vss inp inn\n+ outp outn\n.ends\n"
    assert heldconv.kok_mem_ports(netlist) == ["vdd", "vss", "inp", "inn", "outp", "outn"]
    with pytest.raises(MeasurementError):
        heldconv.kok_mem_ports(".subckt kok_cmp a b\n.ends\n")


def test_inputs_step_a_lead_before_their_frames():
    source = heldconv.input_source((5.3, -15.6))
    values = [float(field) for field in source.split("(")[1].rstrip(")").split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[0] == (0.0, heldconv.WARMUP_UA)
    assert points[2] == pytest.approx((heldconv.frame_start(1) - heldconv.INPUT_LEAD_S + heldconv.INPUT_RAMP_S, 5.3))
    assert points[-1] == pytest.approx((heldconv.frame_start(2) - heldconv.INPUT_LEAD_S + heldconv.INPUT_RAMP_S,
                                        -15.6))


def test_deck_keeps_conv_and_replaces_input_and_control():
    conv = body(ROOT / "benches/conv.sp", ROOT)
    deck = heldconv.converter_deck(conv, heldconv.INPUTS_UA)
    lines = deck.splitlines()
    for kept in ("vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 99n 200n)", "rclk clksrc clk 50", "iref vdd iref 8u",
                 "gxp 0 iinp vx 0 1u", "rmp iinp mid 5meg"):
        assert kept in lines
    assert [line for line in lines if line.startswith("vx ")] == [heldconv.input_source(heldconv.INPUTS_UA)]
    assert lines.count(".control") == 1 and lines[-1] == ".end"
    assert "wrdata heldconv_wave.txt" in deck
    with pytest.raises(MeasurementError):
        heldconv.converter_deck(conv.split(".control")[0], heldconv.INPUTS_UA)
