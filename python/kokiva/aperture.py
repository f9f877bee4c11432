"""aperture: the effective sampling instant of a coherent tone against cell A's switch edges."""

import math
import os
import sys
from pathlib import Path

from kokiva.conv_codes import FULL_SCALE_UA, MeasurementError, ideal_code, read_table, valid_pulses
from kokiva.topshift import body, local_top, run_ngspice

CONVERSIONS = 16
# the switch opens, then the steering drops the input a few ns later
STEERING_WINDOW_S = 20e-9
# a code is registered in cycle 9 of the frame whose cycle 0 ends at the sampling edge
CODE_LATENCY_S = (1.0e-6, 2.0e-6)
# delays before the edge, in ns
SCAN_NS = (-100.0, 200.0)
SCAN_STEP_NS = 0.1


def crossings(time, values, level, rising):
    """Interpolated times at which a waveform crosses level in one direction."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasurementError("a waveform is empty or its length differs from the time axis")
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1], values[k]
        crossed = before < level <= after if rising else before > level >= after
        if crossed:
            share = (level - before) / (after - before)
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return found


def sampling_edges(columns, level):
    """Cell A's switch edge at the end of each input cycle: the last fall of s_a before ina falls.

    s_a also dips at every clock edge for the blank, so the edge is tied to the steering that
    follows it rather than taken as the first fall in a frame.
    """
    for needed in ("xdut.s_a", "xdut.ina"):
        if needed not in columns:
            raise MeasurementError(f"column {needed} is missing")
    time = columns["time"]
    switch_falls = crossings(time, columns["xdut.s_a"], level, rising=False)
    steering_falls = crossings(time, columns["xdut.ina"], level, rising=False)
    if not steering_falls:
        raise MeasurementError("ina never falls")
    edges = []
    for steering in steering_falls:
        before = [edge for edge in switch_falls if steering - STEERING_WINDOW_S <= edge <= steering]
        if not before:
            raise MeasurementError(f"no switch edge of cell A within {STEERING_WINDOW_S * 1e9:.0f} ns "
                                   f"before ina falls at {steering:.4e} s")
        edges.append(before[-1])
    return edges


def codes_with_times(columns):
    """(valid rise time, code) for every valid pulse, the code read at the pulse's middle."""
    return [(columns["time"][start], code) for start, _, code in valid_pulses(columns)]


def pair_frames(edges, codes):
    """(sampling edge, code) for every code, each with the latest edge before its valid pulse."""
    if not codes:
        raise MeasurementError("no valid pulse")
    pairs = []
    for rise, code in codes:
        earlier = [edge for edge in edges if edge < rise]
        if not earlier:
            raise MeasurementError(f"the code at {rise:.4e} s has no sampling edge before it")
        latency = rise - earlier[-1]
        if not CODE_LATENCY_S[0] <= latency <= CODE_LATENCY_S[1]:
            raise MeasurementError(f"the code at {rise:.4e} s comes {latency * 1e6:.3f} us after its "
                                   f"sampling edge, outside {CODE_LATENCY_S[0] * 1e6:.1f} to "
                                   f"{CODE_LATENCY_S[1] * 1e6:.1f} us")
        pairs.append((earlier[-1], code))
    if len({edge for edge, _ in pairs}) != len(pairs):
        raise MeasurementError("two codes share one sampling edge")
    return pairs


def interpolate(time, values, at):
    """Linear interpolation of a waveform at one moment inside it."""
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"no input at {at:.4e} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    share = (at - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def code_centre(x_ua):
    """The ideal code as a real number at its centre, before rounding down and clamping."""
    return 128.0 * (x_ua / FULL_SCALE_UA + 1.0) + 0.25 - 0.5


def residual(time, vx, pairs, delay_s):
    """Sum of squared distances of the codes from the input delay_s before each edge, in LSB squared."""
    return sum((code - code_centre(interpolate(time, vx, edge - delay_s))) ** 2 for edge, code in pairs)


def scan(time, vx, pairs, low_ns=SCAN_NS[0], high_ns=SCAN_NS[1], step_ns=SCAN_STEP_NS):
    """The delay in ns with the least residual on a grid; it must lie inside the grid."""
    count = int(round((high_ns - low_ns) / step_ns))
    if count < 2:
        raise MeasurementError("the scan has fewer than three points")
    grid = [low_ns + k * step_ns for k in range(count + 1)]
    costs = [residual(time, vx, pairs, delay * 1e-9) for delay in grid]
    best = min(range(len(grid)), key=lambda k: costs[k])
    if best in (0, len(grid) - 1):
        raise MeasurementError(f"the least residual lies at the end of the scan, {grid[best]:.1f} ns")
    return grid[best], costs[best]


def worst_error(time, vx, pairs, delay_s):
    """Worst |code - ideal code| with the input read delay_s before each edge."""
    if not pairs:
        raise MeasurementError("no conversion to judge")
    return max(abs(code - ideal_code(interpolate(time, vx, edge - delay_s))) for edge, code in pairs)


def measure(edges_columns, codes_columns, level, conversions=CONVERSIONS):
    """Every figure of the bench from its two tables."""
    pairs = pair_frames(sampling_edges(edges_columns, level), codes_with_times(codes_columns))
    if len(pairs) != conversions:
        raise MeasurementError(f"expected {conversions} conversions, found {len(pairs)}")
    time, vx = edges_columns["time"], edges_columns["vx"]
    delay_ns, cost = scan(time, vx, pairs)
    return {
        "pairs": pairs,
        "aperture_ns": delay_ns,
        "rms_lsb": (cost / len(pairs)) ** 0.5,
        "tone_code_err_lsb": worst_error(time, vx, pairs, delay_ns * 1e-9),
        "edge_code_err_lsb": worst_error(time, vx, pairs, 0.0),
    }


def read_columns(text, needed):
    """Columns of a wrdata file that carries only the named vectors."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError("the table is empty")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"line {number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"line {number} is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    for name in needed:
        if name not in columns:
            raise MeasurementError(f"column {name} is missing")
    return columns


def main():
    root = Path.cwd()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, OSError, ValueError) as error:
        print(f"aperture: {error}", file=sys.stderr)
        return 1

    try:
        local_top(root, folder)
        deck = folder / "run.sp"
        deck.write_text("* aperture: sixteen conversions of a coherent tone\n" + header
                        + f".include {netlist}\n.include kokiva.spice\n"
                        + body(root / "benches/aperture.sp", root))
        run_ngspice(deck, folder)
        edges_columns = read_columns((folder / "aperture_edges.txt").read_text(),
                                       ("time", "vx", "xdut.s_a", "xdut.ina"))
        codes_columns = read_table((folder / "aperture_codes.txt").read_text())
        figures = measure(edges_columns, codes_columns, vdd / 2)
    except (OSError, MeasurementError) as error:
        print(f"aperture: {error}", file=sys.stderr)
        return 1

    delay_s = figures["aperture_ns"] * 1e-9
    time, vx = edges_columns["time"], edges_columns["vx"]
    for frame, (edge, code) in enumerate(figures["pairs"], start=1):
        print(f"frame {frame}: edge {edge * 1e6:.5f} us, code {code}, "
              f"ideal at the edge {ideal_code(interpolate(time, vx, edge))}, "
              f"ideal at the aperture {ideal_code(interpolate(time, vx, edge - delay_s))}")
    print(f"residual_rms_lsb = {figures['rms_lsb']:.3f}")
    print(f"edge_code_err_lsb = {figures['edge_code_err_lsb']}")
    print(f"aperture_ns = {figures['aperture_ns']:.1f}")
    print(f"tone_code_err_lsb = {figures['tone_code_err_lsb']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
