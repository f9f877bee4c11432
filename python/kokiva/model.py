#!/usr/bin/env python3
"""Model bench: block decks at the corner, the real-number model's parameters fitted from them, and
the model's linearity and SNDR in Icarus."""
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kokiva.cmp import nodesets, operating_point_control, split_control
from kokiva.conv_codes import MeasurementError
from kokiva.linearity import LinearityError, code_density, read_codes, sndr_db
from kokiva.thresholds import RECORDS_FILE, RecordError, read_records, thresholds
from kokiva.topshift import body, read_figure, run_ngspice

FULL_SCALE_UA = 16.0
LSB_UA = FULL_SCALE_UA / 128
REFERENCE_UA = 8.0

# held-output deck: mem's circuit, one case a 400 ns frame, A sampling in the first half
FRAME_S = 400e-9
INPUT_LEAD_S = 150e-9
MDAC_FROM_S = 251e-9
MDAC_TO_S = 402e-9
HELD_FROM_S = 370e-9
HELD_TO_S = 395e-9
# The extracted cell recovers slowly from its operating point, so four frames are not measured.
WARM_FRAMES = [(0.0, 0.0), (0.0, 0.0), (16.0, 0.0), (-16.0, 0.0)]
RAMP_UA = [-16.0, -12.0, -8.0, -4.0, 0.0, 4.0, 8.0, 12.0, 16.0]
# +16 after -16 against +16 after +12 gives the settled fraction; +8 at Icm = 4 uA the common-mode leak
STEP_FRAMES = [(-16.0, 0.0), (16.0, 0.0), (8.0, 4.0)]
# aperture: a last frame whose input ramps from -8 to +8 uA across A's switch edge, 0.08 uA/ns; the
# held value gives the instant at which the cell took its sample
APERTURE_SPAN_UA = 8.0
APERTURE_FROM_S = 100e-9
APERTURE_TO_S = 300e-9

# code density: a ramp 4.5 uA past both ends, which a cell's gain error of a few percent needs to
# reach codes 0 and 255, at 32 conversions an LSB (0.03 LSB a hit, with no noise in the ramp runs)
RAMP_HITS_PER_LSB = 32
RAMP_OVERDRIVE_UA = 4.5
# coherent tone: 1967 cycles in 4096 conversions at 500 kS/s is 240.11 kHz, and 1967 is odd
TONE_LENGTH = 4096
TONE_CYCLES = 1967
TONE_AMPLITUDE_UA = 15.5

# Mismatch comes from this bench's own operating-point samples of kok_mem and the comparator's static
# path, seeds 1 to N as signoff numbers memmatch's samples, so sample k repeats memmatch's sample k.
# A sample deck costs about 6 s of CPU (nine operating points), and 40 of them on three threads take
# about 80 s, which with the fit decks and 118 model ramps keeps the bench near 3 minutes a corner on
# a loaded machine. 40 samples give each sigma within +/-22 % at 95 % confidence.
MISMATCH_SAMPLES = 40
# secant search of each comparator's static threshold, from two points 2 uA apart
THRESHOLD_CENTRES_UA = {"hi": 4.0, "lo": -4.0}
THRESHOLD_SPAN_UA = 1.0
THRESHOLD_PLACEMENT_UA = 1.5
MONTE_CARLO_CONVERTERS = 100
MONTE_CARLO_SEED = 2026
WORKERS = 3
YIELD_LIMIT_LSB = 0.75

ROOT = Path.cwd()
MODEL_SOURCES = ["rtl/kokiva_seq.sv", "model/kokiva_model.sv", "model/kokiva_model_tb.sv"]


class FitError(Exception):
    pass


def digit(x_ua):
    if x_ua > FULL_SCALE_UA / 4:
        return 1
    if x_ua < -FULL_SCALE_UA / 4:
        return -1
    return 0


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4e} {value:.4e}" for time, value in points) + ")"


def held_frames():
    return WARM_FRAMES + [(x, 0.0) for x in RAMP_UA] + STEP_FRAMES + [(-APERTURE_SPAN_UA, 0.0)]


def aperture_frame():
    return len(held_frames()) - 1


def held_sources(frames):
    """Mirror model and MDAC stand-in for one case a frame."""
    mdac_p, mdac_n = [(0.0, 0.0)], [(0.0, 0.0)]
    first_x, first_icm = frames[0]
    input_p = [(0.0, (first_icm + first_x) * 1e-6)]
    input_n = [(0.0, (first_icm - first_x) * 1e-6)]
    for index, (x, icm) in enumerate(frames):
        start = index * FRAME_S
        if index > 0:
            previous_x, previous_icm = frames[index - 1]
            change = start - INPUT_LEAD_S
            input_p += [(change, (previous_icm + previous_x) * 1e-6), (change + 10e-9, (icm + x) * 1e-6)]
            input_n += [(change, (previous_icm - previous_x) * 1e-6), (change + 10e-9, (icm - x) * 1e-6)]
        step = -digit(x) * FULL_SCALE_UA * 1e-6
        if index == aperture_frame():
            # the sample lands near x = -1.6 uA, digit 0
            step = 0.0
            for points, sign in ((input_p, 1), (input_n, -1)):
                points += [(start + APERTURE_FROM_S, (icm - sign * APERTURE_SPAN_UA) * 1e-6),
                           (start + APERTURE_TO_S, (icm + sign * APERTURE_SPAN_UA) * 1e-6)]
        if step:
            for points, sign in ((mdac_p, 1), (mdac_n, -1)):
                points += [(start + MDAC_FROM_S, 0.0), (start + MDAC_FROM_S + 1e-9, sign * step),
                           (start + MDAC_TO_S, sign * step), (start + MDAC_TO_S + 1e-9, 0.0)]
    return "\n".join([
        "* mirror model",
        f"ixp vss mp {pwl(input_p)}",
        f"ixn vss mn {pwl(input_n)}",
        "rmp mp vret 5meg", "rmn mn vret 5meg", "cmp mp vss 0.5p", "cmn mn vss 0.5p", "vret vret vss 0.9",
        "",
        "* MDAC stand-in",
        f"imdp vss b_p {pwl(mdac_p)}",
        f"imdn vss b_n {pwl(mdac_n)}",
        "",
    ])


def held_control(frames):
    lines = [".control", "set num_threads=1", "save i(vap) i(van) v(s_a) v(vdd)",
             f"tran 0.5n {len(frames) * FRAME_S:.4e} 0 1n"]
    for index in range(len(WARM_FRAMES), len(frames)):
        start = index * FRAME_S
        lines += [
            f"meas tran heldp_{index} avg i(vap) from={start + HELD_FROM_S:.4e} to={start + HELD_TO_S:.4e}",
            f"meas tran heldn_{index} avg i(van) from={start + HELD_FROM_S:.4e} to={start + HELD_TO_S:.4e}",
            f"let held_{index} = (heldp_{index} - heldn_{index}) / 2 * 1e6",
            f'echo "held_{index} = $&held_{index}"',
        ]
    start = aperture_frame() * FRAME_S
    lines += ["let half_supply = v(vdd)[0] / 2",
              f"meas tran switch_edge when v(s_a)=$&half_supply fall=1 td={start + APERTURE_FROM_S:.4e}",
              "let switch_edge_ns = switch_edge * 1e9", 'echo "switch_edge_ns = $&switch_edge_ns"']
    return "\n".join(lines + [".endc", ".end", ""])


def held_phases():
    """Switch phases for one case a frame: A samples the pins in the first half and holds into B in the
    second, whose outputs stay in its dump. A's outputs join B with the MDAC stand-in, as the clock
    generator steers them with the MDAC window."""
    period = f"{FRAME_S * 1e9:g}n"
    steer = f"{MDAC_FROM_S * 1e9:g}n"
    steer_width = f"{(MDAC_TO_S - MDAC_FROM_S) * 1e9 - 1:g}n"
    return "\n".join([
        "* phases",
        f"vsa s_a_src vss pulse({{vdd}} 0 200n 1n 1n 204n {period})",
        f"vsba sb_a_src vss pulse(0 {{vdd}} 200n 1n 1n 204n {period})",
        f"vdrva drv_a_src vss pulse(0 {{vdd}} {steer} 1n 1n {steer_width} {period})",
        f"vdrvba drvb_a_src vss pulse({{vdd}} 0 {steer} 1n 1n {steer_width} {period})",
        f"vsb s_b_src s_b_run pulse(0 {{vdd}} 205n 1n 1n 194n {period})",
        f"vsbb sb_b_src sb_b_run pulse({{vdd}} 0 205n 1n 1n 194n {period})",
        "vrstb s_b_run vss pulse({vdd} 0 190n 1n 1n 1 2)",
        "vrstbb sb_b_run vss pulse({-vdd} 0 190n 1n 1n 1 2)",
        "vdrvb drv_b_src vss 0",
        "vdrvbb drvb_b_src vss {vdd}",
        "rsa s_a_src s_a 300", "rsba sb_a_src sb_a 300", "rdrva drv_a_src drv_a 300",
        "rdrvba drvb_a_src drvb_a 300", "rsb s_b_src s_b 300", "rsbb sb_b_src sb_b 300",
        "rdrvb drv_b_src drv_b 300", "rdrvbb drvb_b_src drvb_b 300",
        "",
        "* input steering",
        f"vina ina_src vss pulse(0 {{vdd}} 3n 1n 1n 196n {period})",
        f"vinab inab_src vss pulse({{vdd}} 0 3n 1n 1n 196n {period})",
        "rina ina_src ina 300", "rinab inab_src inab 300",
        "xsip mp ina a_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6",
        "xsin mn ina a_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6",
        "xsdp mp inab park vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6",
        "xsdn mn inab park vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6",
        "vpark park vss 0.46",
        "",
    ])


def held_deck(header, netlist):
    """mem's cells, loads and bias up to its phases, with this bench's frames, cases and measures.
    mem runs frames of three cycles, so its phases are not taken."""
    text = body(ROOT / "benches/mem.sp", ROOT)
    marker = text.find("* phases")
    if marker < 0:
        raise MeasurementError("benches/mem.sp has no '* phases' section to cut at")
    frames = held_frames()
    return ("* model: held output of kok_mem against its input, one case a frame\n" + header
            + f".include {netlist}\n" + text[:marker] + held_phases() + held_sources(frames)
            + held_control(frames))


def fit_cell(log):
    """Gain, offset, 2nd and 3rd order of the held output against twice the input, the settled
    fraction and the common-mode leak."""
    frames = held_frames()
    held = {index: read_figure(log, f"held_{index}") for index in range(len(WARM_FRAMES), len(frames))}
    ramp = [len(WARM_FRAMES) + position for position in range(len(RAMP_UA))]
    twice = np.array([2 * RAMP_UA[position] for position in range(len(RAMP_UA))])
    values = np.array([held[index] for index in ramp])
    if not np.all(np.isfinite(values)):
        raise FitError("a held output is not a number")
    third, second, gain, offset = np.polyfit(twice, values, 3)
    residual = values - np.polyval([third, second, gain, offset], twice)
    if not 0.8 < gain < 1.2:
        raise FitError(f"held-output gain {gain:.4f} is not near 1")

    # +16 after -16 against +16 after +12
    after_low, after_high, common = (len(WARM_FRAMES) + len(RAMP_UA) + position for position in range(3))
    top_after_step = held[after_high]
    top_after_ramp = held[ramp[-1]]
    swing = held[ramp[-2]] - held[after_low]
    settled = 1.0 - (top_after_ramp - top_after_step) / swing

    # +8 at Icm = 4 uA, after +16, against +8 after +4, each corrected for its own previous sample
    eight = ramp[RAMP_UA.index(8.0)]
    unsettled = 1.0 - settled
    own_common = (held[common] - unsettled * held[after_high]) / settled
    own_eight = (held[eight] - unsettled * held[eight - 1]) / settled
    cm_to_diff = (own_common - own_eight) / (2 * gain * STEP_FRAMES[2][1])
    return {
        "gain": gain, "offset_ua": offset, "second": second, "third": third,
        "fit_residual_na": float(np.max(np.abs(residual))) * 1e3,
        "settled": settled, "cm_to_diff": cm_to_diff,
        "held_err_na": float(np.max(np.abs(values - twice))) * 1e3,
        "aperture_ns": aperture_ns(held[aperture_frame()], read_figure(log, "switch_edge_ns"),
                                   [third, second, gain, offset]),
    }


def aperture_ns(held, switch_edge_ns, polynomial):
    """Time from the instant at which the ramp frame's input equalled its held value to A's switch
    edge. The held value is taken back through the fitted cell to the input."""
    third, second, gain, offset = polynomial
    twice = (held - offset) / gain
    for _ in range(20):
        twice -= (np.polyval(polynomial, twice) - held) / (gain + 2 * second * twice + 3 * third * twice ** 2)
    sampled_ua = twice / 2
    if not abs(sampled_ua) < APERTURE_SPAN_UA:
        raise FitError(f"the ramp frame held {held:.4g} uA, outside its ramp")
    start_ns = (aperture_frame() * FRAME_S + APERTURE_FROM_S) * 1e9
    rate = 2 * APERTURE_SPAN_UA / ((APERTURE_TO_S - APERTURE_FROM_S) * 1e9)
    sampled_ns = start_ns + (sampled_ua + APERTURE_SPAN_UA) / rate
    return switch_edge_ns - sampled_ns


def comparator_thresholds(header, netlist, folder):
    """Thresholds of cell A's comparator legs by bisection, as the cmp bench finds them."""
    circuit, control = split_control(body(ROOT / "benches/cmp.sp", ROOT))
    top = header + f".include {netlist}\n" + circuit
    (folder / "cmp_op.ic").unlink(missing_ok=True)
    deck = folder / "model_cmp_op.sp"
    deck.write_text("* model: comparator operating point\n" + top + "\n".join(operating_point_control()) + "\n")
    run_ngspice(deck, folder)
    node_file = folder / "cmp_op.ic"
    if not node_file.is_file():
        raise MeasurementError("cmp_op.ic was not written")
    (folder / RECORDS_FILE).unlink(missing_ok=True)
    deck = folder / "model_cmp.sp"
    deck.write_text("* model: comparator searches\n" + top + "\n".join(nodesets(node_file.read_text()))
                    + "\n" + control)
    run_ngspice(deck, folder)
    return thresholds(read_records((folder / RECORDS_FILE).read_text()))


def mdac_full_scale(header, netlist, folder):
    """MDAC full scale scaled to an exact 8 uA reference, since the bench's reference carries its
    20 MOhm share."""
    deck = folder / "model_mdac.sp"
    deck.write_text("* model: MDAC full scale\n" + header + f".include {netlist}\n"
                    + body(ROOT / "benches/mdac.sp", ROOT))
    log = run_ngspice(deck, folder)
    full_scale = read_figure(log, "fs_ua")
    reference = read_figure(log, "iref_ua")
    return full_scale, full_scale * REFERENCE_UA / reference


def sample_noise(header, netlist, folder):
    """rms noise of one sample in nA, referred to the sampling cell's input: A sampling the input,
    and B sampling while A holds."""
    deck = folder / "model_noise.sp"
    deck.write_text("* model: noise of one sample\n" + header + f".include {netlist}\n"
                    + body(ROOT / "benches/model_noise.sp", ROOT))
    log = run_ngspice(deck, folder)
    first = read_figure(log, "gate_noise_a") / read_figure(log, "gate_gain_a") * 1e9
    later = read_figure(log, "gate_noise_b") / read_figure(log, "gate_gain_b") * 1e9
    if not (math.isfinite(first) and math.isfinite(later) and first > 0 and later > 0):
        raise FitError(f"noise of one sample is {first} and {later} nA")
    return first, later


def sample_header(header, seed):
    """The corner's header with the kit's mismatch sections on and the given seed."""
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.IGNORECASE)
    option = re.compile(r"^\.option\b.*\bseed\s*=\s*\d+", re.IGNORECASE)
    lines = header.splitlines()
    if sum(1 for line in lines if switch.match(line)) != 1:
        raise MeasurementError("the header does not set MC_MM_SWITCH=0 exactly once")
    if sum(1 for line in lines if option.match(line)) != 1:
        raise MeasurementError("the header does not set a seed exactly once")
    kept = []
    for line in lines:
        if switch.match(line):
            line = ".param MC_MM_SWITCH=1"
        elif option.match(line):
            line = re.sub(r"\bseed\s*=\s*\d+", f"seed={seed}", line, flags=re.IGNORECASE)
        kept.append(line)
    return "\n".join(kept) + "\n"


def operating_point(name, x_ua, dhi, dlo, probes):
    """Control lines of one operating point at x, each probe copied out under NAME_PROBE. Every
    value is read from the op plot it belongs to, so a failed operating point leaves the figure
    unset rather than holding the previous case's value."""
    lines = [f"let xp = ({x_ua}) * 1e-6", "let xn = -xp", "alter ixp dc = $&xp", "alter ixn dc = $&xn",
             f"let dhi_v = {dhi}", f"let dlo_v = {dlo}", "alter vdhi dc = $&dhi_v", "alter vdlo dc = $&dlo_v",
             "op"]
    for probe, expression in probes.items():
        lines.append(f"let {probe}_now = {expression}")
    lines.append("setplot const")
    for probe in probes:
        lines += [f"let {name}_{probe} = op1.{probe}_now", f'echo "{name}_{probe} = $&{name}_{probe}"']
    return lines + ["destroy op1"]


HELD_PROBE = {"held": "(i(vap) - i(van)) / 2 * 1e6"}
CELL_CASES = [("m16", -16.0, "0", "0"), ("zero", 0.0, "0", "supply"), ("p16", 16.0, "supply", "supply")]


def mismatch_control(nodes):
    """Held output of cell A at x = -16, 0 and +16 uA with each case's digit, as memmatch measures
    it, then each comparator's preamp output around its threshold: two points and one secant step,
    all at digit 0."""
    # KLU halves the time of each operating point here, and these decks run no .noise, which it breaks.
    lines = [".control", "set num_threads=1", "option klu", "let supply = @vdd[dc]"]
    for name, x, dhi, dlo in CELL_CASES:
        lines += operating_point(name, x, dhi, dlo, HELD_PROBE)
    for comparator, centre in THRESHOLD_CENTRES_UA.items():
        probes = dict(HELD_PROBE, preamp=f"v(xcmp.x{comparator}.xa) - v(xcmp.x{comparator}.xb)")
        for step, x in ((0, centre - THRESHOLD_SPAN_UA), (1, centre + THRESHOLD_SPAN_UA)):
            lines += operating_point(f"{comparator}{step}", x, "0", "supply", probes)
            lines += [f"let {comparator}{step}_x = {x}", f'echo "{comparator}{step}_x = $&{comparator}{step}_x"']
        lines += [f"let {comparator}2_x = {comparator}0_x - {comparator}0_preamp * ({comparator}1_x - {comparator}0_x)"
                  f" / ({comparator}1_preamp - {comparator}0_preamp)",
                  f'echo "{comparator}2_x = $&{comparator}2_x"']
        lines += operating_point(f"{comparator}2", f"{comparator}2_x", "0", "supply", probes)
    return "\n".join(nodes + lines + [".endc", ".end", ""])


def mismatch_circuit():
    """memmatch's circuit, both cells and the comparator wired as in the converter, without its
    control section."""
    circuit, _ = split_control(body(ROOT / "benches/memmatch.sp", ROOT))
    for source in ("ixp", "ixn", "vdhi", "vdlo", "vap", "van"):
        if not re.search(rf"^{source}\s", circuit, re.MULTILINE):
            raise MeasurementError(f"benches/memmatch.sp has no {source}")
    return circuit


def number(log, name):
    """The one finite value printed as NAME = value."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{name} is printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {found[0]}")
    return value


def crossing(points):
    """(x, held) where the preamp output crosses zero, from [(x, preamp, held), ...]: on the line
    through the two points nearest zero, which after the secant step lie close to it."""
    if len(points) < 2:
        raise MeasurementError("a threshold needs two points")
    first, second = sorted(points, key=lambda point: abs(point[1]))[:2]
    if first[1] == second[1]:
        raise MeasurementError("the preamp output does not move with x")
    weight = first[1] / (first[1] - second[1])
    return (first[0] + weight * (second[0] - first[0]), first[2] + weight * (second[2] - first[2]))


def sample_figures(log):
    """A sample's cell gain error and offset, and each comparator's threshold referred to x and to
    the residue that the model compares (held output over two at the threshold)."""
    held = {name: number(log, f"{name}_held") for name, *_ in CELL_CASES}
    gain = (held["p16"] - held["m16"]) / (4 * 16.0)
    figures = {"gain_err_pct": (gain - 1) * 100, "offset_ua": held["zero"]}
    for comparator in THRESHOLD_CENTRES_UA:
        points = [(number(log, f"{comparator}{step}_x"), number(log, f"{comparator}{step}_preamp"),
                   number(log, f"{comparator}{step}_held")) for step in range(3)]
        x, residue_held = crossing(points)
        figures[f"thr_{comparator}_x_ua"] = x
        figures[f"thr_{comparator}_ua"] = residue_held / 2
    return figures


def mismatch_nodes(header, netlist, folder):
    """Nodesets from the operating point without mismatch, from which each sample's operating
    points converge in about half the time of a cold start."""
    deck = folder / "mismatch_op.sp"
    node_file = folder / "mismatch_op.ic"
    node_file.unlink(missing_ok=True)
    deck.write_text("* model: operating point without mismatch\n" + header + f".include {netlist}\n"
                    + mismatch_circuit()
                    + "\n".join([".control", "set num_threads=1", "option klu", "let supply = @vdd[dc]",
                                 "alter vdlo dc = $&supply", "op", f"wrnodev {node_file.name}",
                                 ".endc", ".end", ""]))
    run_ngspice(deck, folder)
    if not node_file.is_file():
        raise MeasurementError(f"{node_file.name} was not written")
    return nodesets(node_file.read_text())


def mismatch_sample(header, netlist, folder, nodes, seed):
    deck = folder / f"mismatch_{seed}.sp"
    deck.write_text(f"* model: mismatch sample {seed} of kok_mem and the comparator's static path\n"
                    + sample_header(header, seed) + f".include {netlist}\n" + mismatch_circuit()
                    + mismatch_control(nodes))
    return dict(sample_figures(run_ngspice(deck, folder)), seed=seed)


SAMPLE_COLUMNS = ["seed", "gain_err_pct", "offset_ua", "thr_hi_x_ua", "thr_hi_ua", "thr_lo_x_ua", "thr_lo_ua"]


def write_samples(path, samples):
    lines = [" ".join(SAMPLE_COLUMNS)]
    lines += [" ".join(f"{sample[column]:.9g}" for column in SAMPLE_COLUMNS) for sample in samples]
    path.write_text("\n".join(lines) + "\n")


def read_samples(text):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != SAMPLE_COLUMNS:
        raise MeasurementError("the samples file does not start with its column names")
    samples = []
    for number_, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(SAMPLE_COLUMNS):
            raise MeasurementError(f"samples line {number_} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"samples line {number_} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"samples line {number_} holds a value that is not finite")
        samples.append(dict(zip(SAMPLE_COLUMNS, values)))
    return samples


def read_parameters(text):
    parameters = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        key, separator, value = line.partition("=")
        try:
            parameters[key.strip()] = float(value)
        except ValueError:
            raise MeasurementError(f"parameter line {line!r} is not KEY = number") from None
        if not separator:
            raise MeasurementError(f"parameter line {line!r} is not KEY = number")
    return parameters


# a cell's deviations, in the order of the covariance matrix
DEVIATIONS = ["gain", "offset_ua", "thr_hi_ua", "thr_lo_ua"]


def deviation_covariance(samples):
    """Covariance of a cell's gain (as a fraction), offset and two comparator thresholds (residue
    referred) over the samples, which keeps their correlation: M1's gate drives both the outputs and
    the comparator copy."""
    if len(samples) < 10:
        raise MeasurementError(f"{len(samples)} mismatch samples are too few for a sigma")
    table = np.array([[sample["gain_err_pct"] / 100, sample["offset_ua"], sample["thr_hi_ua"],
                       sample["thr_lo_ua"]] for sample in samples])
    covariance = np.cov(table, rowvar=False, ddof=1)
    # A spread below a millionth of a percent or of a uA is the print resolution, not mismatch.
    if not np.all(np.isfinite(covariance)) or np.any(np.sqrt(np.diag(covariance)) < [1e-8, 1e-6, 1e-6, 1e-6]):
        raise MeasurementError("the mismatch samples give no spread")
    return covariance


def sigmas(covariance):
    return dict(zip(DEVIATIONS, np.sqrt(np.diag(covariance))))


def write_parameters(path, parameters):
    path.write_text("".join(f"{key} = {value:.9g}\n" for key, value in parameters.items()))


def compile_model(folder):
    image = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / name) for name in MODEL_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()}")
    return image


def run_model(image, folder, name, inputs_ua, parameters):
    """Codes of the model for a list of inputs, with its own parameter file."""
    stimulus = folder / f"{name}_inputs.txt"
    stimulus.write_text("".join(f"{x:.9f} 0\n" for x in inputs_ua))
    params = folder / f"{name}_params.txt"
    write_parameters(params, parameters)
    codes = folder / f"{name}_codes.txt"
    codes.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+stimulus={stimulus.name}", f"+codes={codes.name}",
                             f"+params={params.name}"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    values = read_codes(codes.read_text())
    if len(values) != len(inputs_ua):
        raise MeasurementError(f"model run {name} gave {len(values)} codes for {len(inputs_ua)} inputs")
    return values


def ramp_inputs():
    low = -FULL_SCALE_UA - RAMP_OVERDRIVE_UA
    count = int(round(2 * (FULL_SCALE_UA + RAMP_OVERDRIVE_UA) / LSB_UA * RAMP_HITS_PER_LSB))
    return low + (np.arange(count) + 0.5) * (LSB_UA / RAMP_HITS_PER_LSB)


def tone_inputs():
    return TONE_AMPLITUDE_UA * np.sin(2 * math.pi * TONE_CYCLES * np.arange(TONE_LENGTH) / TONE_LENGTH)


def mismatch_cases(nominal, sigma):
    """Cells at 3 sigma of gain and offset in each combination of signs, thresholds 1.5 uA outward
    and inward."""
    cases = []
    for gain_signs in ((1, -1), (-1, 1), (1, 1), (-1, -1)):
        for offset_signs in ((1, -1), (-1, 1)):
            for placement in (THRESHOLD_PLACEMENT_UA, -THRESHOLD_PLACEMENT_UA):
                case = dict(nominal)
                for cell, gain_sign, offset_sign in zip("ab", gain_signs, offset_signs):
                    case[f"gain_{cell}"] = nominal[f"gain_{cell}"] * (1 + 3 * gain_sign * sigma["gain"])
                    case[f"offset_{cell}_ua"] = nominal[f"offset_{cell}_ua"] + 3 * offset_sign * sigma["offset_ua"]
                    case[f"cmp_hi_offset_{cell}_ua"] = placement
                    case[f"cmp_lo_offset_{cell}_ua"] = -placement
                cases.append(case)
    return cases


def monte_carlo_cases(nominal, covariance, corner, count=MONTE_CARLO_CONVERTERS):
    """Converters whose two cells each take a joint draw of the sample covariance. The draws are
    made one converter after another, so the first 100 of a longer run are the bench's own."""
    generator = np.random.default_rng([MONTE_CARLO_SEED, sum(map(ord, corner))])
    factor = np.linalg.cholesky(covariance)
    cases = []
    for number_ in range(count):
        case = dict(nominal)
        for cell in "ab":
            gain, offset, high, low = factor @ generator.standard_normal(len(DEVIATIONS))
            case[f"gain_{cell}"] = nominal[f"gain_{cell}"] * (1 + gain)
            case[f"offset_{cell}_ua"] = nominal[f"offset_{cell}_ua"] + offset
            case[f"cmp_hi_offset_{cell}_ua"] = high
            case[f"cmp_lo_offset_{cell}_ua"] = low
        case["seed"] = nominal["seed"] + number_ + 1
        cases.append(case)
    return cases


def converter_figures(samples):
    """The Monte-Carlo rows from the ramp figures of each converter."""
    worst_dnl = np.array([abs(figure["dnl_worst"]) for figure in samples])
    within = sum(1 for figure in samples if not figure["missing"] and abs(figure["dnl_worst"]) <= YIELD_LIMIT_LSB)
    return {
        "dnl_mc_worst_lsb": float(worst_dnl.max()),
        "dnl_mc_3sigma_lsb": float(worst_dnl.mean() + 3 * worst_dnl.std(ddof=1)),
        "mc_missing_converters": sum(1 for figure in samples if figure["missing"]),
        "dnl_yield_pct": 100.0 * within / len(samples),
    }


def ramp_figures(image, folder, name, parameters):
    """Code density of a noise-free ramp. The static figures are taken without noise, which would
    dither the histogram and hide a missing code."""
    static = dict(parameters, noise_first_na=0.0, noise_na=0.0)

    # The ramp runs RAMP_OVERDRIVE_UA past both ends, so an end code it never hits is one that
    # the converter cannot give, and it counts as missing.
    return code_density(run_model(image, folder, name, ramp_inputs(), static), unreached_end_missing=True)


def submit_fit(header, netlist, folder, pool):
    deck = folder / "model_held.sp"
    deck.write_text(held_deck(header, netlist))
    return {
        "cell": pool.submit(lambda: fit_cell(run_ngspice(deck, folder))),
        "comparator": pool.submit(comparator_thresholds, header, netlist, folder),
        "full_scale": pool.submit(mdac_full_scale, header, netlist, folder),
        "noise": pool.submit(sample_noise, header, netlist, folder),
    }


def collect_fit(futures, folder):
    cell = futures["cell"].result()
    comparator = futures["comparator"].result()
    full_scale_bench, full_scale = futures["full_scale"].result()
    noise_first, noise_later = futures["noise"].result()

    # Both cells take the one fitted cell, and both comparator pairs cell A's thresholds.
    parameters = {}
    for name in "ab":
        parameters.update({f"gain_{name}": cell["gain"], f"offset_{name}_ua": cell["offset_ua"],
                           f"second_{name}": cell["second"], f"third_{name}": cell["third"]})
    parameters.update({
        "settled": cell["settled"], "noise_first_na": noise_first, "noise_na": noise_later,
        "cm_to_diff": cell["cm_to_diff"],
        "thr_hi_ua": comparator["thr_hi"], "thr_lo_ua": comparator["thr_lo"],
        "mdac_fs_ua": full_scale, "aperture_ns": cell["aperture_ns"], "seed": 1,
    })
    write_parameters(folder / "model_params.txt", parameters)
    return {"parameters": parameters, "cell": cell, "comparator": comparator,
            "full_scale_bench": full_scale_bench, "full_scale": full_scale,
            "noise_first": noise_first, "noise_later": noise_later}


def fit_parameters(header, netlist, folder):
    """The model's parameters from the block decks at the corner that the header sets."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        return collect_fit(submit_fit(header, netlist, folder, pool), folder)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            # block decks, then the mismatch samples from the unmatched operating point
            fit = submit_fit(header, netlist, folder, pool)
            nodes = pool.submit(mismatch_nodes, header, netlist, folder).result()
            pending = [pool.submit(mismatch_sample, header, netlist, folder, nodes, seed)
                       for seed in range(1, MISMATCH_SAMPLES + 1)]
            fitted = collect_fit(fit, folder)
            mismatch = [future.result() for future in pending]
            write_samples(folder / "model_mismatch.txt", mismatch)
            covariance = deviation_covariance(mismatch)
            sigma = sigmas(covariance)
            spice_cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

            parameters, cell, comparator = fitted["parameters"], fitted["cell"], fitted["comparator"]
            full_scale_bench, full_scale = fitted["full_scale_bench"], fitted["full_scale"]
            noise_first, noise_later = fitted["noise_first"], fitted["noise_later"]

            # nominal converter
            image = compile_model(folder)
            began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            nominal = ramp_figures(image, folder, "ramp", parameters)
            ramp_cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
            tone = pool.submit(lambda: sndr_db(run_model(image, folder, "tone", tone_inputs(), parameters),
                                               TONE_CYCLES))

            # mismatch at 3 sigma, and Monte Carlo converters
            corners = list(pool.map(lambda item: ramp_figures(image, folder, f"mismatch_{item[0]}", item[1]),
                                    enumerate(mismatch_cases(parameters, sigma))))
            converters = list(pool.map(lambda item: ramp_figures(image, folder, f"mc_{item[0]}", item[1]),
                                       enumerate(monte_carlo_cases(parameters, covariance, corner))))
            tone = tone.result()
    except (OSError, MeasurementError, RecordError, LinearityError, FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # noise at the converter's input, the later samples halved once a cycle
    input_noise = math.sqrt(noise_first ** 2 + sum((noise_later / 2 ** stage) ** 2 for stage in range(1, 8)))
    gain_offset = np.corrcoef(np.array([[sample["gain_err_pct"], sample["offset_ua"]] for sample in mismatch]),
                              rowvar=False)[0, 1]
    figures = {
        "gain": cell["gain"], "gain_err_pct": (cell["gain"] - 1) * 100, "offset_ua": cell["offset_ua"],
        "second_per_ua": cell["second"], "third_per_ua2": cell["third"],
        "fit_residual_na": cell["fit_residual_na"], "held_err_na": cell["held_err_na"],
        "settled": cell["settled"], "cm_to_diff": cell["cm_to_diff"], "aperture_ns": cell["aperture_ns"],
        "thr_hi_ua": comparator["thr_hi"], "thr_lo_ua": comparator["thr_lo"],
        "mdac_fs_bench_ua": full_scale_bench, "mdac_fs_ua": full_scale,
        "noise_first_na": noise_first, "noise_na": noise_later, "noise_input_na": input_noise,
        "dnl_lsb": abs(nominal["dnl_worst"]), "inl_lsb": abs(nominal["inl_worst"]),
        "missing_codes": len(nominal["missing"]),
        "sndr_db": tone, "tone_khz": TONE_CYCLES / TONE_LENGTH * 500.0,
        "mismatch_samples": len(mismatch),
        "cell_gain_sigma_pct": sigma["gain"] * 100, "cell_offset_sigma_ua": sigma["offset_ua"],
        "cell_gain_offset_correlation": gain_offset,
        "thr_hi_sigma_ua": sigma["thr_hi_ua"], "thr_lo_sigma_ua": sigma["thr_lo_ua"],
        "dnl_3sigma_lsb": max(abs(figure["dnl_worst"]) for figure in corners),
        "missing_codes_3sigma": max(len(figure["missing"]) for figure in corners),
    }
    figures.update(converter_figures(converters))
    figures.update({"spice_cpu_s": spice_cpu_s, "model_ramp_cpu_s": ramp_cpu_s})
    if nominal["missing"]:
        print("note: missing codes " + " ".join(str(code) for code in nominal["missing"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
        if name == "sndr_db":
            print(f"note: sndr_db is of {TONE_CYCLES} cycles in {TONE_LENGTH} conversions, with noise "
                  "estimated from .noise on the memory cell (benches/model_noise.sp)")
        if name == "thr_lo_sigma_ua":
            print("note: mismatch sigmas are from this run's own operating-point samples of kok_mem and of "
                  "the comparator's preamps (the StrongARM's offset is not in them), thresholds referred "
                  "to the held residue")
    return 0


if __name__ == "__main__":
    sys.exit(main())
