"""Write the shipped typical frequency model from .ac runs of the loaded core and the bank."""
import argparse
import json
import os
import pathlib
import shutil
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from laotaperosc import loads, model

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"

HEADER = f"""* typical corner
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 dvdd=1.2
"""


def typical_params(cells):
    preamble = HEADER + "".join(f".include {pathlib.Path(path).resolve()}\n" for path in cells)
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder)
        env = os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": str(KIT.parent)}
        try:
            return loads.block_params(preamble, folder, env)
        except loads.RunError as error:
            raise SystemExit(str(error)) from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="+", required=True, help="netlists of the leaf cells")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    params, core = typical_params(args.cells)

    # The bits come from the bank alone, so the full bank in the core must agree with their sum.
    residual = model.load_capacitance(core[31]) - params.capacitance(31)
    if abs(residual) > 0.02 * sum(params.c_bits):
        raise SystemExit(f"code 31 load in the core differs from the bank's bits by {residual * 1e15:.2f} fF")
    data = json.loads(params.to_json())
    data["generated_by"] = "scripts/make_model.py from .ac runs of the loaded core and the bank at typical; do not edit"
    pathlib.Path(args.output).write_text(json.dumps(data, indent=2) + "\n")


if __name__ == "__main__":
    main()
