#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings and write doc/crossings.rst from what it printed."""
import argparse
import concurrent.futures
import datetime
import subprocess
import sys
from pathlib import Path

CONFIG = "tools/crossings.toml"
CROSSINGS = [
    ("ss_1v62_125c", "ss devices, 1.62 V, 125 C, high res and cap"),
    ("ff_1v62_125c", "ff devices, 1.62 V, 125 C, low res and cap"),
    ("ss_1v98_m40c", "ss devices, 1.98 V, -40 C, high res and cap"),
    ("ss_1v98_125c", "ss devices, 1.98 V, 125 C, high res and cap"),
    ("ss_rc_low", "ss devices, 1.62 V, -40 C, low res and cap"),
    ("ff_rc_high", "ff devices, 1.98 V, 125 C, high res and cap"),
]

# bench, blocks it exercises
BENCHES = [
    ("mem", "kok_mem, held output, with kok_cmp's legs as the copies' load"),
    ("cmp", "kok_cmp through the memory cells' copy path, means only (no mismatch samples)"),
    ("mdac", "kok_mdac and kok_bias, MDAC full scale"),
]

TITLE = """Crossings
=========

This file is written by ``tools/crossings.py`` (``make crossings``) and is not edited by hand. Each
block's shortest bench was run once at the crossings of the specification's process, supply,
temperature and passive ranges, outside CI. The lines below are the bench's own output as printed by
``signoff sim``, failures included. kok_mem was simulated as extracted from its layout (``make pex``),
the other blocks as schematics with estimated wire loads.
"""


def run(bench, jobs):
    corners = ",".join(name for name, _ in CROSSINGS)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corners, "--samples", "0",
               "-j", str(jobs), "--out", f"build/crossings/{bench}"]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return " ".join(command), result.returncode, result.stdout


def run_clkgen(name):
    folder = Path("build/crossings/clkgen") / name
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "tests/test_clkgen.py", name, str(folder)]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return " ".join(["python3"] + command[1:]), result.returncode, result.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--out", default="doc/crossings.rst")
    arguments = parser.parse_args()

    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], stdout=subprocess.PIPE,
                              text=True).stdout.strip() or "unknown"
    today = datetime.date.today().isoformat()
    text = [TITLE, f"Run on {today} from revision {revision}.", "", ".. list-table::", "   :header-rows: 1", "",
            "   * - Crossing", "     - Process, supply, temperature, passives"]
    for name, about in CROSSINGS:
        text += [f"   * - ``{name}``", f"     - {about}"]
    text.append("")

    failed = []
    for bench, about in BENCHES:
        command, code, output = run(bench, arguments.jobs)
        heading = f"{bench}: {about}"
        text += [heading, "-" * len(heading), "", f"``{command}`` ended with exit code {code}.", "", "::", ""]
        text += [f"   {line}" for line in output.splitlines() if line.strip()]
        text.append("")
        if code != 0:
            failed.append(bench)

    # kok_clkgen has no signoff bench: its edge-order deck runs through the pytest module
    heading = "clkgen: kok_clkgen edge order with the sequencer in d_cosim"
    text += [heading, "-" * len(heading), ""]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        runs = list(pool.map(run_clkgen, [name for name, _ in CROSSINGS]))
    for (name, _), (command, code, output) in zip(CROSSINGS, runs):
        text += [f"``{command}`` ended with exit code {code}.", "", "::", ""]
        text += [f"   {line}" for line in output.splitlines() if line.strip()]
        text.append("")
        if code != 0:
            failed.append(f"clkgen {name}")

    Path(arguments.out).write_text("\n".join(text) + "\n")
    if failed:
        print(f"crossings: {', '.join(failed)} ended with an error; see {arguments.out}")
        sys.exit(1)


if __name__ == "__main__":
    main()
