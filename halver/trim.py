"""Trim code from one VOUT reading at the reset code."""

import argparse
import math
import sys

TARGET_V = 1.3
STEP_V = 0.010
RESET_CODE = 8
CODES = range(16)

# A reading outside this range means the converter is not regulating, and no code can be trusted
READING_RANGE_V = (1.0, 1.6)


class TrimError(Exception):
    """A reading from which no code can be computed."""


def tap_offset_v(code):
    """Target offset of a code from 1.3 V: code 8 is +5 mV, code 7 is -5 mV."""
    if code not in CODES:
        raise TrimError(f"code {code} is outside 0..15")
    return (10 * code - 75) * 1e-3


def code_for_reading(vout_at_reset):
    """The code whose tap brings VOUT nearest 1.3 V, when VOUT reads vout_at_reset at code 8."""
    try:
        reading = float(vout_at_reset)
    except (TypeError, ValueError):
        raise TrimError(f"the reading {vout_at_reset!r} is not a number") from None
    if not math.isfinite(reading):
        raise TrimError(f"the reading {vout_at_reset!r} is not a number")
    low, high = READING_RANGE_V
    if not low <= reading <= high:
        raise TrimError(f"the reading {reading:.4f} V is outside {low} to {high} V")

    # VOUT moves one step per code, so the best code is the nearest whole step from the reset code
    ideal = RESET_CODE + (TARGET_V - reading) / STEP_V
    code = math.floor(ideal + 0.5)
    return min(max(code, CODES[0]), CODES[-1])


def predicted_vout(vout_at_reset, code):
    return vout_at_reset + (tap_offset_v(code) - tap_offset_v(RESET_CODE))


def bits(code):
    """(trim3, trim2, trim1, trim0)."""
    return tuple((code >> bit) & 1 for bit in (3, 2, 1, 0))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m halver.trim", description="Trim code from VOUT read at code 8.")
    parser.add_argument("vout", help="average VOUT at code 8, in volts")
    options = parser.parse_args(argv)
    try:
        code = code_for_reading(options.vout)
    except TrimError as error:
        print(f"halver.trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print("trim3..trim0 " + " ".join(map(str, bits(code))))
    print(f"predicted_vout_v = {predicted_vout(float(options.vout), code):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
