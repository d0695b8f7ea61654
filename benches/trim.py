import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))
from laotaperosc import loads, measure, model, trim

TARGET = 15.0e9
SHIPPED = ROOT / "laotaperosc/shipped_model.json"


def lo_frequency(folder, code):
    preamble = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    deck = folder / f"lo_{code}.sp"
    deck.write_text(loads.lo_deck(preamble, code, "v(LOP) v(LON)", f"lo_{code}.txt v(LOP)-v(LON)"))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"lo_{code}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "Error" in run.stdout + run.stderr:
        raise SystemExit(f"ngspice failed at code {code}, see {folder / f'lo_{code}.log'}")
    time, (lo,) = measure.read_wrdata(folder / f"lo_{code}.txt", 1)
    return measure.settled_frequency(time, lo)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    shipped = model.ModelParams.load(SHIPPED)
    reference = trim.reference_code(shipped, TARGET)

    measured, drift = lo_frequency(folder, reference)
    code = trim.pick_code(shipped, reference, measured, TARGET)
    trimmed, trimmed_drift = (measured, drift) if code == reference else lo_frequency(folder, code)

    print(f"reference_code = {reference}")
    print(f"f_reference_ghz = {measured * 1e-9:.4f}")
    print(f"code = {code}")
    print(f"f_trimmed_ghz = {trimmed * 1e-9:.4f}")
    print(f"untrimmed_error_pct = {abs(measured - TARGET) / TARGET * 100:.4f}")
    print(f"error_pct = {abs(trimmed - TARGET) / TARGET * 100:.4f}")
    print(f"drift_reference_pct = {abs(drift) * 100:.4f}")
    print(f"drift_trimmed_pct = {abs(trimmed_drift) * 100:.4f}")


if __name__ == "__main__":
    main()
