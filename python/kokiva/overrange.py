#!/usr/bin/env python3
"""Recovery codes after over-range frames and the input nodes' excursion above the supply."""
import os
import sys
from pathlib import Path

# run as a script by the bench: make the package importable
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kokiva.conv_codes import FULL_SCALE_UA, MeasurementError, conversions, ideal_code, read_table  # noqa: E402

FRAMES = 4
FIRST_FRAME_S = 1.6e-6
NODES = ["node_iinp", "node_iinn", "node_a_p", "node_a_n", "node_b_p", "node_b_n", "node_dump"]


def split_frames(pairs):
    """Over-range conversions and the recovery conversion after each, which must alternate."""
    if len(pairs) != FRAMES:
        raise MeasurementError(f"expected {FRAMES} conversions, found {len(pairs)}")
    over, recovery = [], []
    for index, (x, code) in enumerate(pairs):
        if index % 2 == 0:
            if abs(x) <= FULL_SCALE_UA:
                raise MeasurementError(f"frame {index + 1} at x = {x:.4g} uA is not over range")
            over.append((x, code))
        else:
            if abs(x) > FULL_SCALE_UA:
                raise MeasurementError(f"frame {index + 1} at x = {x:.4g} uA is not a recovery conversion")
            recovery.append((x, code))
    return over, recovery


def worst_error(pairs):
    if not pairs:
        raise MeasurementError("no conversion to judge")
    return max(abs(code - ideal_code(x)) for x, code in pairs)


def excursion(time, values, supply, start):
    """Peak of values - supply after `start`, and the time spent above the supply, crossings interpolated."""
    if not (len(time) == len(values) == len(supply)) or len(time) < 2:
        raise MeasurementError("a node waveform is empty or its length differs from the time axis")
    peak = None
    above = 0.0
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        t0, t1 = max(time[index - 1], start), time[index]
        d0 = values[index - 1] - supply[index - 1]
        d1 = values[index] - supply[index]
        peak = max(d1 if peak is None else peak, d1)
        if d0 > 0 and d1 > 0:
            above += t1 - t0
        elif d0 > 0 or d1 > 0:
            crossing = t0 + (t1 - t0) * d0 / (d0 - d1)
            above += t1 - crossing if d1 > 0 else crossing - t0
    if peak is None:
        raise MeasurementError("no time point after the first frame")
    return peak, above


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns = read_table((folder / "overrange_wave.txt").read_text())
        over, recovery = split_frames(conversions(columns))
        missing = [name for name in NODES + ["vdd"] if name not in columns]
        if missing:
            raise MeasurementError("node columns missing: " + ", ".join(missing))
        peaks = {name: excursion(columns["time"], columns[name], columns["vdd"], FIRST_FRAME_S)
                 for name in NODES}
    except (OSError, MeasurementError) as error:
        print(f"overrange: {error}", file=sys.stderr)
        return 1
    for frame, (x, code) in enumerate(sum(zip(over, recovery), ()), start=1):
        print(f"code_f{frame:02d} = {code}")
        print(f"ideal_f{frame:02d} = {ideal_code(x)}")
    print(f"over_code_err_lsb = {worst_error(over)}")
    print(f"code_err_lsb = {worst_error(recovery)}")
    for name in NODES:
        print(f"peak_over_vdd_mv_{name[len('node_'):]} = {peaks[name][0] * 1e3:.1f}")
    worst = max(NODES, key=lambda name: peaks[name][0])
    print(f"input_peak_over_vdd_mv = {peaks[worst][0] * 1e3:.1f}")
    print(f"input_above_vdd_ns = {peaks[worst][1] * 1e9:.1f}")
    print(f"overrange: highest input node {worst[len('node_'):]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
