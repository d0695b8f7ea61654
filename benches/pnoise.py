import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))
from laotaperosc import line, loads, measure, model, phase_noise, trim

SHIPPED = ROOT / "laotaperosc/shipped_model.json"
RESISTOR_TOLERANCE = 0.03
OFFSET = 1e6  # Hz
OFFSETS = np.logspace(4, 8, 41)  # Hz, for the CSV
FLICKER_BAND = (1e3, 3e6)  # Hz, below the pair's gate-resistor pole
WINDOW = 3e-9  # s, end of the transient
SETTLED = 0.02  # swing change between the halves of the window


class BenchError(Exception):
    pass


# DECKS
def deck(template, title, replacements=()):
    """A bench deck from a template in benches/, with the sign-off header and cells."""
    text = (ROOT / "benches" / template).read_text().split("\n", 1)[1]
    text = text.replace(".include ../", f".include {ROOT}/")
    for old, new in replacements:
        if text.count(old) != 1:
            raise BenchError(f"benches/{template}: expected one '{old}', found {text.count(old)}")
        text = text.replace(old, new)
    return (f"* {title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f"{text}")


def run(folder, name, text):
    folder.mkdir(exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|aborted|interrupted|timestep too small", log):
        raise BenchError(f"ngspice failed on {folder / name}.sp, see {folder / name}.log")


def core_on(folder, line_name):
    """swo_core and swo_lo with the named line, written into folder. Returns the swo_lo path."""
    core = (ROOT / "spice/swo_core.spice").read_text()
    core, count = re.subn(r"(?m)^(xline\s+LP\s+LN\s+)swo_line\s*$", rf"\g<1>{line_name}", core)
    if count != 1:
        raise BenchError(f"spice/swo_core.spice: {count} instances of swo_line, expected 1")
    core = core.replace(".include swo_line.spice",
                        f".include {ROOT}/spice/swo_line.spice\n.include {ROOT}/spice/swo_line_uniform.spice")
    lo = (ROOT / "spice/swo_lo.spice").read_text()
    if lo.count(".include swo_core.spice") != 1:
        raise BenchError("spice/swo_lo.spice: expected one '.include swo_core.spice'")
    folder.mkdir(exist_ok=True)
    (folder / "swo_core.spice").write_text(core)
    (folder / "swo_lo.spice").write_text(lo.replace(".include swo_core.spice", f".include {folder}/swo_core.spice"))
    return folder / "swo_lo.spice"


# RESISTOR NOISE
def resistor_ratio(folder, kind, geometry, temperature):
    """Output noise of one resistor over 4kT Re(Z), the worst of 1, 1.5 and 2 MHz."""
    text = (f"* one {kind} against 4kTR\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f"xr a 0 0 {kind} {geometry}\niprobe 0 a dc 0 ac 1\n"
            ".control\nac lin 3 1meg 2meg\nwrdata resistance.txt real(v(a))\n"
            "noise v(a) iprobe lin 3 1meg 2meg\nsetplot previous\nwrdata noise.txt onoise_spectrum\n.endc\n.end\n")
    run(folder, "resistor", text)
    frequency, (resistance,) = measure.read_wrdata(folder / "resistance.txt", 1)
    noise_frequency, noise = phase_noise.read_spectrum(folder / "noise.txt")
    if not np.array_equal(frequency, noise_frequency):
        raise BenchError(f"{folder}: noise and resistance are on different frequencies")
    ratio = phase_noise.resistor_noise_ratio(noise**2, resistance, temperature)
    if not abs(ratio - 1.0) <= RESISTOR_TOLERANCE:
        raise BenchError(f"{kind} makes {ratio:.3f} times 4kTR in .noise, see {folder}")
    return ratio


# ONE LINE
def open_loop(folder, temperature):
    """f0, Rp, Q, F and fc of the open-loop core, from the files of benches/pnoise_open.sp."""
    phase_noise.check_contributions(folder / "contributions.txt")
    frequency, impedance = phase_noise.read_impedance(folder / "impedance.txt")
    f_open = phase_noise.zero_phase_frequency(frequency, impedance)
    rp = phase_noise.parallel_resistance(frequency, impedance)
    q = phase_noise.phase_slope_q(frequency, impedance)

    noise_frequency, noise = phase_noise.read_spectrum(folder / "line_noise.txt")
    if not np.array_equal(noise_frequency, frequency):
        raise BenchError(f"{folder}: noise and impedance are on different frequencies")
    output_psd = float(np.interp(f_open, frequency, noise**2))
    factor = phase_noise.noise_factor(output_psd, rp, temperature)

    # Flicker is set against the white noise current that gives F, as Leeson's (1 + fc/df) scales F.
    current_frequency, current = phase_noise.read_spectrum(folder / "current_noise.txt")
    corner = phase_noise.flicker_corner(current_frequency, current**2, *FLICKER_BAND, white=output_psd / rp**2)
    return {"f_open": f_open, "rp": rp, "q": q, "factor": factor, "corner": corner}


def swing(folder):
    """Zero-to-peak line swing, frequency and its drift over the end of the transient."""
    time, (value,) = measure.read_wrdata(folder / "line.txt", 1)
    amplitude = phase_noise.settled_swing(time, value, WINDOW, SETTLED)
    return (amplitude, *measure.settled_frequency(time, value))


def estimate(folder, line_name, code, temperature):
    run(folder, "open", deck("pnoise_open.sp", f"open-loop core on {line_name} at code {code}",
                             [("xline LINE_P LN swo_line\n", f"xline LINE_P LN {line_name}\n"),
                              (".param code=14\n", f".param code={code}\n")]))
    figures = open_loop(folder, temperature)

    lo = core_on(folder, line_name)
    preamble = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    text = loads.lo_deck(preamble, code, "v(xlo.lp) v(xlo.ln)", "line.txt v(xlo.lp)-v(xlo.ln)")
    if text.count(f".include {ROOT}/spice/swo_lo.spice\n") != 1:
        raise BenchError("benches/tune.sp: expected one include of spice/swo_lo.spice")
    run(folder, "lo", text.replace(f".include {ROOT}/spice/swo_lo.spice\n", f".include {lo}\n"))
    figures["swing"], figures["f0"], figures["drift"] = swing(folder)

    figures["power"] = phase_noise.signal_power(figures["swing"], figures["rp"])
    figures["curve"] = phase_noise.leeson(OFFSETS, figures["f0"], figures["q"], figures["factor"], figures["power"],
                                          temperature, figures["corner"])
    figures["pn"] = phase_noise.leeson(OFFSET, figures["f0"], figures["q"], figures["factor"], figures["power"],
                                       temperature, figures["corner"])
    return figures


def report(prefix, figures):
    print(f"{prefix}pn1m_dbc = {figures['pn']:.2f}")
    print(f"{prefix}f_ghz = {figures['f0'] * 1e-9:.4f}")
    print(f"{prefix}drift_pct = {abs(figures['drift']) * 100:.4f}")
    print(f"{prefix}f_open_ghz = {figures['f_open'] * 1e-9:.4f}")
    print(f"{prefix}q = {figures['q']:.3f}")
    print(f"{prefix}rp_ohm = {figures['rp']:.2f}")
    print(f"{prefix}swing_mv = {figures['swing'] * 1e3:.2f}")
    print(f"{prefix}power_mw = {figures['power'] * 1e3:.4f}")
    print(f"{prefix}noise_factor = {figures['factor']:.3f}")
    print(f"{prefix}flicker_corner_khz = {figures['corner'] * 1e-3:.1f}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temperature = phase_noise.kelvin(float(os.environ["SIGNOFF_TEMP"]))
    code = trim.reference_code(model.ModelParams.load(SHIPPED))
    number, _ = line.best_uniform()
    uniform_name = f"swo_line_c{number}"

    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    ratios = {kind: resistor_ratio(folder / kind, kind, geometry, temperature)
              for kind, geometry in sorted(phase_noise.kit_resistors(cells).items())}
    if not ratios:
        raise BenchError("no kit poly resistor found in the cells, so their noise was not checked")

    tapered = estimate(folder / "tapered", "swo_line", code, temperature)
    uniform = estimate(folder / "uniform", uniform_name, code, temperature)

    rows = ["offset_hz,tapered_dbc_hz,uniform_dbc_hz"]
    rows += [f"{offset:.6g},{first:.3f},{second:.3f}"
             for offset, first, second in zip(OFFSETS, tapered["curve"], uniform["curve"])]
    (folder / "phase_noise_estimate.csv").write_text("\n".join(rows) + "\n")

    print("note: the figures below make up an estimate by Leeson's formula from .noise and .ac of the open-loop core, "
          "because ngspice has no periodic noise analysis")
    print(f"code = {code}")
    report("", tapered)
    print(f"taper_gain_db = {uniform['pn'] - tapered['pn']:.2f}")
    print(f"q_ratio = {tapered['q'] / uniform['q']:.3f}")
    print(f"uniform_config = {number}")
    report("uniform_", uniform)
    for kind, ratio in ratios.items():
        print(f"{kind}_noise_ratio = {ratio:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        sys.exit(f"pnoise: {error}")
