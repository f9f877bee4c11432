#!/usr/bin/env python3
"""Comparator thresholds by bisection, each decision started from nodesets of one operating point."""
import os
import re
import sys
from pathlib import Path

from kokiva.conv_codes import MeasurementError
from kokiva.thresholds import RECORDS_FILE, RecordError, read_records, thresholds
from kokiva.topshift import body, run_ngspice

BENCH_DECK = "benches/cmp.sp"
NODE_FILE = "cmp_op.ic"

# the bench's first decision: x = +4 uA, B holding -6 uA
FIRST_DECISION = [
    "alter ixap dc = 4u",
    "alter ixan dc = -4u",
    "alter ixbp dc = -6u",
    "alter ixbn dc = 6u",
]


def split_control(text):
    """(circuit, control) of a deck body; the control runs from .control to the end."""
    match = re.search(r"^\.control\s*$", text, re.MULTILINE)
    if not match:
        raise MeasurementError("the bench has no control section")
    return text[:match.start()], text[match.start():]


def nodesets(text):
    """.nodeset lines from the .ic lines that wrnodev writes."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.match(r"^\.ic\s+(v\([^)\s]+\))\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if not match:
            raise MeasurementError(f"unexpected line in the node file: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"node value {match.group(2)!r} is not a number") from None
        lines.append(f".nodeset {match.group(1)}={value:.9g}")
    if not lines:
        raise MeasurementError("the node file holds no node")
    return lines


def operating_point_control():
    lines = [".control", "set num_threads=1", "option noopiter"] + FIRST_DECISION
    return lines + ["op", f"wrnodev {NODE_FILE}", ".endc", ".end"]


def main():
    root = Path.cwd()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except (KeyError, OSError) as error:
        print(f"cmp: {error}", file=sys.stderr)
        return 1
    try:
        circuit, control = split_control(body(root / BENCH_DECK, root))
        top = header + f".include {netlist}\n" + circuit

        # One cold operating point with gmin stepping. Every decision's own operating point then
        # converges from its nodesets in a few Newton steps.
        (folder / NODE_FILE).unlink(missing_ok=True)
        deck = folder / "cmp_op.sp"
        deck.write_text("* cmp operating point\n" + top + "\n".join(operating_point_control()) + "\n")
        run_ngspice(deck, folder)
        node_file = folder / NODE_FILE
        if not node_file.is_file():
            raise MeasurementError(f"{NODE_FILE} was not written")
        guesses = nodesets(node_file.read_text())

        (folder / RECORDS_FILE).unlink(missing_ok=True)
        deck = folder / "cmp_search.sp"
        deck.write_text("* cmp searches\n" + top + "\n".join(guesses) + "\n" + control)
        run_ngspice(deck, folder)
        figures = thresholds(read_records((folder / RECORDS_FILE).read_text()))
    except (OSError, MeasurementError, RecordError) as error:
        print(f"cmp: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name}_ua = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
