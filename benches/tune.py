import os
import sys

sys.path.insert(0, os.getcwd())
from laotaperosc import measure, model, trim

WINDOW = 3e-9
SHIPPED = "laotaperosc/shipped_model.json"


def code_frequency(folder, code):
    time, (lo,) = measure.read_wrdata(os.path.join(folder, f"tune_{code}.txt"), 1)
    return measure.frequency(time, lo, time[-1] - WINDOW, time[-1])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    reference = trim.reference_code(model.ModelParams.load(SHIPPED))
    f0, f31, f_reference, f_next = (code_frequency(folder, code) for code in (0, 31, reference, reference + 1))
    print(f"f_code0_ghz = {f0 * 1e-9:.4f}")
    print(f"f_code31_ghz = {f31 * 1e-9:.4f}")
    print(f"reference_code = {reference}")
    print(f"f_reference_ghz = {f_reference * 1e-9:.4f}")
    print(f"f_next_ghz = {f_next * 1e-9:.4f}")
    print(f"step_pct = {(f_reference - f_next) / f_reference * 100:.4f}")


if __name__ == "__main__":
    main()
