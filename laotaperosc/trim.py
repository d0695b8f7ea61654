import argparse
import math
import numbers
import sys

import numpy as np

from laotaperosc import model

SCALE_LOW = 0.8
SCALE_HIGH = 1.2


class TrimError(ValueError):
    pass


def _reading(value, name):
    if value is None:
        raise TrimError(f"{name}: no reading")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{name}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise TrimError(f"{name}: {value!r} is not a positive finite frequency")
    return value


def pick_code(model_params, reference_code, f_measured_hz, target_hz=15.0e9):
    """Bank code nearest target_hz after fitting the whole load to one reading."""
    measured = _reading(f_measured_hz, "measured frequency")
    target = _reading(target_hz, "target frequency")
    try:
        reference = model.check_code(reference_code)
    except ValueError as error:
        raise TrimError(f"reference code: {error}") from None

    # WHOLE-LOAD FIT
    try:
        scale = model.fit_scale(model_params, reference, measured)
    except ValueError as error:
        raise TrimError(f"reading {measured / 1e9:.4f} GHz at code {reference}: {error}") from None
    if not SCALE_LOW <= scale <= SCALE_HIGH:
        raise TrimError(
            f"reading {measured / 1e9:.4f} GHz at code {reference} needs a load scale of {scale:.3f},"
            f" outside {SCALE_LOW} to {SCALE_HIGH}; check the reading and the model"
        )

    # NEAREST CODE
    predicted = model.frequencies(model_params, scale)
    code = int(np.argmin(np.abs(predicted - target)))
    neighbours = [item for item in (code - 1, code + 1) if 0 <= item < model.CODES]
    toward = [item for item in neighbours if (predicted[item] - predicted[code]) * (target - predicted[code]) > 0.0]
    step = min(abs(predicted[item] - predicted[code]) for item in (toward or neighbours))
    miss = abs(predicted[code] - target)
    if miss > 0.5 * step:
        raise TrimError(
            f"no code reaches {target / 1e9:.4f} GHz: nearest is code {code} at {predicted[code] / 1e9:.4f} GHz,"
            f" {miss / 1e6:.1f} MHz away with a {step / 1e6:.1f} MHz step"
        )
    return code


def reference_code(model_params, target_hz=15.0e9):
    """The untrimmed code: the one the model picks for target_hz with no fit."""
    return int(np.argmin(np.abs(model.frequencies(model_params) - target_hz)))


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m laotaperosc.trim",
                                     description="Pick the bank code for the target frequency from one reading.")
    parser.add_argument("--model", required=True, help="model parameter JSON file")
    parser.add_argument("--reference-code", required=True, type=int, help="code the reading was taken at")
    parser.add_argument("--measured-ghz", required=True, help="frequency read at the reference code, GHz")
    parser.add_argument("--target-ghz", default="15.0", help="target frequency, GHz (default 15.0)")
    args = parser.parse_args(argv)

    try:
        params = model.ModelParams.load(args.model)
    except (OSError, ValueError) as error:
        print(f"error: model {args.model}: {error}", file=sys.stderr)
        return 1

    try:
        measured = float(args.measured_ghz) * 1e9
        target = float(args.target_ghz) * 1e9
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        code = pick_code(params, args.reference_code, measured, target)
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
