"""Logic testbenches in Icarus: the sequencer around the ideal model, and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["model/kokiva_model.sv", "rtl/kokiva_seq.sv"]

# testbench, the figures it must print
BENCHES = [
    ("tests/cases/tb_kokiva_logic.sv", ("checked", "failures")),
    ("tests/cases/tb_kokiva_reset.sv", ("samples", "unknown_outputs")),
]


class BenchError(Exception):
    pass


def read_figures(text, names):
    """The last 'name = integer' line of each name; a missing or garbled one is an error."""
    figures = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if not values:
            raise BenchError(f"no '{name} = number' line")
        if not re.fullmatch(r"\d+", values[-1]):
            raise BenchError(f"{name} reads {values[-1]!r}")
        figures[name] = int(values[-1])
    return figures


def run_bench(bench, names, root, folder):
    binary = folder / (Path(bench).stem + ".vvp")
    sources = [str(root / path) for path in SOURCES + [bench]]
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed on {bench}:\n{compile_run.stdout}")

    run = subprocess.run(["vvp", "-n", str(binary)], stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, timeout=600)
    (folder / (Path(bench).stem + ".log")).write_text(run.stdout)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on {bench}:\n{run.stdout}")
    return read_figures(run.stdout, names)


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        figures = {}
        for bench, names in BENCHES:
            figures.update(run_bench(bench, names, root, folder))
        if figures["checked"] == 0 or figures["samples"] == 0:
            raise BenchError("a testbench checked nothing")
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
