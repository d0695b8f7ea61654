import pathlib
import re
import subprocess

from laotaperosc import model

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORE_DECK = ROOT / "benches/load_ac.sp"
BANK_DECK = ROOT / "benches/bank_ac.sp"
TUNE_DECK = ROOT / "benches/tune.sp"

CORE_LINE = re.compile(r"^code (\d+) g = (\S+) b = (\S+)$")
BANK_LINE = re.compile(r"^c_bit(\d)_ff = (\S+)$")
FEMTO = 1e-15


class RunError(RuntimeError):
    pass


# DECKS
def deck(template, preamble):
    """A bench deck with preamble (models and cells) after its title line.

    The deck's own includes of the project's SPICE are made absolute, so that the
    deck runs from any folder.
    """
    title, body = pathlib.Path(template).read_text().split("\n", 1)
    return f"{title}\n{preamble}{body.replace('.include ../', f'.include {ROOT}/')}"



def lo_deck(preamble, code, save, write):
    """The tune bench's swo_lo circuit and transient at one code, with its own probes.

    save lists the vectors to keep and write is the rest of a wrdata line (file and
    expressions).
    """
    text = deck(TUNE_DECK, preamble)
    circuit, control = text.split(".control", 1)
    transient = re.search(r"^\s*(tran .+)$", control, re.MULTILINE)
    if not transient or circuit.count(".param code=0\n") != 1 or circuit.count(".save ") != 1:
        raise RunError(f"{TUNE_DECK.name} needs one '.param code=0', one .save and a tran line")
    circuit = circuit.replace(".param code=0\n", f".param code={code}\n")
    circuit = re.sub(r"(?m)^\.save .*$", f".save {save}", circuit)
    return f"{circuit}.control\nset num_threads=1\n{transient.group(1)}\nwrdata {write}\n.endc\n.end\n"

def run(text, folder, name, env=None):
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=env)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"\berror\b", output, re.IGNORECASE):
        raise RunError(f"ngspice failed on {name} (exit {result.returncode}), see {folder / name}.log")
    return result.stdout


# READINGS
def core_susceptance(output):
    """Differential susceptance of the loaded core at each code that load_ac prints."""
    found = {}
    for text in output.splitlines():
        match = CORE_LINE.match(text.strip())
        if match:
            found[int(match.group(1))] = float(match.group(3))
    if 0 not in found:
        raise RunError("load_ac printed no susceptance at code 0")
    return found


def bank_bits(output):
    """Capacitance of each bank bit, bit 0 first, from what bank_ac prints."""
    found = {}
    for text in output.splitlines():
        match = BANK_LINE.match(text.strip())
        if match:
            bit = int(match.group(1))
            if bit in found:
                raise RunError(f"bank_ac printed bit {bit} twice")
            found[bit] = float(match.group(2)) * FEMTO
    if sorted(found) != list(range(model.BITS)):
        raise RunError(f"bank_ac printed bits {sorted(found)}, expected 0 to {model.BITS - 1}")
    return tuple(found[bit] for bit in range(model.BITS))


# MODEL FROM THE BLOCKS
def block_params(preamble, folder, env=None):
    """C_fixed from the loaded core at code 0 and the bits from the bank alone."""
    core = core_susceptance(run(deck(CORE_DECK, preamble), folder, "load_ac", env))
    bits = bank_bits(run(deck(BANK_DECK, preamble), folder, "bank_ac", env))
    return model.ModelParams(model.load_capacitance(core[0]), bits), core
