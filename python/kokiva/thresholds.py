#!/usr/bin/env python3
"""Comparator thresholds referred to x, from the bisection records of the cmp bench."""
import math
import os
import sys
from pathlib import Path

RECORDS_FILE = "cmp_records.txt"
HEADER = ["search", "x_ua", "digit"]

# comparator, its nominal threshold in uA, and its two searches (residue held below, above)
COMPARATORS = {
    "hi": (4.0, ("hi_from_below", "hi_from_above")),
    "lo": (-4.0, ("lo_from_below", "lo_from_above")),
}


class RecordError(Exception):
    pass


def read_records(text):
    """Decisions grouped by search: {search: [(x in uA, digit), ...]}."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise RecordError("the records file is empty")
    if lines[0] != HEADER:
        raise RecordError(f"unexpected header {' '.join(lines[0])!r}")
    known = {name for _, searches in COMPARATORS.values() for name in searches}
    records = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise RecordError(f"line {number} has {len(fields)} fields, expected 3")
        search, x_text, digit_text = fields
        if search not in known:
            raise RecordError(f"line {number}: unknown search {search!r}")
        try:
            x = float(x_text)
        except ValueError:
            raise RecordError(f"line {number}: x {x_text!r} is not a number") from None
        if not math.isfinite(x):
            raise RecordError(f"line {number}: x is {x_text}")
        if digit_text not in ("0", "1"):
            raise RecordError(f"line {number}: digit {digit_text!r} is neither 0 nor 1")
        records.setdefault(search, []).append((x, int(digit_text)))
    return records


def threshold(decisions):
    """Midpoint between the largest x decided 0 and the smallest x decided 1."""
    zeros = [x for x, digit in decisions if digit == 0]
    ones = [x for x, digit in decisions if digit == 1]
    if not zeros or not ones:
        raise RecordError("the search never saw both digits, so the threshold is outside its window")
    below, above = max(zeros), min(ones)
    if below >= above:
        raise RecordError(f"non-monotonic decisions: 0 at {below} uA but 1 at {above} uA")
    return (below + above) / 2


def worst(values, nominal):
    """The value farthest from nominal."""
    return max(values, key=lambda value: abs(value - nominal))


def thresholds(records):
    """{name: threshold in uA} for every search, and thr_hi / thr_lo as the worse of each pair."""
    figures = {}
    for comparator, (nominal, searches) in COMPARATORS.items():
        values = []
        for search in searches:
            if search not in records:
                raise RecordError(f"no records for {search}")
            figures[search] = threshold(records[search])
            values.append(figures[search])
        figures[f"thr_{comparator}"] = worst(values, nominal)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else folder / RECORDS_FILE
    try:
        figures = thresholds(read_records(path.read_text()))
    except (OSError, RecordError) as error:
        print(f"thresholds: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name}_ua = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
