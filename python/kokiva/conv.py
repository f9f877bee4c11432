"""conv: sixteen DC inputs on transistors, then the model at the same inputs and corner."""

import os
import sys
from pathlib import Path

from kokiva.conv_codes import (CONVERSIONS, MeasurementError, conversions, ideal_code, read_measures,
                               read_table, steering_margin_ns, worst_error)
from kokiva.linearity import LinearityError
from kokiva.model import FitError, compile_model, fit_parameters, run_model
from kokiva.thresholds import RecordError
from kokiva.topshift import body, local_top, run_ngspice


def agreement(transistor_codes, model_codes):
    """Worst |model code - transistor code| over the same inputs."""
    if not transistor_codes or len(transistor_codes) != len(model_codes):
        raise MeasurementError(f"{len(transistor_codes)} transistor codes against {len(model_codes)} model codes")
    return max(abs(model - transistor) for model, transistor in zip(model_codes, transistor_codes))


def main():
    root = Path.cwd()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except (KeyError, OSError) as error:
        print(f"conv: {error}", file=sys.stderr)
        return 1

    try:
        # transistors
        local_top(root, folder)
        deck = folder / "run.sp"
        deck.write_text("* conv: sixteen DC inputs across full scale\n" + header + f".include {netlist}\n"
                        + ".include kokiva.spice\n" + body(root / "benches/conv.sp", root))
        log = run_ngspice(deck, folder)
        pairs = conversions(read_table((folder / "conv_codes.txt").read_text()))
        if len(pairs) != CONVERSIONS:
            raise MeasurementError(f"expected {CONVERSIONS} conversions, found {len(pairs)}")
        measures = read_measures(log)
        if "power_mw" not in measures:
            raise MeasurementError("power_mw is not in the log")
        margin = steering_margin_ns(measures)

        # model, its parameters from the block decks at this corner
        inputs = [x for x, _ in pairs]
        fitted = fit_parameters(header, netlist, folder)
        parameters = dict(fitted["parameters"])

        # conv's reference has the mdac deck's 20 MOhm, so the model takes the full scale it measured
        parameters["mdac_fs_ua"] = fitted["full_scale_bench"]
        model_codes = run_model(compile_model(folder), folder, "conv", inputs, parameters)
    except (OSError, MeasurementError, FitError, LinearityError, RecordError) as error:
        print(f"conv: {error}", file=sys.stderr)
        return 1

    codes = [code for _, code in pairs]
    for frame, (x, code) in enumerate(pairs, start=1):
        print(f"code_f{frame:02d} = {code}")
        print(f"ideal_f{frame:02d} = {ideal_code(x)}")
        print(f"model_f{frame:02d} = {model_codes[frame - 1]}")
    print(f"power_mw = {measures['power_mw']:.5g}")
    print(f"code_err_lsb = {worst_error(pairs)}")
    print(f"steer_margin_ns = {margin:.3f}")
    print(f"agree_lsb = {agreement(codes, model_codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
