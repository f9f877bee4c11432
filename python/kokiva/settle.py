"""startup: branch currents after a supply ramp, probed by net name in copies of the netlists, and the
first codes."""

import os
import sys
from pathlib import Path

from kokiva.conv_codes import MeasurementError, ideal_code, read_table
from kokiva.stab import logical_lines
from kokiva.topshift import body, local_top, run_ngspice

RAMP_END_S = 10e-6
CYCLE_S = 200e-9
FRAME_CYCLES = 10
TOLERANCE = 0.01
# The final value is the mean of the last two frames, whose own means must agree within a tenth
# of the band. The window must start after the row's 5 us, so that a later settling is seen.
WINDOW_FRAMES = 2
FLATNESS = 0.001
JUDGED_S = 5e-6
BITS = [f"code{bit}" for bit in range(7, -1, -1)]

# bias lines at the top level, probed on the tree's side of each line
LINE_INSTANCE = "xbias"
LINE_NETS = ("ib_mema", "ib_memb", "ib_cmp", "ib_mdac")

# branches inside a block: the net, and the gates of the devices whose terminal on it is moved
# Every branch is read at its cascode.
BRANCH_PROBES = {
    "kok_mem": (("jp", ("vcp",)), ("jn", ("vcp",)), ("cap", ("vcp",)), ("can", ("vcp",))),
    "kok_mdac": (("nsnk", ("vcn",)), ("psrc", ("gs1", "gs2"))),
}


# netlist copies with probes

def mos_nodes(fields):
    """Positions of drain, gate and source in a MOS instance line, or None for any other line."""
    if not fields or fields[0][0].lower() not in "xm":
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) != 5 or "fet" not in positional[-1].lower():
        return None
    return 1, 2, 3


def insert_branch_probes(text, probes):
    """Split each probed net between the devices that keep it and those whose gate is listed.

    The diffusion terminal on NET of every MOS whose gate is in the list moves to NET_brk, and
    vprb_NET (NET to NET_brk, 0 V) carries the branch current into those devices.
    """
    out = []
    current = None
    moved = {}
    for line in logical_lines(text):
        fields = line.split()
        lowered = [field.lower() for field in fields]
        if lowered[:1] == [".subckt"] and len(fields) > 1:
            current = fields[1] if fields[1] in probes else None
            if current:
                if current in moved:
                    raise MeasurementError(f"subcircuit {current} is defined twice")
                moved[current] = {net: 0 for net, _ in probes[current]}
            out.append(line)
            continue
        if lowered[:1] == [".ends"] and current:
            for net, _ in probes[current]:
                out.append(f"vprb_{net} {net} {net}_brk 0")
            current = None
            out.append(line)
            continue
        positions = mos_nodes(fields) if current else None
        if positions is not None:
            drain, gate, source = positions
            for net, gates in probes[current]:
                if fields[gate] not in gates:
                    continue
                for terminal in (drain, source):
                    if fields[terminal] == net:
                        fields[terminal] = f"{net}_brk"
                        moved[current][net] += 1
            line = " ".join(fields)
        out.append(line)
    for cell, nets in probes.items():
        if cell not in moved:
            raise MeasurementError(f"subcircuit {cell} is not in the netlist")
        for net, count in moved[cell].items():
            if count == 0:
                raise MeasurementError(f"no device of {cell} on net {net} has a listed gate")
    return "\n".join(out) + "\n"


def insert_line_probes(text, instance, nets):
    """Move the nets on one instance line to NET_tree and join each to its line with vprb_NET."""
    out = []
    found = False
    for line in logical_lines(text):
        fields = line.split()
        if fields and fields[0].lower() == instance:
            if found:
                raise MeasurementError(f"instance {instance} appears twice")
            found = True
            for net in nets:
                if fields.count(net) != 1:
                    raise MeasurementError(f"net {net} is on {instance} {fields.count(net)} times")
                fields[fields.index(net)] = f"{net}_tree"
            out.append(" ".join(fields))
            out.extend(f"vprb_{net} {net} {net}_tree 0" for net in nets)
            continue
        out.append(line)
    if not found:
        raise MeasurementError(f"instance {instance} is not in the top netlist")
    return "\n".join(out) + "\n"


# settling

def cycle_means(time, values, cycle=CYCLE_S):
    """(centre, mean) of a waveform over each whole clock cycle from time zero.

    The mean is the trapezoid integral on the simulator's own points, so that a steering glitch of
    a nanosecond counts with its real charge and switching ripple does not count as unsettled.
    """
    if len(time) != len(values) or len(time) < 2:
        raise MeasurementError("a waveform is empty or its length differs from the time axis")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError("the time axis runs backwards")
    means = []
    count = int((time[-1] - time[0]) / cycle + 1e-9)
    index = 0
    for k in range(count):
        start = time[0] + k * cycle
        stop = start + cycle
        area = 0.0
        moment, value = start, interpolate(time, values, index, start)
        while index + 1 < len(time) and time[index + 1] < stop:
            index += 1
            area += (time[index] - moment) * (values[index] + value) / 2
            moment, value = time[index], values[index]
        end_value = interpolate(time, values, index, stop)
        area += (stop - moment) * (end_value + value) / 2
        means.append((start + cycle / 2, area / cycle))
    return means


def interpolate(time, values, index, at):
    """Value at a moment between time[index] and time[index + 1]."""
    if index + 1 >= len(time) or time[index + 1] == time[index]:
        return values[index]
    share = (at - time[index]) / (time[index + 1] - time[index])
    return values[index] + share * (values[index + 1] - values[index])


def final_values(means, frames=WINDOW_FRAMES, cycles=FRAME_CYCLES, flatness=FLATNESS):
    """The window's values of each cycle of the frame, their mean, the window's drift and its start.

    The window is the last whole frames. A window whose frame means differ by more than the
    flatness fails.
    """
    count = frames * cycles
    if len(means) < count:
        raise MeasurementError(f"{len(means)} cycles, fewer than the {count} of the final window")
    first = len(means) - count
    window = [value for _, value in means[first:]]
    frame_means = [sum(window[k * cycles:(k + 1) * cycles]) / cycles for k in range(frames)]
    final = sum(frame_means) / frames
    if final == 0:
        raise MeasurementError("the final value is zero")
    drift = (max(frame_means) - min(frame_means)) / abs(final)
    if drift > flatness:
        raise MeasurementError(f"the final window is not flat: its frame means differ by {drift * 100:.3f} %")
    phases = {}
    for offset, value in enumerate(window):
        phases.setdefault((first + offset) % cycles, []).append(value)
    return phases, final, drift, means[first][0] - CYCLE_S / 2


def settle_time(means, phases, final, after, until, tolerance=TOLERANCE, cycles=FRAME_CYCLES):
    """Time after `after` from which every cycle mean up to `until` is settled.

    The branches repeat once a frame (the CMFB parts move about 3 % between sample and hold), so a
    cycle is compared with the same cycle of the frame in the window. At ff the window's last frame
    took another digit path (its last residue, 3.84 uA, sits near the high comparator's threshold),
    which moved the CMFB parts of three cycles by 1.3 %, so a cycle is settled when it is within
    the band of that cycle in any frame of the window. The band is a share of the window's mean.
    """
    band = abs(final) * tolerance
    settled = after
    judged = 0
    for index, (moment, value) in enumerate(means):
        if moment - CYCLE_S / 2 < after - 1e-12 or moment + CYCLE_S / 2 > until + 1e-12:
            continue
        judged += 1
        if min(abs(value - reference) for reference in phases[index % cycles]) > band:
            settled = max(settled, moment + CYCLE_S / 2)
    if not judged:
        raise MeasurementError("no whole cycle between the ramp and the final window")
    return settled - after


def settling(columns, name, after=RAMP_END_S):
    """(settling time, final mean, the window's drift as a share) of one column."""
    means = cycle_means(columns["time"], columns[name])
    phases, final, drift, window_start = final_values(means)
    if window_start < after + JUDGED_S:
        raise MeasurementError(f"the final window starts {(window_start - after) * 1e6:.2f} us after the ramp, "
                               f"before the {JUDGED_S * 1e6:.0f} us that are judged")
    return settle_time(means, phases, final, after, window_start), final, drift


def codes_after(columns, start):
    """Codes at the middle of every valid pulse after `start`."""
    threshold = max(columns["valid"] + [max(columns[name]) for name in BITS]) / 2
    codes = []
    time = columns["time"]
    index = 0
    while index < len(time):
        if columns["valid"][index] > threshold and time[index] > start:
            first = index
            while index < len(time) and columns["valid"][index] > threshold:
                index += 1
            middle = (first + index - 1) // 2
            codes.append(sum(1 << (7 - position) for position, name in enumerate(BITS)
                             if columns[name][middle] > threshold))
        else:
            index += 1
    return codes


def judge(columns):
    """Report lines and figures of one run; a current whose window is not flat fails the run."""
    currents = [name for name in columns if name.startswith("current_")]
    if not currents:
        raise MeasurementError("no current_* column to judge")
    codes = codes_after(columns, RAMP_END_S)
    if not codes:
        raise MeasurementError("no conversion after the ramp")
    expected = ideal_code(columns["vx"][-1])
    figures = {"conversions_after_ramp": str(len(codes)),
               "code_err_lsb": str(max(abs(code - expected) for code in codes))}
    lines = [f"codes after the ramp: {' '.join(str(code) for code in codes)}, ideal {expected}"]

    # bias pins and regulation nodes, beside the currents, judged the same way
    nodes = [name for name in columns if name.startswith("node_")]
    node_times = []
    for name in nodes:
        try:
            settled, final, drift = settling(columns, name)
        except MeasurementError as error:
            lines.append(f"{name}: {error}")
            continue
        node_times.append(settled)
        lines.append(f"{name}: final {final:.5g} V, window flat to {drift * 100:.4f} %, "
                     f"settled {settled * 1e6:.3f} us after the ramp")
    if nodes and len(node_times) == len(nodes):
        figures["node_settle_us"] = f"{max(node_times) * 1e6:.3f}"

    failures = []
    current_times = []
    for name in currents:
        try:
            settled, final, drift = settling(columns, name)
        except MeasurementError as error:
            failures.append(f"{name}: {error}")
            continue
        current_times.append(settled)
        lines.append(f"{name}: final {final * 1e6:.4f} uA, window flat to {drift * 100:.4f} %, "
                     f"settled {settled * 1e6:.3f} us after the ramp")
    if failures:
        return lines + failures, figures, False
    figures["settle_us"] = f"{max(current_times) * 1e6:.3f}"
    return lines, figures, True


def main():
    root = Path.cwd()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except (KeyError, OSError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    try:
        local_top(root, folder)
        top = folder / "kokiva.spice"
        top.write_text(insert_line_probes(top.read_text(), LINE_INSTANCE, LINE_NETS))
        (folder / "cells_probed.spice").write_text(insert_branch_probes(netlist, BRANCH_PROBES))
        deck = folder / "run.sp"
        deck.write_text("* startup: supply ramp with branch probes\n" + header
                        + ".include cells_probed.spice\n.include kokiva.spice\n"
                        + body(root / "benches/startup.sp", root))
        run_ngspice(deck, folder)
        lines, figures, judged = judge(read_table((folder / "startup_wave.txt").read_text()))
    except (OSError, MeasurementError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    for name, value in figures.items():
        print(f"{name} = {value}")
    if not judged:
        print("settle: settle_us is not given", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
