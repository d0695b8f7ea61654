import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))
from laotaperosc import measure, model, trim

TARGET = 15.0e9
WINDOW = 3e-9
SHIPPED = ROOT / "laotaperosc/shipped_model.json"


def lo_deck(code):
    """The tune bench's swo_lo circuit at one code, with one transient."""
    text = (ROOT / "benches/tune.sp").read_text()
    body = text.split("\n", 1)[1]
    circuit = body.split(".control")[0].replace(".include ../", f".include {ROOT}/")
    circuit = circuit.replace(".param code=0", f".param code={code}")
    return (f"* swo_lo at code {code} for the trim procedure\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f"{circuit}.control\nset num_threads=1\ntran 0.5p 14n 0 0.5p\n"
            f"wrdata lo_{code}.txt v(LOP)-v(LON)\n.endc\n.end\n")


def lo_frequency(folder, code):
    deck = folder / f"lo_{code}.sp"
    deck.write_text(lo_deck(code))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"lo_{code}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "Error" in run.stdout + run.stderr:
        raise SystemExit(f"ngspice failed at code {code}, see {folder / f'lo_{code}.log'}")
    time, (lo,) = measure.read_wrdata(folder / f"lo_{code}.txt", 1)
    return measure.frequency(time, lo, time[-1] - WINDOW, time[-1])


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    shipped = model.ModelParams.load(SHIPPED)
    reference = trim.reference_code(shipped, TARGET)

    measured = lo_frequency(folder, reference)
    code = trim.pick_code(shipped, reference, measured, TARGET)
    trimmed = measured if code == reference else lo_frequency(folder, code)

    print(f"reference_code = {reference}")
    print(f"f_reference_ghz = {measured * 1e-9:.4f}")
    print(f"code = {code}")
    print(f"f_trimmed_ghz = {trimmed * 1e-9:.4f}")
    print(f"untrimmed_error_pct = {abs(measured - TARGET) / TARGET * 100:.4f}")
    print(f"error_pct = {abs(trimmed - TARGET) / TARGET * 100:.4f}")


if __name__ == "__main__":
    main()
