#!/usr/bin/env python3
"""Codes, code error and steering margins of the conv bench, read from its run folder."""
import math
import os
import re
import sys
from pathlib import Path

FULL_SCALE_UA = 16.0
CONVERSIONS = 16
INPUT_LOOKBACK_S = 1.0e-6
BITS = [f"code{bit}" for bit in range(7, -1, -1)]

# each steering change and the sampling-switch fall it must follow
STEERING_PAIRS = [
    ("sa_fall_0", "ina_fall_0"),
    ("sa_fall_0", "drva_rise_1"),
    ("sb_fall_1", "drva_fall_1"),
    ("sb_fall_1", "tob_fall_1"),
    ("sb_fall_1", "drvb_rise_1"),
    ("sa_fall_2", "toa_fall_2"),
    ("sa_fall_2", "drvb_fall_2"),
]


class MeasurementError(Exception):
    pass


def ideal_code(x_ua):
    """Ideal corrected code: floor(128 (x/FS + 1)) with transitions 1/4 LSB early, clamped."""
    code = math.floor(128.0 * (x_ua / FULL_SCALE_UA + 1.0) + 0.25)
    return min(255, max(0, code))


def read_table(text):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError("the codes file is empty")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"line {number}: {error}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    for needed in ["time", "vx", "valid"] + BITS:
        if needed not in columns:
            raise MeasurementError(f"column {needed} is missing")
    return columns


def valid_pulses(columns):
    """(first index, middle index, code) for every valid pulse, the code read at the pulse's middle."""
    time = columns["time"]
    valid = columns["valid"]
    high_level = max(max(columns[name]) for name in BITS + ["valid"])
    if high_level < 0.5:
        raise MeasurementError("no output ever goes high")
    threshold = high_level / 2
    found = []
    index = 0
    while index < len(time):
        if valid[index] > threshold:
            start = index
            while index < len(time) and valid[index] > threshold:
                index += 1
            middle = (start + index - 1) // 2
            code = sum(1 << (7 - position) for position, name in enumerate(BITS)
                       if columns[name][middle] > threshold)
            found.append((start, middle, code))
        else:
            index += 1
    return found


def conversions(columns):
    """(x in uA, code) for every valid pulse; x is read one microsecond before the pulse."""
    time = columns["time"]
    found = []
    for _, middle, code in valid_pulses(columns):
        target = time[middle] - INPUT_LOOKBACK_S
        if target < time[0]:
            raise MeasurementError(f"a valid pulse at {time[middle]:.3e} s comes before any input")
        lookup = min(range(len(time)), key=lambda k: abs(time[k] - target))
        found.append((columns["vx"][lookup], code))
    return found


def worst_error(pairs):
    if not pairs:
        raise MeasurementError("no conversion to judge")
    return max(abs(code - ideal_code(x)) for x, code in pairs)


def read_measures(text):
    values = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    return values


def steering_margin_ns(measures):
    """Worst time from a sampling switch's fall to the steering change after it, in ns."""
    missing = [name for pair in STEERING_PAIRS for name in pair if name not in measures]
    if missing:
        raise MeasurementError("edge measures missing: " + ", ".join(sorted(set(missing))))
    return min((measures[late] - measures[early]) * 1e9 for early, late in STEERING_PAIRS)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        pairs = conversions(read_table((folder / "conv_codes.txt").read_text()))
        if len(pairs) != CONVERSIONS:
            raise MeasurementError(f"expected {CONVERSIONS} conversions, found {len(pairs)}")
    except (OSError, MeasurementError) as error:
        print(f"conv_codes: {error}", file=sys.stderr)
        return 1
    for frame, (x, code) in enumerate(pairs, start=1):
        print(f"code_f{frame:02d} = {code}")
        print(f"ideal_f{frame:02d} = {ideal_code(x)}")
    print(f"code_err_lsb = {worst_error(pairs)}")
    try:
        log = (folder / "run.log").read_text()
        print(f"steer_margin_ns = {steering_margin_ns(read_measures(log)):.3f}")
    except (OSError, MeasurementError) as error:
        print(f"conv_codes: steering margin not measured: {error}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
