"""kok_clkgen edge order on transistors, with the sequencer in d_cosim."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "clkgen_timing.sp"

# process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical"),
    "ss": ("ss", 1.62, -40, "high"),
    "ff": ("ff", 1.98, 125, "low"),
}

# crossings of the ranges, run by tools/crossings.py only
CROSSINGS = {
    "ss_1v62_125c": ("ss", 1.62, 125, "high"),
    "ff_1v62_125c": ("ff", 1.62, 125, "low"),
    "ss_1v98_m40c": ("ss", 1.98, -40, "high"),
    "ss_1v98_125c": ("ss", 1.98, 125, "high"),
    "ss_rc_low": ("ss", 1.62, -40, "low"),
    "ff_rc_high": ("ff", 1.98, 125, "high"),
}
CORNERS_ALL = {**CORNERS, **CROSSINGS}


def header(corner):
    process, vdd, temp, rescap = CORNERS_ALL[corner]
    combined = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    cells = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    res = {"typical": "nom"}.get(rescap, rescap)
    rescap_file = "res_typical__cap_typical" if rescap == "typical" else f"res_{rescap}__cap_{rescap}"
    lines = [
        f"* clkgen_timing at {corner}, {vdd} V, {temp} C",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{res}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap_file}.spice",
        f".include {combined}/rescap/{rescap_file}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {cells}",
        f".include {ROOT}/netlist/kok_clkgen.spice",
    ]
    return "\n".join(lines) + "\n"


def run_deck(corner, workdir):
    """Run the deck at one corner and return its printed figures."""
    subprocess.run(["make", "-s", "-C", str(ROOT / "rtl")], check=True)

    # ngspice lowercases the d_cosim argument, so the image is copied beside the deck
    shutil.copy(ROOT / "build" / "rtl" / "kokiva_seq.vvp", pathlib.Path(workdir) / "kokiva_seq.vvp")
    body = DECK.read_text().replace("$ROOT/build/rtl/kokiva_seq.vvp", "./kokiva_seq.vvp")
    body = body.replace("$ROOT", str(ROOT))
    body = body.split("\n", 1)[1]
    deck = pathlib.Path(workdir) / f"clkgen_timing_{corner}.sp"
    deck.write_text(header(corner) + ".option num_threads=1\n" + body)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    (pathlib.Path(workdir) / f"clkgen_timing_{corner}.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "failed" not in result.stdout, "a measurement failed"
    figures = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", result.stdout, re.M):
        figures[name] = float(value)
    return figures


def check_order(figures, vdd):
    """Return the violated timing rules."""
    f = figures
    rules = [
        ("s falls within 1 ns of the clock edge", max(f["s_fall_ns"], f["s_fall2_ns"]) < 1.0),
        ("steering changes after the outgoing s has fallen",
         f["steer_first_ns"] > max(f["s_fall_ns"], f["s_fall2_ns"])),
        ("steering settles before the new s rises", f["steer_last_ns"] < f["s_rise_ns"]),
        ("non-overlap of 2 to 8 ns", 2.0 <= f["nonoverlap_ns"] <= 8.0),
        ("a holding cell's outputs join the sampling cell within 2 ns of the MDAC window",
         f["output_join_ns"] <= 2.0),
        ("s and sb edges within 0.3 ns", f["sb_skew_ns"] <= 0.3),
        ("MDAC leaves after the sampling switch has opened", f["mdac_off_ns"] > f["s_fall2_ns"]),
        ("clear ends before the strobe", f["clr_end_ns"] <= f["strobe_start_ns"]),
        ("strobe before the load ends", f["strobe_start_ns"] < f["load_end_ns"]),
        ("load ends before the MDAC window", f["load_end_ns"] < f["window_start_ns"]),
        ("no strobe in cycles 0 and 9", max(f["strobe_idle_v"], f["strobe_idle9_v"]) < 0.1 * vdd),
        ("no MDAC current in cycle 8", f["mdac_idle_v"] < 0.1 * vdd),
        ("both cells track during reset", f["reset_track_v"] > 0.9 * vdd),
        ("steering in the dumps during reset", f["reset_steer_v"] < 0.1 * vdd),
        ("both cells track from the release to the first frame", f["release_track_v"] > 0.9 * vdd),
        ("A tracks in cycles 8 and 9, B in cycles 9 and 0", f["rest_track_v"] > 0.9 * vdd),
        ("a resting cell's outputs stay in its dump", f["rest_steer_v"] < 0.1 * vdd),
        ("B holds through cycle 8", f["hold_b8_v"] < 0.1 * vdd),
        ("sequencer gives valid and code 128", f["valid_v"] > 0.9 * vdd
         and f["code7_v"] > 0.9 * vdd and f["code6_v"] < 0.1 * vdd),
        ("first frame after a reset in the non-overlap window gives valid and code 128",
         f["valid2_v"] > 0.9 * vdd and f["code7_2_v"] > 0.9 * vdd and f["code6_2_v"] < 0.1 * vdd),
    ]
    return [name for name, ok in rules if not ok]


def test_clkgen_order_tt(tmp_path):
    figures = run_deck("tt", tmp_path)
    failures = check_order(figures, CORNERS["tt"][1])
    assert not failures, f"{failures}\n{figures}"


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    workdir = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else ".")
    figures = run_deck(corner, workdir)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    failures = check_order(figures, CORNERS_ALL[corner][1])
    print("failures:", ", ".join(failures) if failures else "none")
    sys.exit(1 if failures else 0)
