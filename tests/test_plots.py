import importlib.util
import pathlib
import shutil
import struct

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("make_plots", ROOT / "scripts" / "make_plots.py")
make_plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_plots)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def run_folder(tmp_path, wake=True, model=True, pnoise=True):
    run = tmp_path / "run"
    for corner in make_plots.CORNERS:
        if model:
            (run / "spec" / "model" / corner).mkdir(parents=True)
            shutil.copy(CASES / "plots_model_codes.csv", run / "spec" / "model" / corner / "model_codes.csv")
        if pnoise:
            (run / "spec" / "pnoise" / corner).mkdir(parents=True)
            shutil.copy(CASES / "plots_phase_noise.csv", run / "spec" / "pnoise" / corner / "phase_noise_estimate.csv")
    if wake:
        (run / "spec" / "wake" / "slow").mkdir(parents=True)
        shutil.copy(CASES / "plots_wake.txt", run / "spec" / "wake" / "slow" / "wake.txt")
    return run


# MODEL CODES
def test_model_codes_known_answer():
    columns = make_plots.read_model_codes(CASES / "plots_model_codes.csv")
    assert list(columns["code"]) == list(range(32))
    assert columns["f_transistors_hz"][0] == 1.5765e10
    assert columns["f_model_hz"][0] == 1.576e10
    assert columns["f_shipped_model_hz"][0] == 1.577e10
    assert columns["f_transistors_hz"][31] < columns["f_transistors_hz"][0]


@pytest.mark.parametrize("name, message", [
    ("plots_model_codes_garbled.csv", "non-numeric"),
    ("plots_model_codes_short.csv", "codes must run 0 to 31"),
    ("plots_model_codes_swapped.csv", "codes must run 0 to 31"),
    ("plots_phase_noise.csv", "columns"),
    ("no_such_model_codes.csv", "no such file"),
])
def test_bad_model_codes_fail(name, message):
    with pytest.raises(make_plots.PlotError, match=message):
        make_plots.read_model_codes(CASES / name)


# PHASE NOISE
@pytest.mark.parametrize("name", ["plots_phase_noise.csv", "plots_phase_noise_reordered.csv"])
def test_phase_noise_takes_curves_by_name(name):
    offsets, curves = make_plots.read_phase_noise(CASES / name)
    assert list(offsets) == [1e4, 1e5, 1e6, 1e7, 1e8]
    assert sorted(curves) == ["tapered", "uniform"]
    assert curves["tapered"][2] == -98.4
    assert curves["uniform"][2] == -95.1


@pytest.mark.parametrize("name, message", [
    ("plots_phase_noise_nan.csv", "non-finite"),
    ("plots_phase_noise_falling.csv", "offsets must be positive and rise"),
    ("plots_phase_noise_other.csv", "'swing_mv' is not a CURVE_dbc_hz column"),
    ("plots_model_codes.csv", "first column"),
    ("no_such_phase_noise.csv", "no such file"),
])
def test_bad_phase_noise_fails(name, message):
    with pytest.raises(make_plots.PlotError, match=message):
        make_plots.read_phase_noise(CASES / name)


# WAKE
def test_wake_traces_in_bench_order():
    traces = make_plots.read_wake(CASES / "plots_wake.txt")
    time_ns = traces["time"] * 1e9
    assert traces["time"][1] == 0.5e-9
    for name, vector in (("en", 1), ("ready", 2), ("lo", 3), ("core", 4)):
        np.testing.assert_allclose(traces[name], vector + time_ns)


@pytest.mark.parametrize("name, message", [
    ("plots_wake_short.txt", "22 columns, expected 24"),
    ("no_such_wake.txt", "no such file"),
])
def test_bad_wake_fails(name, message):
    with pytest.raises(make_plots.PlotError, match=message):
        make_plots.read_wake(CASES / name)


# ENVELOPE
def test_envelope_of_a_sine():
    time = np.arange(0.0, 10e-9, 1e-12)
    centres, lows, highs = make_plots.envelope(time, 0.5 * np.sin(2 * np.pi * 15e9 * time), 50)
    assert len(centres) == 50
    np.testing.assert_allclose(highs, 0.5, rtol=0.01)
    np.testing.assert_allclose(lows, -0.5, rtol=0.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_envelope_of_a_ramp_in_both_directions(sign):
    time = np.arange(10.0)
    centres, lows, highs = make_plots.envelope(time, sign * time, 3)
    np.testing.assert_allclose(centres, [1.5, 4.5, 7.5])
    stretches = [[0, 1, 2], [3, 4, 5], [6, 7, 8, 9]]
    np.testing.assert_allclose(lows, [min(sign * item for item in part) for part in stretches])
    np.testing.assert_allclose(highs, [max(sign * item for item in part) for part in stretches])


def test_envelope_leaves_out_empty_stretches():
    centres, lows, highs = make_plots.envelope([0.0, 0.1, 9.9, 10.0], [1.0, 2.0, 3.0, 4.0], 10)
    np.testing.assert_allclose(centres, [0.5, 9.5])
    np.testing.assert_allclose(lows, [1.0, 3.0])
    np.testing.assert_allclose(highs, [2.0, 4.0])


def test_envelope_rejects_unequal_lengths():
    with pytest.raises(make_plots.PlotError):
        make_plots.envelope([0.0, 1.0, 2.0], [1.0, 2.0], 1)


# WHOLE RUN, WITH MATPLOTLIB
def test_plots_from_a_run(tmp_path):
    out = tmp_path / "img"
    make_plots.main(["--run", str(run_folder(tmp_path)), "--label", "case run", "-o", str(out)])
    for name in ("freq_vs_code", "wake_slow", "phase_noise"):
        path = out / f"{name}.png"
        assert png_size(path) == (800, 500)
        assert path.stat().st_size < 100_000


def test_missing_input_writes_nothing(tmp_path):
    out = tmp_path / "img"
    with pytest.raises(SystemExit, match="pnoise/tt/phase_noise_estimate.csv: no such file"):
        make_plots.main(["--run", str(run_folder(tmp_path, pnoise=False)), "-o", str(out)])
    assert not out.exists()


def test_unknown_plot_fails(tmp_path):
    with pytest.raises(SystemExit):
        make_plots.main(["noise_floor", "--run", str(run_folder(tmp_path)), "-o", str(tmp_path / "img")])
