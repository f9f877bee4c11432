#!/usr/bin/env python3
"""Loop gains of kok_mem and the MDAC dump, probed by net name in a copy of the bench's netlist."""
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

BENCH_DECK = "benches/stab.sp"
SWEEP = "ac dec 10 10 3g"

# loops: name, instance, nets (one, or the p and n side of a pair), group
LOOPS = [
    ("cmfb", "xa", ("cm",), "cmfb"),
    ("input_fvf", "xa", ("yp", "yn"), "regulation"),
    ("copy_cascode", "xa", ("dp", "dn"), "regulation"),
    ("mirror_diode", "xa", ("gdp", "gdn"), "regulation"),
    ("mirror_output", "xa", ("gop", "gon"), "regulation"),
    ("cell_dump", "xa", ("yd",), "regulation"),
    ("mdac_dump", "xmdac", ("yd",), "regulation"),
    ("mdac_diode_drain", "xmdac", ("gd",), "regulation"),
    ("mdac_copy_drain", "xmdac", ("g1",), "regulation"),
    ("mdac_source_drain_1", "xmdac", ("gs1",), "regulation"),
    ("mdac_source_drain_2", "xmdac", ("gs2",), "regulation"),
]
PROBED_NETS = {
    "kok_mem": ("cm", "yp", "yn", "dp", "dn", "gdp", "gdn", "gop", "gon", "yd"),
    "kok_mdac": ("yd", "gd", "g1", "gs1", "gs2"),
}

# operating points: name, Icm and x in uA
CASES = [
    ("x0", 0.0, 0.0),
    ("x+16", 0.0, 16.0),
    ("x-16", 0.0, -16.0),
    ("icm+4", 4.0, 0.0),
    ("icm-4", -4.0, 0.0),
]
STATES = ("sample", "hold")


class MeasurementError(Exception):
    pass


# netlist copy with probes

def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mos_gate(fields):
    """Index of the gate node in an instance line, or None when it is no MOS."""
    if not fields or fields[0][0].lower() not in "xm":
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) != 5 or "fet" not in positional[-1].lower():
        return None
    return 2


def insert_probes(text, probes):
    """Move every MOS gate on a probed net to NET_brk and join the two sides with a 0 V source.

    probes maps a subcircuit name to its nets. The source vprb_NET runs from the loop's return side
    (the net's drivers) to its forward side (the gates), and iprb_NET injects into the forward side.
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
                moved[current] = {net: 0 for net in probes[current]}
            out.append(line)
            continue
        if lowered[:1] == [".ends"] and current:
            for net in probes[current]:
                out.append(f"vprb_{net} {net} {net}_brk 0")
                out.append(f"iprb_{net} vss {net}_brk 0")
            current = None
            out.append(line)
            continue
        gate = mos_gate(fields) if current else None
        if gate is not None and fields[gate] in probes[current]:
            moved[current][fields[gate]] += 1
            fields[gate] = fields[gate] + "_brk"
            line = " ".join(fields)
        out.append(line)
    for cell, nets in probes.items():
        if cell not in moved:
            raise MeasurementError(f"subcircuit {cell} is not in the netlist")
        for net, count in moved[cell].items():
            if count == 0:
                raise MeasurementError(f"no MOS gate on net {net} of {cell}")
    return "\n".join(out) + "\n"


# analyses

def case_settings(icm, x, state, vdd):
    """Bench sources for one operating point: (source, value) pairs."""
    if x > 4.0:
        high, low = vdd, vdd
    elif x < -4.0:
        high, low = 0.0, 0.0
    else:
        high, low = 0.0, vdd
    sample = state == "sample"
    on = lambda flag: vdd if flag else 0.0
    return [
        ("ixp", (icm + x) * 1e-6),
        ("ixn", (icm - x) * 1e-6),
        ("vsa", on(sample)), ("vsba", on(not sample)),
        ("vdrva", on(not sample)), ("vdrvba", on(sample)),
        ("vsb", on(not sample)), ("vsbb", on(sample)),
        ("vdrvb", on(sample)), ("vdrvbb", on(not sample)),
        ("vina", on(sample)), ("vinab", on(not sample)),
        ("vtoa", 0.0), ("vtob", on(not sample)),
        ("vdhi", high), ("vdlo", low),
        ("vcsel", on(sample)), ("vcselb", on(not sample)),
    ]


def probe_lines(instance, nets, mode, quantity, magnitude):
    """alter lines that set the probe sources of one loop for a voltage or current injection."""
    source = "v" if quantity == "voltage" else "i"
    prefix = "vprb_" if quantity == "voltage" else "iprb_"
    lines = []
    for side, net in enumerate(nets):
        lines.append(f"alter @{source}.{instance}.{prefix}{net}[acmag] = {magnitude}")
        phase = 180 if (mode == "diff" and side == 1 and magnitude) else 0
        lines.append(f"alter @{source}.{instance}.{prefix}{net}[acphase] = {phase}")
    return lines


def loop_block(instance, nets, mode, outfile):
    """Middlebrook's double injection for one loop, written as frequency, Re T, Im T."""
    sign = "-" if mode == "diff" else "+"
    if len(nets) == 1:
        ret, fwd, cur = f"v({instance}.{nets[0]})", f"v({instance}.{nets[0]}_brk)", f"i(v.{instance}.vprb_{nets[0]})"
    else:
        p, n = nets
        ret = f"(v({instance}.{p}) {sign} v({instance}.{n}))"
        fwd = f"(v({instance}.{p}_brk) {sign} v({instance}.{n}_brk))"
        cur = f"((i(v.{instance}.vprb_{p}) {sign} i(v.{instance}.vprb_{n})) / 2)"
    lines = probe_lines(instance, nets, mode, "voltage", 1)
    lines += [SWEEP, f"let tv = -{ret} / {fwd}", "set voltage_plot = $curplot"]
    lines += probe_lines(instance, nets, mode, "voltage", 0)
    lines += probe_lines(instance, nets, mode, "current", 1)
    lines += [SWEEP, f"let returned = {cur}", "let ti = -returned / (1 + returned)"]
    lines += probe_lines(instance, nets, mode, "current", 0)
    lines += [
        "let tv = {$voltage_plot}.tv",
        "let loop_gain = (tv * ti - 1) / (tv + ti + 2)",
        "let gain_re = real(loop_gain)",
        "let gain_im = imag(loop_gain)",
        f"wrdata {outfile} gain_re gain_im",
        "destroy all",
    ]
    return lines


def loop_runs():
    """(loop name, mode, instance, nets, group) for every loop and probe mode."""
    runs = []
    for name, instance, nets, group in LOOPS:
        modes = ("single",) if len(nets) == 1 else ("diff", "cm")
        for mode in modes:
            runs.append((name, mode, instance, nets, group))
    return runs


def state_settings(case, state, vdd, held=None):
    """alter lines that put the bench into one case and state."""
    _, icm, x = case
    lines = [f"alter @{source}[dc] = {value:.6g}" for source, value in case_settings(icm, x, state, vdd)]
    if held:
        lines += [f"alter @vhp[dc] = {held[0]:.6g}", f"alter @vhn[dc] = {held[1]:.6g}"]
    return lines


def operating_point_control(vdd):
    """One run that finds every case's operating point and writes it for the nodesets."""
    lines = [".control", "set num_threads=1", "set filetype=ascii", "option noopiter"]
    for case in CASES:
        for state in STATES:
            lines += state_settings(case, state, vdd)
            if state == "hold":
                lines += ["alter @vhp[dc] = $held_p", "alter @vhn[dc] = $held_n"]
            lines += ["op", f"write op_{case[0]}_{state}.raw all"]
            if state == "sample":
                lines += ["let gate_p = v(xa.gp)", "let gate_n = v(xa.gn)",
                          'set held_p = "$&gate_p"', 'set held_n = "$&gate_n"']
            lines.append("destroy all")
    return lines + [".endc", ".end"]


def loop_control(case, state, vdd, held):
    """Every loop's sweeps at one operating point."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option klu"]
    lines += state_settings(case, state, vdd, held)
    for name, mode, instance, nets, _ in loop_runs():
        lines += loop_block(instance, nets, mode, f"loop_{case[0]}_{state}_{name}_{mode}.txt")
    return lines + [".endc", ".end"]


def read_operating_point(text):
    """Node voltages of an ascii raw file written by 'write' after 'op'."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        names = [lines[names_at + k].split()[1] for k in range(count)]
        values = [float(lines[values_at].split()[1])]
        values += [float(lines[values_at + k].strip()) for k in range(1, count)]
    except (StopIteration, ValueError, IndexError):
        raise MeasurementError("the operating point file is garbled") from None
    return dict(zip(names, values))


def nodesets(voltages):
    """.nodeset lines for every node voltage, the devices' own inner nodes (NAME#body) included.

    Without the inner nodes each sweep's operating point took 38 Newton steps, with them 8.
    """
    return [f".nodeset {name}={value:.9g}" for name, value in voltages.items() if name.startswith("v(")]


# margins

def read_loop(text):
    """(frequency, complex loop gain) rows of a wrdata file with a frequency scale."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise MeasurementError("the loop file has no sweep")
    header = rows[0]
    if len(header) != 3 or header[1:] != ["gain_re", "gain_im"]:
        raise MeasurementError(f"unexpected header {' '.join(header)!r}")
    points = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != 3:
            raise MeasurementError(f"line {number} has {len(fields)} fields, expected 3")
        try:
            frequency, real, imag = (float(field) for field in fields)
        except ValueError as error:
            raise MeasurementError(f"line {number}: {error}") from None
        if not all(math.isfinite(value) for value in (frequency, real, imag)):
            raise MeasurementError(f"line {number} is not finite")
        points.append((frequency, complex(real, imag)))
    frequencies = [point[0] for point in points]
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasurementError("the frequencies do not rise")
    return points


def unwrapped_phase(points):
    """Phase in degrees, continuous, with the first point within (-180, 180]."""
    phases = []
    for _, gain in points:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            while phase - phases[-1] > 180:
                phase -= 360
            while phase - phases[-1] < -180:
                phase += 360
        phases.append(phase)
    return phases


def phase_margin(points):
    """(worst margin in degrees, its crossover in Hz) over every unity-gain crossing.

    The margin at a crossing is 180 less the phase's distance from that at DC of a negative feedback
    loop, so a loop that is positive at DC has no margin. A loop whose gain never crosses unity fails.
    """
    magnitudes = [abs(gain) for _, gain in points]
    phases = unwrapped_phase(points)
    crossings = []
    for k in range(len(points) - 1):
        a, b = magnitudes[k], magnitudes[k + 1]
        if (a - 1.0) * (b - 1.0) < 0 or (a != b and b == 1.0):
            share = (math.log(a) / (math.log(a) - math.log(b))) if a > 0 and b > 0 else 0.5
            f0, f1 = points[k][0], points[k + 1][0]
            frequency = f0 * (f1 / f0) ** share
            phase = phases[k] + share * (phases[k + 1] - phases[k])
            crossings.append((180.0 - abs(phase), frequency))
    if magnitudes[0] > 1.0 and abs(phases[0]) > 90.0:
        crossings.append((0.0, points[0][0]))
    if not crossings:
        raise MeasurementError(
            f"no unity-gain crossing between {points[0][0]:.3g} and {points[-1][0]:.3g} Hz "
            f"(gain {min(magnitudes):.3g} to {max(magnitudes):.3g})")
    return min(crossings)


def worst(margins):
    """The smallest margin of (margin, label) pairs."""
    if not margins:
        raise MeasurementError("no loop was measured")
    return min(margins)


def summarise(folder):
    """Margins of every loop file in folder, and the two figures of the bench."""
    groups = {"cmfb": [], "regulation": []}
    lines = []
    for case, _, _ in CASES:
        for state in STATES:
            for name, mode, _, _, group in loop_runs():
                path = Path(folder) / f"loop_{case}_{state}_{name}_{mode}.txt"
                if not path.is_file():
                    raise MeasurementError(f"{path.name} was not written")
                points = read_loop(path.read_text())
                margin, crossover = phase_margin(points)
                dc_db = 20 * math.log10(abs(points[0][1]))
                label = f"{name} {mode} {case} {state}"
                lines.append(f"loop {label}: dc gain {dc_db:.1f} dB, crossover {crossover:.4g} Hz, "
                             f"margin {margin:.1f} deg")
                groups[group].append((margin, label))
    return groups, lines


def run_deck(folder, name, lines):
    """Write and run one ngspice deck in folder; any error line fails the bench."""
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    errors = [line for line in result.stdout.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        print("\n".join(errors[:10]))
        raise MeasurementError(f"{name}: ngspice ended with {result.returncode} and {len(errors)} error lines")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])

    (folder / "cells_probed.spice").write_text(insert_probes(netlist, PROBED_NETS))
    circuit = ["* stab run", f".include {header}", ".include cells_probed.spice"]
    circuit += Path(BENCH_DECK).read_text().splitlines()[1:]

    # Each sweep's own operating point needs gmin stepping from scratch, which made a run take
    # 15 minutes. The points are found once, and each case then runs from its own nodesets.
    run_deck(folder, "stab_op", circuit + operating_point_control(vdd))
    for case in CASES:
        held = None
        for state in STATES:
            path = folder / f"op_{case[0]}_{state}.raw"
            if not path.is_file():
                raise MeasurementError(f"{path.name} was not written")
            voltages = read_operating_point(path.read_text())
            if state == "sample":
                held = (voltages["v(xa.gp)"], voltages["v(xa.gn)"])
            deck = circuit + nodesets(voltages) + loop_control(case, state, vdd, held if state == "hold" else None)
            run_deck(folder, f"stab_{case[0]}_{state}", deck)

    groups, lines = summarise(folder)
    print("\n".join(lines))
    cmfb, cmfb_label = worst(groups["cmfb"])
    regulation, regulation_label = worst(groups["regulation"])
    print(f"worst cmfb loop: {cmfb_label}")
    print(f"worst regulation loop: {regulation_label}")
    print(f"cmfb_pm_deg = {cmfb:.2f}")
    print(f"reg_pm_deg = {regulation:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, KeyError) as error:
        print(f"stab: {error}")
        sys.exit(1)
