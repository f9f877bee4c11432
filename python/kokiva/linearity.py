#!/usr/bin/env python3
"""Static and dynamic linearity of a list of output codes."""
import math
import sys
from pathlib import Path

import numpy as np

BITS = 8


class LinearityError(Exception):
    pass


def read_codes(text, bits=BITS):
    """Codes from text, one integer a line."""
    codes = []
    for number, line in enumerate(text.splitlines(), start=1):
        field = line.strip()
        if not field:
            continue
        try:
            code = int(field)
        except ValueError:
            raise LinearityError(f"line {number}: {field!r} is not a code") from None
        if not 0 <= code < 1 << bits:
            raise LinearityError(f"line {number}: code {code} is outside 0..{(1 << bits) - 1}")
        codes.append(code)
    if not codes:
        raise LinearityError("no codes")
    return np.array(codes, dtype=int)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise LinearityError("no values to pick the worst from")
    return max(values, key=abs)


def code_density(codes, bits=BITS, unreached_end_missing=False):
    """DNL and INL in LSB of codes 1 .. 2^bits - 2 from the histogram of a ramp that overdrives both ends.

    The end codes 0 and 2^bits - 1 collect the overdrive, so they are left out of the average and
    of the figures. An end code that is never hit fails the measurement, because the ramp did not
    cover the range, unless the caller knows its ramp overdrives both ends and passes
    unreached_end_missing: the end code is then listed as missing.
    """
    codes = np.asarray(codes)
    if codes.size == 0:
        raise LinearityError("no codes")
    if codes.min() < 0 or codes.max() >= 1 << bits:
        raise LinearityError(f"codes outside 0..{(1 << bits) - 1}")
    top = (1 << bits) - 1
    counts = np.bincount(codes, minlength=1 << bits)
    unreached = [code for code in (0, top) if counts[code] == 0]
    if unreached and not unreached_end_missing:
        raise LinearityError(f"the ramp does not reach both end codes (0: {counts[0]}, {top}: {counts[top]})")
    inner = counts[1:top].astype(float)
    average = inner.mean()
    dnl = inner / average - 1.0
    # INL at the transitions 1 .. 2^bits - 1, where transition k leaves code k - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    missing = sorted(unreached + [int(code) for code in np.nonzero(counts[1:top] == 0)[0] + 1])
    return {
        "codes": np.arange(1, top),
        "dnl": dnl,
        "transitions": np.arange(1, top + 1),
        "inl": inl,
        "dnl_worst": float(worst(dnl)),
        "inl_worst": float(worst(inl)),
        "missing": missing,
        "hits_per_code": average,
    }


def sndr_db(codes, cycles):
    """SNDR of a coherent record with no window: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    length = codes.size
    if length < 16:
        raise LinearityError(f"a record of {length} samples is too short")
    if not 0 < cycles < length / 2:
        raise LinearityError(f"{cycles} cycles is not inside 0 .. {length // 2} for {length} samples")
    if math.gcd(int(cycles), length) != 1 or cycles != int(cycles):
        raise LinearityError(f"{cycles} cycles in {length} samples is not coherent with one sample a phase")
    spectrum = np.abs(np.fft.rfft(codes)) ** 2
    # bin 0 is DC, bin N/2 counts once
    signal = spectrum[int(cycles)]
    rest = spectrum[1:].sum() - signal
    if length % 2 == 0:
        rest -= spectrum[-1] / 2
    if rest <= 0:
        raise LinearityError("the record holds no noise or distortion, so SNDR is unbounded")
    return 10.0 * math.log10(signal / rest)


def main():
    if len(sys.argv) not in (2, 3):
        print("usage: linearity.py CODES [CYCLES]", file=sys.stderr)
        return 2
    try:
        codes = read_codes(Path(sys.argv[1]).read_text())
        if len(sys.argv) == 3:
            print(f"sndr_db = {sndr_db(codes, int(sys.argv[2])):.3f}")
        else:
            figures = code_density(codes)
            print(f"dnl_lsb = {abs(figures['dnl_worst']):.4f}")
            print(f"inl_lsb = {abs(figures['inl_worst']):.4f}")
            print(f"missing_codes = {len(figures['missing'])}")
    except (OSError, ValueError, LinearityError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
