#!/usr/bin/env python3
"""Model bench: block decks at the corner, the real-number model's parameters fitted from them, and
the model's linearity and SNDR in Icarus."""
import math
import os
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

# code density: a ramp 4.5 uA past both ends, which a cell's gain error of a few percent needs to
# reach codes 0 and 255, at 32 conversions an LSB (0.03 LSB a hit, with no noise in the ramp runs)
RAMP_HITS_PER_LSB = 32
RAMP_OVERDRIVE_UA = 4.5
# coherent tone: 1967 cycles in 4096 conversions at 500 kS/s is 240.11 kHz, and 1967 is odd
TONE_LENGTH = 4096
TONE_CYCLES = 1967
TONE_AMPLITUDE_UA = 15.5

# Mismatch sigma per cell, from memmatch and cmp on the extracted memory cell (signoff sim, 30
# samples a corner, 2026-12-22)
MISMATCH_SIGMA = {
    "tt": {"gain": 0.00378, "offset_ua": 0.347, "thr_hi_ua": 0.237, "thr_lo_ua": 0.268},
    "ss": {"gain": 0.00442, "offset_ua": 0.417, "thr_hi_ua": 0.293, "thr_lo_ua": 0.318},
    "ff": {"gain": 0.00666, "offset_ua": 0.393, "thr_hi_ua": 0.210, "thr_lo_ua": 0.270},
}
THRESHOLD_PLACEMENT_UA = 1.5
MONTE_CARLO_CONVERTERS = 30
MONTE_CARLO_SEED = 2026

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
    return WARM_FRAMES + [(x, 0.0) for x in RAMP_UA] + STEP_FRAMES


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
    lines = [".control", "set num_threads=1", "save i(vap) i(van)",
             f"tran 0.5n {len(frames) * FRAME_S:.4e} 0 1n"]
    for index in range(len(WARM_FRAMES), len(frames)):
        start = index * FRAME_S
        lines += [
            f"meas tran heldp_{index} avg i(vap) from={start + HELD_FROM_S:.4e} to={start + HELD_TO_S:.4e}",
            f"meas tran heldn_{index} avg i(van) from={start + HELD_FROM_S:.4e} to={start + HELD_TO_S:.4e}",
            f"let held_{index} = (heldp_{index} - heldn_{index}) / 2 * 1e6",
            f'echo "held_{index} = $&held_{index}"',
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def held_deck(header, netlist):
    """mem's circuit up to its mirror model, with this bench's cases and measures."""
    text = body(ROOT / "benches/mem.sp", ROOT)
    marker = text.find("* mirror model")
    if marker < 0:
        raise MeasurementError("benches/mem.sp has no '* mirror model' section to cut at")
    frames = held_frames()
    return ("* model: held output of kok_mem against its input, one case a frame\n" + header
            + f".include {netlist}\n" + text[:marker] + held_sources(frames) + held_control(frames))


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
    }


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


def monte_carlo_cases(nominal, sigma, corner):
    generator = np.random.default_rng([MONTE_CARLO_SEED, sum(map(ord, corner))])
    cases = []
    for number in range(MONTE_CARLO_CONVERTERS):
        case = dict(nominal)
        for cell in "ab":
            case[f"gain_{cell}"] = nominal[f"gain_{cell}"] * (1 + generator.normal(0, sigma["gain"]))
            case[f"offset_{cell}_ua"] = nominal[f"offset_{cell}_ua"] + generator.normal(0, sigma["offset_ua"])
            case[f"cmp_hi_offset_{cell}_ua"] = generator.normal(0, sigma["thr_hi_ua"])
            case[f"cmp_lo_offset_{cell}_ua"] = generator.normal(0, sigma["thr_lo_ua"])
        case["seed"] = nominal["seed"] + number + 1
        cases.append(case)
    return cases


def ramp_figures(image, folder, name, parameters):
    """Code density of a noise-free ramp. The static figures are taken without noise, which would
    dither the histogram and hide a missing code."""
    static = dict(parameters, noise_first_na=0.0, noise_na=0.0)

    # The ramp runs RAMP_OVERDRIVE_UA past both ends, so an end code it never hits is one that
    # the converter cannot give, and it counts as missing.
    return code_density(run_model(image, folder, name, ramp_inputs(), static), unreached_end_missing=True)


def fit_parameters(header, netlist, folder):
    """The model's parameters from the block decks at the corner that the header sets."""
    deck = folder / "model_held.sp"
    deck.write_text(held_deck(header, netlist))
    cell = fit_cell(run_ngspice(deck, folder))
    comparator = comparator_thresholds(header, netlist, folder)
    full_scale_bench, full_scale = mdac_full_scale(header, netlist, folder)
    noise_first, noise_later = sample_noise(header, netlist, folder)

    # Both cells take the one fitted cell, and both comparator pairs cell A's thresholds.
    parameters = {}
    for name in "ab":
        parameters.update({f"gain_{name}": cell["gain"], f"offset_{name}_ua": cell["offset_ua"],
                           f"second_{name}": cell["second"], f"third_{name}": cell["third"]})
    parameters.update({
        "settled": cell["settled"], "noise_first_na": noise_first, "noise_na": noise_later,
        "cm_to_diff": cell["cm_to_diff"],
        "thr_hi_ua": comparator["thr_hi"], "thr_lo_ua": comparator["thr_lo"],
        "mdac_fs_ua": full_scale, "seed": 1,
    })
    write_parameters(folder / "model_params.txt", parameters)
    return {"parameters": parameters, "cell": cell, "comparator": comparator,
            "full_scale_bench": full_scale_bench, "full_scale": full_scale,
            "noise_first": noise_first, "noise_later": noise_later}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    sigma = MISMATCH_SIGMA.get(os.environ.get("SIGNOFF_PROCESS", corner))
    if sigma is None:
        print(f"model: no mismatch sigma for corner {corner}", file=sys.stderr)
        return 1

    try:
        fitted = fit_parameters(header, netlist, folder)
        parameters, cell, comparator = fitted["parameters"], fitted["cell"], fitted["comparator"]
        full_scale_bench, full_scale = fitted["full_scale_bench"], fitted["full_scale"]
        noise_first, noise_later = fitted["noise_first"], fitted["noise_later"]
        spice_cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

        # nominal converter
        image = compile_model(folder)
        began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        nominal = ramp_figures(image, folder, "ramp", parameters)
        ramp_cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
        tone = sndr_db(run_model(image, folder, "tone", tone_inputs(), parameters), TONE_CYCLES)

        # mismatch at 3 sigma, and Monte Carlo converters
        with ThreadPoolExecutor(max_workers=2) as pool:
            corners = list(pool.map(lambda item: ramp_figures(image, folder, f"mismatch_{item[0]}", item[1]),
                                    enumerate(mismatch_cases(parameters, sigma))))
            samples = list(pool.map(lambda item: ramp_figures(image, folder, f"mc_{item[0]}", item[1]),
                                    enumerate(monte_carlo_cases(parameters, sigma, corner))))
    except (OSError, MeasurementError, RecordError, LinearityError, FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # noise at the converter's input, the later samples halved once a cycle
    input_noise = math.sqrt(noise_first ** 2 + sum((noise_later / 2 ** stage) ** 2 for stage in range(1, 8)))
    figures = {
        "gain": cell["gain"], "gain_err_pct": (cell["gain"] - 1) * 100, "offset_ua": cell["offset_ua"],
        "second_per_ua": cell["second"], "third_per_ua2": cell["third"],
        "fit_residual_na": cell["fit_residual_na"], "held_err_na": cell["held_err_na"],
        "settled": cell["settled"], "cm_to_diff": cell["cm_to_diff"],
        "thr_hi_ua": comparator["thr_hi"], "thr_lo_ua": comparator["thr_lo"],
        "mdac_fs_bench_ua": full_scale_bench, "mdac_fs_ua": full_scale,
        "noise_first_na": noise_first, "noise_na": noise_later, "noise_input_na": input_noise,
        "dnl_lsb": abs(nominal["dnl_worst"]), "inl_lsb": abs(nominal["inl_worst"]),
        "missing_codes": len(nominal["missing"]),
        "sndr_db": tone, "tone_khz": TONE_CYCLES / TONE_LENGTH * 500.0,
        "dnl_3sigma_lsb": max(abs(figure["dnl_worst"]) for figure in corners),
        "missing_codes_3sigma": max(len(figure["missing"]) for figure in corners),
    }
    worst_dnl = np.array([abs(figure["dnl_worst"]) for figure in samples])
    figures.update({
        "dnl_mc_worst_lsb": float(worst_dnl.max()),
        "dnl_mc_3sigma_lsb": float(worst_dnl.mean() + 3 * worst_dnl.std(ddof=1)),
        "mc_missing_converters": sum(1 for figure in samples if figure["missing"]),
        "spice_cpu_s": spice_cpu_s, "model_ramp_cpu_s": ramp_cpu_s,
    })
    if nominal["missing"]:
        print("note: missing codes " + " ".join(str(code) for code in nominal["missing"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
        if name == "sndr_db":
            print(f"note: sndr_db is of {TONE_CYCLES} cycles in {TONE_LENGTH} conversions, with noise "
                  "estimated from .noise on the memory cell (benches/model_noise.sp)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
