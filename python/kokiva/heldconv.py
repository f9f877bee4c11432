"""heldconv: the memory cells' held output in the whole converter, read at their pins."""

import bisect
import os
import sys
import time
from pathlib import Path

from kokiva.conv_codes import MeasurementError, read_table
from kokiva.stab import logical_lines
from kokiva.topshift import body, local_top, run_ngspice

INPUTS_UA = (5.3, -15.6, 15.6)
WARMUP_UA = 0.0
FRAME_START_S = 1.6e-6
FRAME_S = 2.0e-6
CYCLE_S = 200e-9
INPUT_LEAD_S = 1.0e-6
INPUT_RAMP_S = 10e-9

# The cell that holds in each cycle of a frame (architecture, Timing)
HOLDS = {1: "a", 2: "b", 3: "a", 4: "b", 5: "a", 6: "b", 7: "a", 8: "b"}
# No cell samples in cycle 8, so B holds r7 into its own dump and its pins carry nothing. That hold is
# listed with its input, and the run must show its drive low.
DUMPED = {8}
CELLS = {"a": "xmema", "b": "xmemb"}
PINS = ("inp", "inn", "outp", "outn")

# windows
# Both readings average 5 ns and end 1 ns before their clock edge. A switch that has not opened
# 10 ns after its clock edge, or closes again before the next one, is not a hold.
WINDOW_S = 5e-9
GUARD_S = 1e-9
OPEN_LIMIT_S = 10e-9
CLOCK_TOLERANCE_S = 5e-9

WAVE_FILE = "heldconv_wave.txt"
TABLE_FILE = "heldconv_holds.txt"


# deck

def kok_mem_ports(netlist_text):
    """Port names of kok_mem in the netlist that is simulated."""
    for line in logical_lines(netlist_text):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == "kok_mem":
            return [field.lower() for field in fields[2:] if "=" not in field]
    raise MeasurementError("the netlist defines no kok_mem")


def insert_pin_probes(text, instances, ports, pins=PINS):
    """Put a 0 V source between each listed pin of each kok_mem instance and its net.

    The pin moves to the net INSTANCE_PIN, and vINSTANCE_PIN runs from the net into it, so its
    current is the current into the pin.
    """
    missing = [pin for pin in pins if pin not in ports]
    if missing:
        raise MeasurementError(f"kok_mem has no pin {', '.join(missing)}")
    out = []
    found = set()
    for line in logical_lines(text):
        fields = line.split()
        name = fields[0].lower() if fields else ""
        if name not in instances:
            out.append(line)
            continue
        if name in found:
            raise MeasurementError(f"instance {name} appears twice")
        found.add(name)
        if len(fields) != len(ports) + 2 or fields[-1].lower() != "kok_mem":
            raise MeasurementError(f"{name} is not a kok_mem with {len(ports)} pins")
        probes = []
        for pin in pins:
            position = 1 + ports.index(pin)
            net = fields[position]
            fields[position] = f"{name}_{pin}"
            probes.append(f"v{name}_{pin} {net} {name}_{pin} 0")
        out.append(" ".join(fields))
        out.extend(probes)
    absent = sorted(set(instances) - found)
    if absent:
        raise MeasurementError(f"instance {', '.join(absent)} is not in the top netlist")
    return "\n".join(out) + "\n"


def frame_start(frame):
    """Frame 0 is the warm-up frame."""
    return FRAME_START_S + frame * FRAME_S


def input_source(inputs_ua):
    """The sense mirror's x, each input stepped in its lead time before its frame."""
    points = [(0.0, WARMUP_UA)]
    level = WARMUP_UA
    for frame, x in enumerate(inputs_ua, start=1):
        step = frame_start(frame) - INPUT_LEAD_S
        points += [(step, level), (step + INPUT_RAMP_S, x)]
        level = x
    return "vx vx 0 pwl(" + " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points) + ")"


def stop_time(inputs_ua):
    """A little after the clock edge that ends the last hold of the last frame."""
    return frame_start(len(inputs_ua)) + (max(HOLDS) + 1) * CYCLE_S + 50e-9


def control(inputs_ua):
    # conv's reltol of 1e-3 is left out, so the global 1e-4 holds: a held output is read to a few nA
    # where conv needs only its codes.
    currents = [f"{cell}_{pin}" for cell in CELLS for pin in PINS]
    lets = [f"let {cell}_{pin} = i(v.xdut.v{CELLS[cell]}_{pin})" for cell in CELLS for pin in PINS]
    voltages = "v(vdd) v(clk) v(xdut.s_a) v(xdut.s_b) v(xdut.drv_a) v(xdut.drv_b) v(vx) v(valid) " + " ".join(
        f"v(code{bit})" for bit in range(7, -1, -1))
    branches = " ".join(f"i(v.xdut.v{CELLS[cell]}_{pin})" for cell in CELLS for pin in PINS)
    lines = [".control", "set num_threads=1", f"save {voltages} {branches}", "option klu",
             f"tran 10n {stop_time(inputs_ua):.6g} 0 1n"] + lets + [
        "set wr_singlescale", "set wr_vecnames", f"wrdata {WAVE_FILE} {voltages} {' '.join(currents)}",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def converter_deck(conv_body, inputs_ua):
    """conv's supply, clock, reset, reference, mirror and loads with our own input and control."""
    out = []
    replaced = False
    for line in logical_lines(conv_body):
        lowered = line.strip().lower()
        if lowered.startswith("vx "):
            out.append(input_source(inputs_ua))
            replaced = True
            continue
        if lowered == ".control":
            break
        out.append(line)
    else:
        raise MeasurementError("benches/conv.sp has no .control section")
    if not replaced:
        raise MeasurementError("benches/conv.sp has no vx source")
    return "\n".join(out) + "\n" + control(inputs_ua)


# measurement

def crossings(times, values, level, rising):
    """Interpolated times at which a waveform crosses a level in one direction."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def window_points(times, values, start, stop):
    """(time, value) of a waveform from start to stop: its own points and the two ends interpolated."""
    if not times or len(times) != len(values):
        raise MeasurementError("a waveform is empty or its length differs from the time axis")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError(f"the window {start:.4e} to {stop:.4e} s is outside the run")

    def at(moment):
        index = min(max(bisect.bisect_right(times, moment) - 1, 0), len(times) - 2)
        span = times[index + 1] - times[index]
        if span <= 0:
            return values[index]
        return values[index] + (moment - times[index]) / span * (values[index + 1] - values[index])

    inside = range(bisect.bisect_right(times, start), bisect.bisect_left(times, stop))
    return [(start, at(start))] + [(times[k], values[k]) for k in inside] + [(stop, at(stop))]


def window_mean(times, values, start, stop):
    """Mean over [start, stop] by trapezoids on the simulator's own points."""
    points = window_points(times, values, start, stop)
    area = sum((later - earlier) * (first + second) / 2
               for (earlier, first), (later, second) in zip(points, points[1:]))
    return area / (stop - start)


def clock_edge(edges, nominal):
    """The measured rising clock edge that belongs to a nominal one."""
    index = bisect.bisect_left(edges, nominal - CLOCK_TOLERANCE_S)
    if index == len(edges) or edges[index] > nominal + CLOCK_TOLERANCE_S:
        raise MeasurementError(f"no rising clock edge near {nominal * 1e9:.1f} ns")
    return edges[index]


def switch_opening(times, switch, level, opening, closing):
    """Time the switch opens after the clock edge `opening`.

    It must be closed through the input window, open within the limit after `opening`, and stay
    open until the clock edge `closing`.
    """
    sampled = window_points(times, switch, opening - GUARD_S - WINDOW_S, opening - GUARD_S)
    if min(value for _, value in sampled) <= level:
        raise MeasurementError(f"the switch is not closed before the clock edge at {opening * 1e9:.1f} ns")
    falls = crossings(times, switch, level, rising=False)
    opened = [moment for moment in falls if opening - GUARD_S < moment <= opening + OPEN_LIMIT_S]
    if not opened:
        raise MeasurementError(f"the switch does not open after the clock edge at {opening * 1e9:.1f} ns")
    rises = crossings(times, switch, level, rising=True)
    if any(opened[0] < moment <= closing for moment in rises):
        raise MeasurementError(f"the switch closes before the clock edge at {closing * 1e9:.1f} ns")
    return opened[0]


def steered(times, drive, level, stop):
    """Whether a holding cell's outputs are on its pins, not in its dump, over the window that ends at `stop`."""
    points = window_points(times, drive, stop - WINDOW_S, stop)
    if all(value > level for _, value in points):
        return True
    if all(value < level for _, value in points):
        return False
    raise MeasurementError(f"the output steering changes in the window before {stop * 1e9:.1f} ns")


def differential(columns, cell, positive, negative, stop):
    """(I(positive) - I(negative))/2 of a cell's pins over the window that ends at `stop`."""
    times = columns["time"]
    start = stop - WINDOW_S
    return (window_mean(times, columns[f"{cell}_{positive}"], start, stop)
            - window_mean(times, columns[f"{cell}_{negative}"], start, stop)) / 2


def needed_columns():
    return ["vdd", "clk", "xdut.s_a", "xdut.s_b", "xdut.drv_a", "xdut.drv_b"] + [
        f"{cell}_{pin}" for cell in CELLS for pin in PINS]


def holds(columns, frames):
    """One row per hold of either cell in cycles 1 to 8 of each frame.

    A hold into the dump has its input and no held output or error.
    """
    missing = [name for name in needed_columns() if name not in columns]
    if missing:
        raise MeasurementError(f"column {', '.join(missing)} is missing")
    times = columns["time"]
    level = columns["vdd"][-1] / 2
    if level < 0.5:
        raise MeasurementError("the supply is not up at the end of the run")
    edges = crossings(times, columns["clk"], level, rising=True)
    rows = []
    for frame in frames:
        for cycle, cell in sorted(HOLDS.items()):
            opening = clock_edge(edges, frame_start(frame) + cycle * CYCLE_S)
            closing = clock_edge(edges, frame_start(frame) + (cycle + 1) * CYCLE_S)
            try:
                opened = switch_opening(times, columns[f"xdut.s_{cell}"], level, opening, closing)
                on_pins = steered(times, columns[f"xdut.drv_{cell}"], level, closing - GUARD_S)
                if on_pins == (cycle in DUMPED):
                    where = "its dump" if cycle not in DUMPED else "its pins"
                    raise MeasurementError(f"the held output goes to {where}")
            except MeasurementError as error:
                raise MeasurementError(f"frame {frame}, cycle {cycle}, cell {cell}: {error}") from None
            sampled = differential(columns, cell, "inp", "inn", opening - GUARD_S)
            row = {"frame": frame, "cycle": cycle, "cell": cell, "opened_s": opened,
                   "input_ua": sampled * 1e6, "held_ua": None, "error_na": None}
            if on_pins:
                held = differential(columns, cell, "outp", "outn", closing - GUARD_S)
                row.update(held_ua=held * 1e6, error_na=(held - 2 * sampled) * 1e9)
            rows.append(row)
    return rows


def worst(rows, cell=None):
    """Largest |error| in nA, over one cell's holds or all of them."""
    errors = [abs(row["error_na"]) for row in rows
              if row["error_na"] is not None and (cell is None or row["cell"] == cell)]
    if not errors:
        raise MeasurementError(f"no hold of cell {cell} was measured" if cell else "no hold was measured")
    return max(errors)


def measured(rows):
    return [row for row in rows if row["error_na"] is not None]


def table(rows):
    lines = ["frame cycle cell input_ua held_ua error_na"]
    for row in rows:
        line = f"{row['frame']} {row['cycle']} {row['cell']} {row['input_ua']:.5f}"
        if row["error_na"] is None:
            line += " dump dump"
        else:
            line += f" {row['held_ua']:.5f} {row['error_na']:.2f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def report(row):
    line = f"frame {row['frame']} cycle {row['cycle']} cell {row['cell']}: input {row['input_ua']:.4f} uA, "
    if row["error_na"] is None:
        return line + "held output in its dump, not at its pins"
    return line + f"held {row['held_ua']:.4f} uA, error {row['error_na']:.2f} nA"


def main(inputs_ua=INPUTS_UA):
    root = Path.cwd()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        ports = kok_mem_ports(netlist.read_text())
    except (KeyError, OSError, MeasurementError) as error:
        print(f"heldconv: {error}", file=sys.stderr)
        return 1

    began = time.monotonic()
    frames = range(1, len(inputs_ua) + 1)
    try:
        # probes in the run's own top level
        local_top(root, folder)
        top = folder / "kokiva.spice"
        top.write_text(insert_pin_probes(top.read_text(), set(CELLS.values()), ports))

        deck = folder / "heldconv.sp"
        deck.write_text("* heldconv: held output of both memory cells in the converter\n" + header
                        + f".include {netlist}\n.include kokiva.spice\n"
                        + converter_deck(body(root / "benches/conv.sp", root), inputs_ua))
        run_ngspice(deck, folder)

        rows = holds(read_table((folder / WAVE_FILE).read_text()), frames)
        expected = (len(HOLDS) - len(DUMPED)) * len(frames)
        if len(measured(rows)) != expected:
            raise MeasurementError(f"{len(measured(rows))} holds measured, expected {expected}")
        figures = {"heldconv_err_na": worst(rows), "heldconv_err_a_na": worst(rows, "a"),
                   "heldconv_err_b_na": worst(rows, "b")}
        (folder / TABLE_FILE).write_text(table(rows))
    except (OSError, MeasurementError) as error:
        print(f"heldconv: {error}", file=sys.stderr)
        return 1

    for row in rows:
        print(report(row))
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    print(f"heldconv_holds = {len(measured(rows))}")
    print(f"run_minutes = {(time.monotonic() - began) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
