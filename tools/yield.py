#!/usr/bin/env python3
"""DNL yield of 1,000 model converters a corner, drawn as the model bench draws its 100; writes
doc/yield.rst and doc/plot_yield.png."""
import argparse
import datetime
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from kokiva.conv_codes import MeasurementError  # noqa: E402
from kokiva.linearity import LinearityError  # noqa: E402
from kokiva.model import (MONTE_CARLO_CONVERTERS, YIELD_LIMIT_LSB, compile_model, deviation_covariance,  # noqa: E402
                          monte_carlo_cases, number, ramp_figures, read_parameters, read_samples, sigmas)

CONFIG = "signoff/kokiva.toml"
CORNERS = ["tt", "ss", "ff"]
CONVERTERS = 1000
WORKERS = 6

TITLE = """DNL yield
=========

This file is written by ``tools/yield.py`` (``make yield``) and is not edited by hand. The model
bench was run at each corner, and 1,000 model converters were drawn from its own operating-point
mismatch samples of kok_mem and of the comparator's preamps, with the bench's draw and seed, so the
first 100 are the bench's converters. A converter counts as good when the worst |DNL| of its
noise-free ramp is within {limit} LSB and it gives every code. The StrongARM latch's own offset is not
in the samples.
"""


def run_bench(corner, out):
    """The model bench at one corner. signoff sim exits 1 when a row is missed, so its status is
    not used, and the run folder must hold the bench's parameter and sample files instead."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(out)]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (out / "signoff_sim.log").write_text(result.stdout)
    return " ".join(command)


def bench_folder(out, corner):
    folder = out / "spec" / "model" / corner
    for name in ("model_params.txt", "model_mismatch.txt", "command.log"):
        if not (folder / name).is_file():
            raise MeasurementError(f"{folder / name} was not written by the model bench")
    return folder


def summary(worst_dnl, missing):
    """Yield and spread of the converters' worst |DNL|; missing holds each converter's count of
    missing codes."""
    worst_dnl = np.abs(np.asarray(worst_dnl, dtype=float))
    missing = np.asarray(missing)
    if worst_dnl.size < 2 or worst_dnl.size != missing.size:
        raise MeasurementError(f"{worst_dnl.size} DNL figures for {missing.size} converters")
    if not np.all(np.isfinite(worst_dnl)):
        raise MeasurementError("a converter's DNL is not a number")
    good = (worst_dnl <= YIELD_LIMIT_LSB) & (missing == 0)
    return {
        "converters": int(worst_dnl.size),
        "yield_pct": 100.0 * good.mean(),
        "failing": int((~good).sum()),
        "missing_converters": int((missing > 0).sum()),
        "worst_lsb": float(worst_dnl.max()),
        "mean_3sigma_lsb": float(worst_dnl.mean() + 3 * worst_dnl.std(ddof=1)),
    }


def converters(folder, work, corner, count):
    parameters = read_parameters((folder / "model_params.txt").read_text())
    samples = read_samples((folder / "model_mismatch.txt").read_text())
    covariance = deviation_covariance(samples)
    work.mkdir(parents=True, exist_ok=True)
    image = compile_model(work)
    cases = monte_carlo_cases(parameters, covariance, corner, count)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        figures = list(pool.map(lambda item: ramp_figures(image, work, f"yield_{item[0]}", item[1]),
                                enumerate(cases)))
    worst = [abs(figure["dnl_worst"]) for figure in figures]
    missing = [len(figure["missing"]) for figure in figures]

    # the first 100 are the bench's own converters
    bench_worst = number((folder / "command.log").read_text(), "dnl_mc_worst_lsb")
    if abs(max(worst[:MONTE_CARLO_CONVERTERS]) - bench_worst) > 1e-5 * max(bench_worst, 1.0):
        raise MeasurementError(f"{corner}: the first {MONTE_CARLO_CONVERTERS} converters give "
                               f"{max(worst[:MONTE_CARLO_CONVERTERS]):.6g} LSB, the bench printed {bench_worst:.6g}")
    return worst, missing, sigmas(covariance), len(samples)


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    top = max(max(result["worst"]) for result in results.values())
    bins = np.linspace(0.0, max(1.0, top * 1.05), 41)
    for corner, result in results.items():
        axes.hist(result["worst"], bins=bins, histtype="step", linewidth=1.4,
                  label=f"{corner}, {result['summary']['yield_pct']:.1f} % good")
    axes.axvline(YIELD_LIMIT_LSB, color="black", linestyle="--", linewidth=1)
    axes.set_xlabel("worst |DNL| of a converter (LSB)")
    axes.set_ylabel("converters")
    axes.set_title(f"{CONVERTERS} model converters a corner (tools/yield.py)", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def write_report(results, commands, revision, cpu_s, wall_s, path):
    text = [TITLE.format(limit=YIELD_LIMIT_LSB),
            f"Run on {datetime.date.today().isoformat()} from revision {revision}, "
            f"{cpu_s / 60:.0f} minutes of CPU time and {wall_s / 60:.0f} minutes of wall time "
            f"with {WORKERS} Icarus runs at a time.", "",
            ".. list-table::", "   :header-rows: 1", "",
            "   * - Corner", "     - Good converters", "     - Worst |DNL|", "     - Mean + 3 sigma",
            "     - Missing a code", "     - Cell gain, offset sigma", "     - Threshold sigma (hi, lo)"]
    for corner, result in results.items():
        figures, spread = result["summary"], result["sigma"]
        text += [f"   * - {corner}",
                 f"     - {figures['yield_pct']:.1f} % ({figures['converters'] - figures['failing']} of "
                 f"{figures['converters']})",
                 f"     - {figures['worst_lsb']:.2f} LSB",
                 f"     - {figures['mean_3sigma_lsb']:.2f} LSB",
                 f"     - {figures['missing_converters']}",
                 f"     - {spread['gain'] * 100:.3f} %, {spread['offset_ua']:.3f} uA",
                 f"     - {spread['thr_hi_ua']:.3f}, {spread['thr_lo_ua']:.3f} uA"]
    text += ["", "The sigmas are those of the bench's samples at the corner "
             f"({results[next(iter(results))]['samples']} a corner). The runs that made this file:", "", "::", ""]
    text += [f"   {command}" for command in commands]
    text += ["", ".. image:: plot_yield.png", ""]
    path.write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/yield",
                        help="folder of the model bench's runs, one a corner")
    parser.add_argument("--reuse", action="store_true",
                        help="read the bench runs already in --runs instead of running the bench")
    parser.add_argument("--doc", default="doc")
    arguments = parser.parse_args()

    began = time.monotonic()
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], stdout=subprocess.PIPE,
                              text=True).stdout.strip() or "unknown"
    if subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":!doc"]).returncode != 0:
        revision += " with uncommitted changes"
    runs = Path(arguments.runs)
    results, commands = {}, []
    try:
        for corner in CORNERS:
            out = runs / corner
            if arguments.reuse:
                commands.append(f"signoff sim {CONFIG} model --corner {corner} --out {out} (earlier run)")
            else:
                out.mkdir(parents=True, exist_ok=True)
                commands.append(run_bench(corner, out))
            # The model runs in its own folder, so it is named by absolute path.
            worst, missing, spread, count = converters(bench_folder(out, corner),
                                                       (runs / "converters" / corner).resolve(), corner, CONVERTERS)
            results[corner] = {"worst": worst, "summary": summary(worst, missing), "sigma": spread,
                               "samples": count}
            print(f"{corner}: " + ", ".join(f"{key} = {value:.4g}" for key, value in results[corner]["summary"].items()),
                  flush=True)
    except (OSError, MeasurementError, LinearityError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1

    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    doc = Path(arguments.doc)
    plot(results, doc / "plot_yield.png")
    write_report(results, commands, revision, cpu_s, time.monotonic() - began, doc / "yield.rst")
    print(f"wrote {doc / 'yield.rst'} and {doc / 'plot_yield.png'}, {cpu_s:.0f} s of CPU time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
