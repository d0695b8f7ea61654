import argparse
import csv
import math
import pathlib
import sys
import textwrap

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from laotaperosc import measure  # noqa: E402

RUN = pathlib.Path("build/signoff/laotaperosc")
OUTPUT = pathlib.Path("doc/img")
CORNERS = ("tt", "slow", "slow_hot", "fast")
COLORS = {"tt": "tab:blue", "slow": "tab:orange", "slow_hot": "tab:red", "fast": "tab:green"}
MODEL_COLUMNS = ["code", "f_transistors_hz", "f_model_hz", "f_shipped_model_hz"]
CODES = 32
WAKE_VECTORS = 12
TRIM_WINDOW = (14.4, 15.6)  # GHz
SIZE = (8.0, 5.0)  # in, at DPI
DPI = 100
BANDS = 320  # time stretches of the wake traces, each longer than one LO period


class PlotError(Exception):
    pass


# READING
def read_columns(path):
    """Header and {name: float array} of a CSV file with one header line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if not header:
            raise PlotError(f"{path}: empty file")
        header = [name.strip() for name in header]
        if len(set(header)) != len(header):
            raise PlotError(f"{path}: repeated column in header {header}")
        rows = []
        for fields in reader:
            if not fields:
                continue
            if len(fields) != len(header):
                raise PlotError(f"{path}:{reader.line_num}: {len(fields)} fields, expected {len(header)}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise PlotError(f"{path}:{reader.line_num}: non-numeric field in {fields}") from None
            if not all(math.isfinite(item) for item in row):
                raise PlotError(f"{path}:{reader.line_num}: non-finite value in {fields}")
            rows.append(row)
    if not rows:
        raise PlotError(f"{path}: no data rows")
    data = np.array(rows)
    return header, {name: data[:, index] for index, name in enumerate(header)}


def read_model_codes(path):
    """{column: array} of a model bench's model_codes.csv, one row per code in order, in Hz."""
    header, columns = read_columns(path)
    if sorted(header) != sorted(MODEL_COLUMNS):
        raise PlotError(f"{path}: columns {header}, expected {MODEL_COLUMNS}")
    if not np.array_equal(columns["code"], np.arange(CODES)):
        raise PlotError(f"{path}: codes must run 0 to {CODES - 1} in order")
    for name in MODEL_COLUMNS[1:]:
        if np.any(columns[name] <= 0.0):
            raise PlotError(f"{path}: {name} has a frequency of 0 Hz or less")
    return columns


def read_phase_noise(path):
    """Offsets (Hz) and {curve: dBc/Hz} from a pnoise bench's phase_noise_estimate.csv.

    The curves are the columns named CURVE_dbc_hz after offset_hz.
    """
    header, columns = read_columns(path)
    if header[0] != "offset_hz":
        raise PlotError(f"{path}: first column is {header[0]!r}, expected 'offset_hz'")
    curves = {}
    for name in header[1:]:
        if not name.endswith("_dbc_hz") or name == "_dbc_hz":
            raise PlotError(f"{path}: column {name!r} is not a CURVE_dbc_hz column")
        curves[name.removesuffix("_dbc_hz")] = columns[name]
    if not curves:
        raise PlotError(f"{path}: no phase-noise column")
    offsets = columns["offset_hz"]
    if len(offsets) < 2 or offsets[0] <= 0.0 or np.any(np.diff(offsets) <= 0.0):
        raise PlotError(f"{path}: offsets must be positive and rise")
    return offsets, curves


def read_wake(path):
    """Time and the traces that the wake plot shows, from the wake bench's wrdata file."""
    try:
        time, vectors = measure.read_wrdata(path, WAKE_VECTORS)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    en, ready, lo, core = vectors[:4]
    return {"time": time, "en": en, "ready": ready, "lo": lo, "core": core}


def envelope(time, value, bins):
    """Centre time, least and greatest value of each of bins equal stretches of time.

    Stretches that hold no sample are left out. The 15 GHz traces are drawn as this
    band, because a line through every sample makes a PNG several times larger and
    looks the same.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape or time.size < 2 or bins < 1:
        raise PlotError(f"need two or more samples of equal length, got {time.shape} and {value.shape}")
    if not time[-1] > time[0]:
        raise PlotError("time does not advance")
    edges = np.linspace(time[0], time[-1], bins + 1)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, bins - 1)
    lows = np.full(bins, np.inf)
    highs = np.full(bins, -np.inf)
    np.minimum.at(lows, index, value)
    np.maximum.at(highs, index, value)
    used = np.isfinite(lows)
    return 0.5 * (edges[:-1] + edges[1:])[used], lows[used], highs[used]


# SOURCES
def source_line(run, label, folder, bench, view):
    where = f"{run}/spec/{folder}"
    return f"{label + ', ' if label else ''}{where} ({bench} bench), {view}"


def corner_files(run, bench, name):
    return {corner: run / "spec" / bench / corner / name for corner in CORNERS}


# PLOTS
def figure(title, source, rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    fig.suptitle(title, fontsize=11)
    axes[0][0].set_title("\n".join(textwrap.wrap(source, 125)), fontsize=7, color="0.3")
    return fig, [row[0] for row in axes]


def save(fig, path):
    import matplotlib.pyplot as plt

    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)


def plot_frequency(tables, source, path):
    fig, (axis,) = figure("Frequency against code, transistors (markers) and fitted model (lines)", source)
    for corner, columns in tables.items():
        axis.plot(columns["code"], columns["f_transistors_hz"] * 1e-9, "o", markersize=3,
                  color=COLORS[corner], label=f"{corner} transistors")
        axis.plot(columns["code"], columns["f_model_hz"] * 1e-9, "-", linewidth=1, color=COLORS[corner],
                  label=f"{corner} model")
    for edge in TRIM_WINDOW:
        axis.axhline(edge, color="0.5", linestyle=":", linewidth=1)
    axis.set_xlabel("code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_xlim(-0.5, CODES - 0.5)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    save(fig, path)


def plot_wake(traces, corner, source, path):
    fig, axes = figure(f"Wake at {corner}", source, rows=3)
    time = traces["time"] * 1e9
    axes[0].plot(time, traces["en"], linewidth=1, label="EN")
    axes[0].plot(time, traces["ready"], linewidth=1, label="READY")
    axes[0].legend(fontsize=7, loc="center right")
    for axis, name, color in ((axes[1], "core", "tab:red"), (axes[2], "lo", "tab:purple")):
        centres, lows, highs = envelope(time, traces[name], BANDS)
        axis.fill_between(centres, lows, highs, color=color, linewidth=0)
    for axis, label in zip(axes, ("logic (V)", "LP - LN (V)", "LOP - LON (V)")):
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[2].set_xlabel("time (ns)")
    axes[2].set_xlim(time[0], time[-1])
    save(fig, path)


def plot_phase_noise(curves, source, path):
    fig, (axis,) = figure("Phase noise estimate, tapered (solid) and uniform (dashed) ladder", source)
    styles = {"tapered": "-", "uniform": "--"}
    for corner, (offsets, values) in curves.items():
        for name, value in values.items():
            axis.semilogx(offsets, value, styles.get(name, ":"), linewidth=1, color=COLORS[corner],
                          label=f"{corner} {name}")
    axis.axvline(1e6, color="0.5", linestyle=":", linewidth=1)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=3)
    save(fig, path)


# COMMAND LINE
def frequency_plot(run, label, out):
    tables = {corner: read_model_codes(path) for corner, path in corner_files(run, "model", "model_codes.csv").items()}
    source = source_line(run, label, "model/CORNER", "model", "extracted core and model after a one-point fit")
    return lambda: plot_frequency(tables, source, out / "freq_vs_code.png")


def wake_plot(run, label, out):
    traces = read_wake(run / "spec" / "wake" / "slow" / "wake.txt")
    source = source_line(run, label, "wake/slow", "wake", "extracted core, schematic buffer and sequencer")
    return lambda: plot_wake(traces, "slow", source, out / "wake_slow.png")


def phase_noise_plot(run, label, out):
    curves = {corner: read_phase_noise(path)
              for corner, path in corner_files(run, "pnoise", "phase_noise_estimate.csv").items()}
    source = source_line(run, label, "pnoise/CORNER", "pnoise",
                         "model estimate (Leeson) from .noise on the extracted open-loop core")
    return lambda: plot_phase_noise(curves, source, out / "phase_noise.png")


PLOTS = {"freq_vs_code": frequency_plot, "wake_slow": wake_plot, "phase_noise": phase_noise_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's plots from a sign-off run.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)} (default all)")
    parser.add_argument("--run", type=pathlib.Path, default=RUN, help="the macro's sign-off run folder")
    parser.add_argument("--label", default="", help="text naming the run, ahead of its folder")
    parser.add_argument("-o", "--out", type=pathlib.Path, default=OUTPUT)
    args = parser.parse_args(argv)
    for name in args.plots:
        if name not in PLOTS:
            parser.error(f"no plot named {name}, the plots are {', '.join(PLOTS)}")

    # Every input is read before the first plot, so a missing one leaves no PNG behind.
    try:
        drawings = [PLOTS[name](args.run, args.label, args.out) for name in args.plots or PLOTS]
    except PlotError as error:
        raise SystemExit(f"make_plots: {error}")

    args.out.mkdir(parents=True, exist_ok=True)
    for draw in drawings:
        draw()


if __name__ == "__main__":
    main()
