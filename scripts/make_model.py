"""Write the shipped typical frequency model from .ac runs of the loaded core."""
import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from laotaperosc import model, line

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
FREQUENCY = 15.0e9
CODES = (0, 1, 2, 4, 8, 16, 31)

HEADER = f"""* typical corner
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 dvdd=1.2
"""

LINE = re.compile(r"^code (\d+) g = (\S+) b = (\S+)$")


def deck(cells):
    text = (ROOT / "benches/load_ac.sp").read_text().splitlines(keepends=True)
    body = "".join(text[1:]).replace(".include ../", f".include {ROOT}/")
    includes = "".join(f".include {pathlib.Path(path).resolve()}\n" for path in cells)
    return text[0] + HEADER + includes + body


def susceptances(cells):
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "load_ac.sp"
        path.write_text(deck(cells))
        shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder)
        run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                             env=os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": str(KIT.parent)})
    found = {}
    for text in run.stdout.splitlines():
        match = LINE.match(text.strip())
        if match:
            found[int(match.group(1))] = float(match.group(3))
    if run.returncode != 0 or sorted(found) != sorted(CODES) or "rror" in run.stdout + run.stderr:
        raise SystemExit(f"load_ac run failed (exit {run.returncode}):\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return found


def params_from(susceptance):
    omega = 2.0 * math.pi * FREQUENCY
    bare = float(line.input_admittance(line.tapered_sections(), FREQUENCY).imag)
    load = {code: (value - bare) / omega for code, value in susceptance.items()}
    bits = tuple(load[1 << bit] - load[0] for bit in range(model.BITS))
    return model.ModelParams(load[0], bits), load[31] - load[0] - sum(bits)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="+", required=True, help="netlists of the leaf cells")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    params, residual = params_from(susceptances(args.cells))
    if abs(residual) > 0.02 * sum(params.c_bits):
        raise SystemExit(f"code 31 load differs from the sum of its bits by {residual * 1e15:.2f} fF")
    data = json.loads(params.to_json())
    data["generated_by"] = "scripts/make_model.py from .ac runs of the loaded core at typical; do not edit"
    pathlib.Path(args.output).write_text(json.dumps(data, indent=2) + "\n")


if __name__ == "__main__":
    main()
