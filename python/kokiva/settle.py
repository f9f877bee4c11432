#!/usr/bin/env python3
"""Start-up settling and the first codes after a supply ramp, read from the startup bench's folder."""
import os
import sys
from pathlib import Path

# run as a script by the bench: make the package importable
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kokiva.conv_codes import MeasurementError, ideal_code, read_table  # noqa: E402

RAMP_END_S = 10e-6
CYCLE_S = 200e-9
TOLERANCE = 0.01
BITS = [f"code{bit}" for bit in range(7, -1, -1)]


def cycle_means(time, values, cycle=CYCLE_S):
    """Mean of a waveform over each clock cycle, so switching ripple does not count as unsettled."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasurementError("a waveform is empty or its length differs from the time axis")
    means = []
    start = time[0]
    bucket = []
    for moment, value in zip(time, values):
        if moment >= start + cycle:
            means.append((start + cycle / 2, sum(bucket) / len(bucket)))
            start += cycle
            bucket = []
        bucket.append(value)
    return means


def settle_time(means, after, tolerance=TOLERANCE):
    """Time after `after` from which every cycle mean stays within tolerance of the last one."""
    if not means:
        raise MeasurementError("no full cycle to judge")
    final = means[-1][1]
    band = abs(final) * tolerance
    settled = after
    for moment, value in means:
        if abs(value - final) > band:
            settled = max(settled, moment + CYCLE_S / 2)
    return settled - after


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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns = read_table((folder / "startup_wave.txt").read_text())
        watched = [name for name in columns if name.startswith("bias_")]
        if not watched:
            raise MeasurementError("no bias_* column to watch")
        worst = max(settle_time(cycle_means(columns["time"], columns[name]), RAMP_END_S) for name in watched)
        codes = codes_after(columns, RAMP_END_S)
        if not codes:
            raise MeasurementError("no conversion after the ramp")
        expected = ideal_code(columns["vx"][-1])
    except (OSError, MeasurementError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {worst * 1e6:.3f}")
    print(f"conversions_after_ramp = {len(codes)}")
    print(f"code_err_lsb = {max(abs(code - expected) for code in codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
