#!/usr/bin/env python3
"""Variance split of kok_mem's gain error and offset by device, from threshold sensitivities.

Each transistor of cell A gets a gate offset source in a copy of the netlist. The memmatch circuit is
solved at x = -16, 0 and +16 uA with no offset and then with 1 mV on one device at a time, and each
sensitivity is weighted by the kit's threshold sigma for that device (vth0 slope over sqrt(w l)).
The kit's mismatch varies the threshold only, so this is the same variance that memmatch samples,
to first order. Prints one table a corner, largest share first.
"""
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"

CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", "typical"),
    "ss": ("ss", 1.62, -40, "high", "high"),
    "ff": ("ff", 1.98, 125, "low", "low"),
}

# the kit's vth0 mismatch slopes (models_global.spice), V um
SLOPE = {
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8_lvt": 1.089e-2,
    "sky130_fd_pr__pfet_01v8_hvt": 5.5e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
}
STEP_V = 1e-3
X_UA = (-16.0, 0.0, 16.0)


def header(process, vdd, temp, res, cap):
    rescap = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high",
              "low": "res_low__cap_low"}[res]
    lines = [f"* variance split at {process}, {vdd} V, {temp} C", ".param MC_MM_SWITCH=0",
             ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    for name in [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{_res(res)}.spice",
                 f"continuous/parameters_cap_{_res(cap)}.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                 "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                 f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]:
        lines.append(f".include {KIT / name}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def _res(value):
    return {"typical": "nom", "high": "high", "low": "low"}[value]


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def probed_cell(text):
    """kok_mem renamed kok_mem_probed, each transistor's gate through its own 0 V source."""
    lines, devices = [], []
    for line in joined_lines(text):
        words = line.split("$")[0].split()
        if line.startswith(".subckt kok_mem "):
            lines.append(line.replace("kok_mem", "kok_mem_probed", 1))
            continue
        if words and words[0].upper().startswith("X") and len(words) > 5 and words[5] in SLOPE:
            name, drain, gate, source, bulk, model = words[:6]
            sizes = dict(re.findall(r"(\w+)=([\d.eE+-]+)", " ".join(words[6:])))
            sign = -1 if "nfet" in model else 1
            probe = f"vth_{name.lower()}"
            lines.append(f"{probe} {gate}__{name.lower()} {gate} dc 0")
            lines.append(" ".join([name, drain, f"{gate}__{name.lower()}", source, bulk, model] + words[6:]))
            area = float(sizes["w"]) * float(sizes["l"])
            devices.append((name, model, float(sizes["w"]), float(sizes["l"]), sign,
                            SLOPE[model] / math.sqrt(area), probe))
            continue
        lines.append(line)
    return "\n".join(lines), devices


def bench(corner, cell_text, plain_cell, devices):
    memmatch = (ROOT / "benches" / "memmatch.sp").read_text()
    circuit = memmatch.split(".control")[0]
    circuit = "\n".join(line for line in circuit.splitlines()[1:]
                        if not line.startswith(".include"))
    circuit = circuit.replace(" off on off kok_mem\n", " off on off kok_mem_probed\n", 1)
    if "kok_mem_probed" not in circuit:
        raise SystemExit("varsplit: cell A not found in benches/memmatch.sp")
    cells = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    includes = [f".include {cells}"]
    includes += [f".include {ROOT / 'netlist' / name}.spice" for name in ("kok_cmp", "kok_mdac")]
    control = [".control", "set num_threads=1", "option noopiter"]
    cases = [("base", None, 0.0)] + [(device[0], device[6], device[4] * STEP_V) for device in devices]
    for label, probe, value in cases:
        if probe:
            control.append(f"alter v.xa.{probe} dc = {value}")
        for index, x in enumerate(X_UA):
            dhi = corner[1] if x > 0 else 0
            dlo = corner[1] if x >= 0 else 0
            control += [f"alter ixp dc = {x * 1e-6}", f"alter ixn dc = {-x * 1e-6}",
                        f"alter vdhi dc = {dhi}", f"alter vdlo dc = {dlo}", "op",
                        "let current_p = i(vap)", "let current_n = i(van)",
                        f"echo \"result {label} {index} $&current_p $&current_n\"",
                        "destroy all"]
        if probe:
            control.append(f"alter v.xa.{probe} dc = 0")
    control += [".endc", ".end"]
    return "\n".join([header(*corner), *includes, cell_text, plain_cell, circuit, *control]) + "\n"


def run(corner_name, netlist=ROOT / "netlist" / "kok_mem.spice"):
    corner = CORNERS[corner_name]
    plain_cell = Path(netlist).read_text()
    cell_text, devices = probed_cell(plain_cell)
    with tempfile.TemporaryDirectory() as work:
        deck = Path(work, "split.sp")
        deck.write_text(bench(corner, cell_text, plain_cell, devices))
        Path(work, ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    held = {}
    for line in result.stdout.splitlines():
        if line.startswith("result "):
            _, label, index, current_p, current_n = line.split()
            held.setdefault(label, [None] * 3)[int(index)] = (float(current_p) - float(current_n)) / 2
    if result.returncode != 0 or "base" not in held or len(held) != len(devices) + 1 or \
            any(value is None for values in held.values() for value in values):
        raise SystemExit(f"varsplit: ngspice failed at {corner_name}\n{result.stdout[-3000:]}{result.stderr[-2000:]}")
    return corner_name, devices, held


def figures(values):
    gain = (values[2] - values[0]) / (4 * 16e-6)
    return (gain - 1) * 100, values[1] * 1e6


def report(corner_name, devices, held):
    base_gain, base_offset = figures(held["base"])
    rows = []
    for name, model, width, length, _, sigma_v, _ in devices:
        gain, offset = figures(held[name])
        gain_sigma = (gain - base_gain) / STEP_V * sigma_v
        offset_sigma = (offset - base_offset) / STEP_V * sigma_v
        rows.append((name, model.replace("sky130_fd_pr__", ""), width, length, sigma_v * 1e3,
                     gain_sigma, offset_sigma))
    gain_total = math.sqrt(sum(row[5] ** 2 for row in rows))
    offset_total = math.sqrt(sum(row[6] ** 2 for row in rows))
    print(f"== {corner_name}: gain error {base_gain:+.3f} %, offset {base_offset:+.3f} uA at no mismatch")
    print(f"   sigma from the split: gain {gain_total:.3f} %, offset {offset_total:.3f} uA")
    print(f"   {'device':8} {'model':14} {'w':>6} {'l':>5} {'sVth mV':>8} {'gain %':>8} {'share':>6} "
          f"{'offs uA':>8} {'share':>6}")
    for row in sorted(rows, key=lambda row: -(row[5] ** 2 / gain_total ** 2 + row[6] ** 2 / offset_total ** 2)):
        gain_share = row[5] ** 2 / gain_total ** 2 * 100
        offset_share = row[6] ** 2 / offset_total ** 2 * 100
        if gain_share < 0.5 and offset_share < 0.5:
            continue
        print(f"   {row[0]:8} {row[1]:14} {row[2]:6.1f} {row[3]:5.2f} {row[4]:8.3f} {row[5]:8.4f} "
              f"{gain_share:5.1f}% {row[6]:8.4f} {offset_share:5.1f}%")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--netlist", default=str(ROOT / "netlist" / "kok_mem.spice"))
    arguments = parser.parse_args()
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        for result in pool.map(lambda corner: run(corner, arguments.netlist), arguments.corners):
            report(*result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
