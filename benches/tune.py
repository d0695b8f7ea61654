import os
import sys

sys.path.insert(0, os.getcwd())
from laotaperosc import measure

WINDOW = 3e-9


def code_frequency(folder, code):
    time, (lo,) = measure.read_wrdata(os.path.join(folder, f"tune_{code}.txt"), 1)
    return measure.frequency(time, lo, time[-1] - WINDOW, time[-1])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    f0, f31, f14, f15 = (code_frequency(folder, code) for code in (0, 31, 14, 15))
    print(f"f_code0_ghz = {f0 * 1e-9:.4f}")
    print(f"f_code31_ghz = {f31 * 1e-9:.4f}")
    print(f"f_code14_ghz = {f14 * 1e-9:.4f}")
    print(f"f_code15_ghz = {f15 * 1e-9:.4f}")
    print(f"step_pct = {(f14 - f15) / f14 * 100:.4f}")


if __name__ == "__main__":
    main()
