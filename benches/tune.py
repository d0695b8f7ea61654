import os
import sys

sys.path.insert(0, os.getcwd())
from laotaperosc import measure

CODES = (0, 31)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for code in CODES:
        time, (lo,) = measure.read_wrdata(os.path.join(folder, f"tune_{code}.txt"), 1)
        frequency, drift = measure.settled_frequency(time, lo)
        print(f"f_code{code}_ghz = {frequency * 1e-9:.4f}")
        print(f"drift_code{code}_pct = {abs(drift) * 100:.4f}")


if __name__ == "__main__":
    main()
