#!/usr/bin/env python3
"""Top code transition at 1.62 V and 1.98 V: places the inputs from the measured MDAC full scale,
runs the converter frames and reads the transition from the comparator inputs."""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from kokiva.conv_codes import MeasurementError, read_table

SEQUENCER_IMAGE = "build/rtl/kokiva_seq.vvp"
SUPPLIES = (1.62, 1.98)
# frames 0 and 1 run at 1.62 V, frame 2 ramps, frames 3 and 4 run at 1.98 V
FRAMES = {1.62: (0, 1), 1.98: (3, 4)}
FRAME_START_S = 1.6e-6
FRAME_S = 2.0e-6
CYCLE_S = 200e-9
# A frame reads the transition only while d7 = +1 and r7 + FS/4 is within the window, that is from
# about 31 nA below the transition (r6 at the 4 uA threshold) to 78 nA above it. The cells' gain error
# puts the transition above the full-scale estimate (40 nA at tt), so both inputs sit above it.
INPUT_OFFSETS_UA = (0.020, 0.060)
# r7 + FS/4 must stay where the comparator copy is linear
WINDOW_UA = 10.0
REFERENCE_LEG_UA = 4.0
CODE_DELAY_S = 20e-9
BITS = [f"code{bit}" for bit in range(7, -1, -1)]


def transition_ua(full_scale_ua):
    """Top transition with ideal cells: codes are floor(128 (x/FS + 1)) with transitions 1/4 LSB early,
    so 254 to 255 sits at x = FS (127 - 1/4)/128."""
    return full_scale_ua * (127.0 - 0.25) / 128.0


def inputs_ua(full_scale_ua):
    expected = transition_ua(full_scale_ua)
    return tuple(expected + offset for offset in INPUT_OFFSETS_UA)


def value_at(columns, name, at):
    """Linear interpolation of one column at a time."""
    times = columns["time"]
    values = columns[name]
    if not times[0] <= at <= times[-1]:
        raise MeasurementError(f"{name} has no sample at {at:.4e} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    share = (at - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def code_after_valid(columns, start):
    """The code that valid announces at the end of a frame, read just after valid rises."""
    threshold = max(columns["valid"]) / 2
    if threshold < 0.25:
        raise MeasurementError("valid never goes high")
    times = columns["time"]
    valid = columns["valid"]
    begin = start + 5 * CYCLE_S
    end = start + FRAME_S + 5 * CYCLE_S
    for index in range(1, len(times)):
        if times[index] < begin:
            continue
        if times[index] > end:
            break
        if valid[index - 1] <= threshold < valid[index]:
            edge = times[index - 1] + (threshold - valid[index - 1]) / (valid[index] - valid[index - 1]) * (
                times[index] - times[index - 1])
            read = edge + CODE_DELAY_S
            return sum(1 << (7 - position) for position, name in enumerate(BITS)
                       if value_at(columns, name, read) > threshold)
    raise MeasurementError(f"valid does not rise in the frame that starts at {start:.3e} s")


def frame_reading(columns, frame):
    """Input, code and transition estimate of one frame.

    While every digit up to d7 is +1, r7 + FS/4 = 128 (x - x_transition). The low comparator's input
    on cell B before the cycle-8 strobe gives r7 + FS/4 scaled by its reference legs, and the high
    comparator's input on cell A before the cycle-7 strobe gives the sign of d7."""
    start = FRAME_START_S + frame * FRAME_S
    strobe7 = start + 7 * CYCLE_S + CODE_DELAY_S
    strobe8 = start + 8 * CYCLE_S + CODE_DELAY_S

    def at(name, moment):
        return value_at(columns, name, moment)

    d7 = (at("xdut.cpa_n", strobe7) - at("xdut.cpa_p", strobe7)) - (
        at("xdut.xcmp.ra", strobe7) - at("xdut.xcmp.rb", strobe7))
    legs = at("xdut.xcmp.ra", strobe8) - at("xdut.xcmp.rb", strobe8)
    if abs(legs) < 1e-3:
        raise MeasurementError(f"frame {frame}: the reference legs show no voltage")
    residue = REFERENCE_LEG_UA * ((at("xdut.cpb_n", strobe8) - at("xdut.cpb_p", strobe8)) + legs) / legs
    x = at("vx", start + 100e-9)
    return {
        "frame": frame,
        "x_ua": x,
        "code": code_after_valid(columns, start),
        "d7": d7,
        "residue_ua": residue,
        "transition_ua": x - residue / 128.0,
    }


def best_transition(readings):
    """The transition from the frame closest to it, among frames with d7 = +1 in the linear window."""
    usable = [reading for reading in readings
              if reading["d7"] > 0 and abs(reading["residue_ua"]) < WINDOW_UA]
    if not usable:
        frames = ", ".join(str(reading["frame"]) for reading in readings)
        raise MeasurementError(f"no frame near the transition among frames {frames}")
    return min(usable, key=lambda reading: abs(reading["residue_ua"]))["transition_ua"]


def shift_na(readings):
    low = best_transition([reading for reading in readings if reading["frame"] in FRAMES[1.62]])
    high = best_transition([reading for reading in readings if reading["frame"] in FRAMES[1.98]])
    return low, high, abs(high - low) * 1000.0


def read_figure(text, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise MeasurementError(f"{name} is not in the log")
    return float(match.group(1))


def deck_header(header_text, supply):
    """The corner's header with the supply moved; every other line is kept."""
    pattern = re.compile(r"^\.param\s+vdd\s*=")
    lines = header_text.splitlines()
    if not any(pattern.match(line) for line in lines):
        raise MeasurementError("the header sets no vdd")
    return "\n".join(f".param vdd={supply}" if pattern.match(line) else line for line in lines) + "\n"


def body(path, root):
    """A deck without its title and own includes of project netlists, $ROOT expanded."""
    lines = path.read_text().splitlines()[1:]
    kept = [line for line in lines if not re.match(r"^\.include\s+(\$ROOT/)?netlist/", line)]
    return "\n".join(kept).replace("$ROOT", str(root)) + "\n"


def local_top(root, folder):
    """netlist/kokiva.spice written into a run folder, with the sequencer's image copied beside it.
    ngspice lowercases the d_cosim argument, so the image is named by a path relative to the run."""
    shutil.copy(root / SEQUENCER_IMAGE, folder / "kokiva_seq.vvp")
    text = (root / "netlist/kokiva.spice").read_text()
    if f"$ROOT/{SEQUENCER_IMAGE}" not in text:
        raise MeasurementError(f"netlist/kokiva.spice does not name $ROOT/{SEQUENCER_IMAGE}")
    text = text.replace(f"$ROOT/{SEQUENCER_IMAGE}", "./kokiva_seq.vvp").replace("$ROOT", str(root))
    (folder / "kokiva.spice").write_text(text)


def run_ngspice(deck, folder):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Timestep too small", log,
                                           re.MULTILINE):
        raise MeasurementError(f"{deck.name} failed, see {deck.stem}.log")
    return log


def main():
    root = Path.cwd()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except (KeyError, OSError) as error:
        print(f"topshift: {error}", file=sys.stderr)
        return 1
    began = time.monotonic()
    try:
        # full scale at each supply, from the MDAC's DC deck
        placed = {}
        for supply in SUPPLIES:
            deck = folder / f"full_scale_{supply:.2f}.sp"
            deck.write_text(f"* MDAC full scale at {supply} V\n" + deck_header(header, supply)
                            + f".include {netlist}\n" + body(root / "benches/mdac.sp", root) + "\n")
            full_scale = read_figure(run_ngspice(deck, folder), "fs_ua")
            placed[supply] = inputs_ua(full_scale)
            print(f"fs_{int(supply * 100)}_ua = {full_scale:.4f}")
            print(f"expected_{int(supply * 100)}_ua = {transition_ua(full_scale):.4f}")

        # converter frames at both supplies in one run
        local_top(root, folder)
        frames = body(root / "benches/topshift.sp", root)
        parameters = (f".param x_low_1={placed[1.62][0]:.5f} x_low_2={placed[1.62][1]:.5f}"
                      f" x_high_1={placed[1.98][0]:.5f} x_high_2={placed[1.98][1]:.5f}")
        frames = re.sub(r"^\.param x_low_1=.*$", parameters, frames, count=1, flags=re.MULTILINE)
        deck = folder / "topshift_frames.sp"
        deck.write_text("* topshift frames\n" + header + f".include {netlist}\n.include kokiva.spice\n" + frames)
        run_ngspice(deck, folder)
        columns = read_table((folder / "topshift.txt").read_text())
        for needed in ("xdut.cpa_p", "xdut.cpa_n", "xdut.cpb_p", "xdut.cpb_n", "xdut.xcmp.ra", "xdut.xcmp.rb"):
            if needed not in columns:
                raise MeasurementError(f"column {needed} is missing")

        readings = [frame_reading(columns, frame) for supply in SUPPLIES for frame in FRAMES[supply]]
        for reading in readings:
            print(f"frame {reading['frame']}: x {reading['x_ua']:.4f} uA, code {reading['code']},"
                  f" d7 input {reading['d7']:.4f} V, r7 + FS/4 {reading['residue_ua']:.3f} uA,"
                  f" transition {reading['transition_ua']:.4f} uA")
            print(f"code_f{reading['frame']} = {reading['code']}")
        low, high, shift = shift_na(readings)
    except (OSError, MeasurementError) as error:
        print(f"topshift: {error}", file=sys.stderr)
        return 1
    print(f"top_low_ua = {low:.5f}")
    print(f"top_high_ua = {high:.5f}")
    print(f"run_minutes = {(time.monotonic() - began) / 60:.2f}")
    print(f"shift_na = {shift:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
