import argparse
import csv
import decimal
import math
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from laotaperosc import model, trim  # noqa: E402

LIMITS = ROOT / "signoff" / "laotaperosc.limits.toml"
SHIPPED = ROOT / "laotaperosc" / "shipped_model.json"
OUTPUT = ROOT / "doc" / "datasheet.md"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SIGNIFICANT = 5

PLOTS = (
    ("freq_vs_code", "frequency against code at three corners, transistors and model"),
    ("wake_slow", "wake at the slow corner"),
    ("phase_noise", "phase-noise estimate against offset, tapered and uniform ladder"),
    ("swo_pair", "swo_pair layout"),
    ("swo_tail", "swo_tail layout"),
    ("swo_bank", "swo_bank layout"),
)

# VIEWS BY BENCH
VIEWS = {
    "tune": "extracted core, schematic buffer",
    "trim": "extracted core, schematic buffer",
    "openloop": "extracted core, schematic buffer",
    "wake": "extracted core, schematic buffer and sequencer",
    "sleep": "extracted core, schematic buffer and sequencer",
    "ladder": "schematic ladder",
    "pnoise": "model estimate",
    "model": "model against extracted core",
    "seqtb": "RTL",
    "seqflow": "routed flow",
    "pair_ac": "extracted cell",
    "tail_dc": "extracted cell",
    "bank_ac": "extracted cell",
}
CORNERLESS = {"seqtb", "seqflow"}  # one entry at tt that no corner bears on

# SHORT DESCRIPTIONS
DESCRIPTIONS = {
    "range_high": "frequency at code 0 (bank empty)",
    "range_low": "frequency at code 31 (bank full)",
    "trimmed": "frequency error at the trimmed code",
    "trimmed_mismatch": "frequency error at the trimmed code, with mismatch",
    "untrimmed": "frequency error at the reference code",
    "swing": "LO swing, zero to peak of LOP - LON",
    "settle": "EN to swing within 10% of its final value",
    "ready": "EN to READY",
    "ready_after_settle": "READY time minus settle time",
    "lo_typical": "LO frequency after wake, reference code",
    "lo_corners": "LO frequency after wake, reference code",
    "active_power": "AVDD and DVDD power while running",
    "powerdown": "AVDD current with EN low, at the reference code; higher codes leak more",
    "startup": "open-loop gain at code 31",
    "ladder_q": "Q of the tapered over the best uniform ladder, each bare at its own quarter-wave resonance",
    "phase_noise": "phase noise at 1 MHz offset",
    "phase_noise_stretch": "phase noise at 1 MHz offset",
    "taper_gain": "phase noise on uniform configuration 3 (best bare Q) minus that on the tapered ladder",
    "model_agreement": "largest model error over the 32 codes after a one-point fit",
    "seq_bench": "failures of the self-checking bench",
    "seq_reset": "unknown outputs in the reset test",
    "seq_setup_slow": "setup slack at the flow's slow corner",
    "seq_hold_slow": "hold slack at the flow's slow corner",
    "seq_setup_fast": "setup slack at the flow's fast corner",
    "seq_hold_fast": "hold slack at the flow's fast corner",
    "seq_routed": "routing and antenna violations",
    "g_neg_ms": "negative conductance of the pair at 15 GHz",
    "tail_ma": "tail current",
    "c_full_ff": "capacitance added by code 31 at 15 GHz",
}


class DatasheetError(Exception):
    pass


# LIMITS
def load_limits(path):
    """Corners and spec rows of a limits or sign-off file, with what it includes."""
    corners, specs = load_toml(path)
    if not corners or not specs:
        raise DatasheetError(f"{path}: no corners or no spec rows")
    for spec in specs:
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError(f"{path}: a spec row lacks its name or figure")
    return corners, specs


def load_toml(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners, specs = [], []
    if "include" in data:
        corners, specs = load_toml(ROOT / data["include"])
    return corners + data.get("corner", []), specs + data.get("spec", [])


def typical_corner(corners):
    names = [corner["name"] for corner in corners if corner.get("process") == "tt"]
    if len(names) != 1:
        raise DatasheetError(f"expected one corner of process tt, found {len(names)}")
    return names[0]


def bench_of(spec):
    bench = spec["figure"].split(".")[0]
    if bench not in VIEWS:
        raise DatasheetError(f"row {spec['name']}: bench {bench} has no view in make_datasheet.py")
    return bench


def expected_places(spec, corners):
    typical = typical_corner(corners)
    if "samples" in spec:
        return [f"{corner} sample {index}" for corner in spec.get("corners", [typical])
                for index in range(1, spec["samples"] + 1)]
    return list(spec.get("corners", [corner["name"] for corner in corners]))


# VALUES
def last_place(text):
    return 10.0 ** decimal.Decimal(text.strip()).as_tuple().exponent


def read_values(path):
    """{row: {where: (value, unit)}} from a sign-off run's values.csv.

    A row printed twice at one place must agree within the rounding of both prints.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise DatasheetError(f"{path}: header is {header}, expected {COLUMNS}")
        for fields in reader:
            number = reader.line_num
            if not fields:
                continue
            if len(fields) != len(COLUMNS):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
            row, where, text, unit, _ = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
            place = last_place(text)
            places = values.setdefault(row, {})
            if where in places:
                first, first_unit, first_place = places[where]
                if unit != first_unit:
                    raise DatasheetError(f"{path}:{number}: {row} at {where} in {unit!r} and {first_unit!r}")
                if abs(value - first) > 0.5 * max(place, first_place) * (1.0 + 1e-9):
                    raise DatasheetError(f"{path}:{number}: {row} at {where} is {first:g} and {value:g}")
                continue
            places[where] = (value, unit, place)
    if not values:
        raise DatasheetError(f"{path}: no values")
    return {row: {where: entry[:2] for where, entry in places.items()} for row, places in values.items()}


# SUMMARY
def summarize(spec, corners, places):
    """Least and greatest value of one row as (value, where), its value at tt, and the places not run."""
    name = spec["name"]
    expected = expected_places(spec, corners)
    unknown = sorted(set(places) - set(expected))
    if unknown:
        raise DatasheetError(f"row {name} has values at {', '.join(unknown)}, which its limits do not cover")
    for where, (_, unit) in places.items():
        if unit != spec.get("unit", ""):
            raise DatasheetError(f"row {name} at {where} is in {unit!r}, its limit in {spec.get('unit', '')!r}")

    missing = [where for where in expected if where not in places]
    if not places:
        return {"least": None, "typical": None, "greatest": None, "missing": missing}
    ordered = sorted(((value, where) for where, (value, _) in places.items()), key=lambda item: item[0])
    typical = typical_corner(corners)
    return {"least": ordered[0], "typical": places[typical][0] if typical in places else None,
            "greatest": ordered[-1], "missing": missing}


# FORMATTING
def format_value(value):
    if value == 0:
        return "0"
    digits = max(0, SIGNIFICANT - 1 - math.floor(math.log10(abs(value))))
    text = f"{value:.{digits}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text


def format_limit(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "reported"
    if "statistic" in spec:
        text += f" ({spec['statistic']})"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def describe(spec, corners):
    text = DESCRIPTIONS.get(spec["name"]) or spec.get("about")
    if not text:
        raise DatasheetError(f"row {spec['name']} has no description and no about")
    if "samples" in spec:
        text += f" ({spec['samples']} samples at {', '.join(spec.get('corners', [typical_corner(corners)]))})"
    return text


def table_row(spec, corners, summary, run):
    bench = bench_of(spec)
    single = expected_places(spec, corners) == [typical_corner(corners)]

    def extreme(item):
        if item is None or single or bench in CORNERLESS:
            return ""
        return f"{format_value(item[0])} ({item[1]})"

    if summary["least"] is None:
        least, typical, greatest = "", "not run", ""
    else:
        least, typical, greatest = extreme(summary["least"]), summary["typical"], extreme(summary["greatest"])
        typical = "" if typical is None else format_value(typical)
    source = f"{bench} ({run})"
    if summary["missing"] and summary["least"] is not None:
        source += f", {', '.join(summary['missing'])} not run"
    cells = [spec["name"], describe(spec, corners), least, typical, greatest, format_limit(spec), spec.get("unit", ""),
             VIEWS[bench], source]
    return "| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |"


def results_table(specs, corners, values, run):
    """Table lines of one run's rows, and the rows or places that were not run."""
    stray = sorted(set(values) - {spec["name"] for spec in specs})
    if stray:
        raise DatasheetError(f"run {run} has rows that its limits do not list: {', '.join(stray)}")
    lines, missing = [], []
    for spec in specs:
        summary = summarize(spec, corners, values.get(spec["name"], {}))
        if summary["least"] is None:
            missing.append(spec["name"])
        elif summary["missing"]:
            missing.append(f"{spec['name']} at {', '.join(summary['missing'])}")
        lines.append(table_row(spec, corners, summary, run))
    return lines, missing


def corner_table(corners):
    lines = ["| corner | process | supply (V) | temperature (C) | passives |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = ", ".join(f"{kind} {corner[kind]}" for kind in ("res", "cap", "hbt") if kind in corner)
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} "
                     f"| {passives or 'typical'} |")
    return lines


# DOCUMENT
def pin_table(reference):
    return [
        "| pin | direction | domain | function |",
        "|---|---|---|---|",
        "| AVDD | supply | | analog supply, 1.08 to 1.32 V |",
        "| DVDD | supply | | sequencer supply, 1.08 to 1.32 V, at the AVDD voltage |",
        "| VSS | ground | | ground of both supplies |",
        "| CLK | input | DVDD | sequencer clock, 250 MHz |",
        "| RSTN | input | DVDD | asynchronous reset, active low |",
        "| EN | input | DVDD | enable, synchronous to CLK (high wakes the macro, low powers it down) |",
        "| IREF | input | AVDD | 50 uA reference current, sunk from the chip's bandgap-over-poly reference, must have "
        "settled before EN is sampled high |",
        f"| CODE0..CODE4 | input | AVDD | bank code, CODE0 the least significant bit (code 0 gives the highest "
        f"frequency, code {reference} is the untrimmed setting) |",
        "| LOP, LON | output | AVDD | differential LO to the mixer's LO gates |",
        "| READY | output | DVDD | high four CLK edges after EN is sampled high, a wait that the swing settles within; "
        "it does not sense the LO |",
    ]


def document(macro, cells, runs, reference):
    corners, specs, values = macro
    header = ["| row | what | min | typ | max | limit | unit | view | bench (run) |",
              "|---|---|---|---|---|---|---|---|---|"]
    table, missing = results_table(specs, corners, values, 1)
    cell_table = []
    for number, (cell_corners, cell_specs, cell_values) in enumerate(cells, start=2):
        lines, cell_missing = results_table(cell_specs, cell_corners, cell_values, number)
        cell_table += lines
        missing += cell_missing

    text = [
        "<!-- Generated by scripts/make_datasheet.py from the runs listed under Runs. "
        "Do not edit it by hand, run the script again. -->",
        "# laotaperosc datasheet",
        "",
        "laotaperosc is a power-gated 15 GHz local-oscillator hard macro on IHP SG13G2 for a duty-cycled "
        "wearable radar. A quarter-wave standing-wave oscillator on a tapered 25 ohm line is trimmed by a 5-bit "
        "capacitor bank and drives the mixer's LO gates through a source follower. One EN edge wakes it, and "
        "READY rises after a counted wait of four CLK edges that does not sense the LO, so IREF must have settled "
        "before EN is sampled high.",
        "",
        "## Pins",
        "",
        *pin_table(reference),
        "",
        "## Results",
        "",
        "Every row of the specification is listed with its least (min), typical (typ, the tt corner) and greatest "
        "(max) value over the corners and mismatch samples that its sign-off run covers. A row run at tt alone "
        "has its typical value only. The sign-off judges each row against its limit, and a stretch row gates "
        "nothing. Units are those of the limit.",
        "",
        "The views are these:",
        "",
        "- extracted core: the pair, tail and bank from their extracted layouts (capacitance only, parallel "
        "fingers merged). The buffer, "
        "and in the wake and sleep benches the sequencer's standard cells, are schematics.",
        "- schematic ladder: the ideal RLGC ladder of the line, which no corner moves.",
        "- model estimate: Leeson's formula fed by .noise on the extracted open-loop core and the line's Q, "
        "because ngspice has no periodic noise analysis. The estimate leaves out the tail current's low-frequency "
        "noise, which is common mode in the open-loop core but moves the frequency of the running core. Counted "
        "through that frequency pushing, it alone takes the phase noise at 1 MHz past the -95 dBc/Hz limit at tt "
        "and fast.",
        "- model against extracted core: the frequency model after a one-point fit, against a stepped "
        "transient of all 32 codes on the extracted core.",
        "- RTL: the sequencer's self-checking bench and reset test in Icarus.",
        "- routed flow: the routed layout of the kit's stock OpenROAD flow, timed at the flow's own slow and fast "
        "corners with a 5% derate. Its figures are entered at tt only.",
        "",
        *header,
        *table,
        "",
    ]
    if missing:
        text += [f"Not run: {', '.join(missing)}.", ""]
    text += ["The corners are these:", "", *corner_table(corners), ""]
    text += [
        "## Operation",
        "",
        "EN is sampled on CLK. The first edge with EN high raises the bias, the next one starts the core, and "
        "READY rises four edges after the first. READY is a counted wait with no input from the LO, so IREF must "
        "have settled before EN is sampled high, or READY rises while no LO runs. EN low clears the enables and "
        "READY at the next edge, and RSTN clears them at once. CODE may change while the LO runs. After a code "
        "change the frequency settled within 2 ns at tt and 3.5 ns at slow (model bench, extracted core with "
        "the 12 um bank switch used before the slow_hot corner), so a frequency count starts at least 4 ns "
        "after it.",
        "",
        "Trim takes one frequency reading at the reference code and picks the code from the shipped typical "
        "model (laotaperosc/trim.py). It refuses a reading that is not a number, one that needs a load scale "
        "outside 0.8 to 1.2, and a target that no code reaches within half a step.",
        "",
        "## Plots",
        "",
        "Each plot names its run and view in its caption.",
        "",
        *[f"![{caption}](img/{name}.png)" for name, caption in PLOTS],
        "",
    ]
    if cells:
        text += [
            "## Drawn cells",
            "",
            "Each drawn cell is also signed off alone from its extracted layout, with DRC and LVS of the layout. "
            "These rows are the project's, not the specification's.",
            "",
            *header,
            *cell_table,
            "",
        ]
    text += ["## Runs", "", "This sheet is generated by scripts/make_datasheet.py from these runs:", ""]
    text += [f"{number}. {label}" for number, label in enumerate(runs, start=1)]
    return "\n".join(text) + "\n", missing


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a sign-off run's values.")
    parser.add_argument("values", type=pathlib.Path, help="spec/values.csv of the macro's sign-off run")
    parser.add_argument("--run", required=True, help="text naming the run")
    parser.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    parser.add_argument("--cell", nargs=2, action="append", default=[], metavar=("CONFIG", "VALUES"),
                        help="a drawn cell's sign-off configuration and the values.csv of its run")
    parser.add_argument("--cell-run", help="text naming the run of the drawn cells")
    parser.add_argument("--model", type=pathlib.Path, default=SHIPPED, help="model that sets the reference code")
    parser.add_argument("--allow-missing", action="store_true", help="write rows that were not run as 'not run'")
    parser.add_argument("-o", "--out", type=pathlib.Path, default=OUTPUT)
    args = parser.parse_args(argv)
    if args.cell and not args.cell_run:
        parser.error("--cell needs --cell-run")

    try:
        corners, specs = load_limits(args.limits)
        macro = (corners, specs, read_values(args.values))
        runs = [f"{args.run} ({args.values})"]
        cells = []
        for config, values in args.cell:
            cell_corners, cell_specs = load_limits(config)
            cells.append((cell_corners, cell_specs, read_values(values)))
            runs.append(f"{args.cell_run}, signoff run {config} ({values})")
        reference = trim.reference_code(model.ModelParams.load(args.model))
        text, missing = document(macro, cells, runs, reference)
    except (DatasheetError, ValueError, OSError) as error:
        raise SystemExit(f"make_datasheet: {error}")

    if missing and not args.allow_missing:
        raise SystemExit(f"make_datasheet: not run: {', '.join(missing)}. Nothing written (--allow-missing "
                         "writes them as not run).")
    if missing:
        print(f"make_datasheet: written with rows not run: {', '.join(missing)}", file=sys.stderr)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)


if __name__ == "__main__":
    main()
