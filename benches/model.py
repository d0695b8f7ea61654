import csv
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))
from laotaperosc import loads, measure, model, trim

TARGET = 15.0e9
WINDOW = 1e-9
SHIPPED = ROOT / "laotaperosc/shipped_model.json"
STEPS = ROOT / "benches/model_steps.sp"


def schedule(text):
    """Hold time of code 0 and of every later code, from the deck's .param line."""
    match = re.search(r"^\.param first=(\S+)n step=(\S+)n\b", text, re.MULTILINE)
    if not match:
        raise SystemExit(f"{STEPS.name} has no '.param first=...n step=...n' line")
    return float(match.group(1)) * 1e-9, float(match.group(2)) * 1e-9


def code_frequencies(time, lo, bit0, bit4, first, step):
    """Frequency of every code over the last nanosecond before the counter moves on,
    corrected for the trapezoidal step.

    The counter's lowest and highest bits are checked there against the code.
    """
    last_end = first + (model.CODES - 1) * step
    if time[-1] < last_end * (1.0 - 1e-9):
        raise measure.MeasureError(f"the trace ends at {time[-1] * 1e9:.3f} ns, before code 31 ends at {last_end * 1e9:.3f} ns")
    frequencies = []
    for code in range(model.CODES):
        end = first + code * step
        middle = end - 0.5 * WINDOW
        for bit, trace in ((0, bit0), (4, bit4)):
            high = np.interp(middle, time, trace) > 0.5 * (trace.max() + trace.min())
            if high != bool(code >> bit & 1):
                raise measure.MeasureError(f"bit {bit} is {'high' if high else 'low'} at code {code} ({middle * 1e9:.2f} ns)")
        frequencies.append(measure.trapezoidal_frequency(time, lo, end - WINDOW, end))
    return np.array(frequencies)


def stepped_frequencies(folder, preamble):
    first, step = schedule(STEPS.read_text())
    if step < 2.0 * WINDOW:
        raise SystemExit(f"each code must hold at least {2 * WINDOW * 1e9:g} ns, the deck gives {step * 1e9:g} ns")
    loads.run(loads.deck(STEPS, preamble), folder, "model_steps")
    time, (lo, bit0, bit4) = measure.read_wrdata(folder / "model_steps.txt", 3)
    return code_frequencies(time, lo, bit0, bit4, first, step)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    preamble = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    shipped = model.ModelParams.load(SHIPPED)
    reference = trim.reference_code(shipped, TARGET)

    # BLOCK .AC RUNS AND THE STEPPED TRANSIENT
    params, _ = loads.block_params(preamble, folder)
    measured = stepped_frequencies(folder, preamble)

    # ONE-POINT FITS
    scale, predicted = model.fitted_frequencies(params, reference, measured)
    errors = model.error_pct(predicted, measured)
    shipped_scale, shipped_predicted = model.fitted_frequencies(shipped, reference, measured)
    shipped_errors = model.error_pct(shipped_predicted, measured)
    step_code, step = measure.code_step(measured, TARGET)

    with open(folder / "model_codes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "f_transistors_hz", "f_model_hz", "f_shipped_model_hz"])
        for code in range(model.CODES):
            writer.writerow([code, f"{measured[code]:.6e}", f"{predicted[code]:.6e}", f"{shipped_predicted[code]:.6e}"])

    print(f"c_fixed_ff = {params.c_fixed * 1e15:.3f}")
    for bit, capacitance in enumerate(params.c_bits):
        print(f"c_bit{bit}_ff = {capacitance * 1e15:.4f}")
    print(f"reference_code = {reference}")
    print(f"scale = {scale:.5f}")
    print(f"f_code0_ghz = {measured[0] * 1e-9:.4f}")
    print(f"f_code31_ghz = {measured[-1] * 1e-9:.4f}")
    print(f"max_error_pct = {errors.max():.4f}")
    print(f"worst_code = {int(np.argmax(errors))}")
    print(f"shipped_scale = {shipped_scale:.5f}")
    print(f"shipped_max_error_pct = {shipped_errors.max():.4f}")
    print(f"step_code = {step_code}")
    print(f"step_mhz = {step * 1e-6:.2f}")
    print(f"step_pct = {100.0 * step / measured[step_code]:.4f}")
    print(f"monotonic = {int(measure.falls_with_code(measured))}")

    # The shipped model is the typical one, so the typical run shows whether it is stale.
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        stale = max(abs(new / old - 1.0) for new, old in
                    zip((params.c_fixed, *params.c_bits), (shipped.c_fixed, *shipped.c_bits)))
        print(f"shipped_stale_pct = {100.0 * stale:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (loads.RunError, measure.MeasureError, ValueError) as error:
        raise SystemExit(f"model bench: {error}")
