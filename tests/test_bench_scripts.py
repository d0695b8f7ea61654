import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
STEP = 0.5e-12
sys.path.insert(0, str(ROOT))
from laotaperosc import model, trim  # noqa: E402

REFERENCE = trim.reference_code(model.ModelParams.load(ROOT / "laotaperosc/shipped_model.json"))


def write_trace(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def run(script, folder, **env):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)} | env
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def step(time, at, high=1.2):
    return np.where(time >= at, high, 0.0)


def wake_trace(folder, amplitude=0.4, f=15e9, t_en=1e-9, t_core=9e-9, t_ready=21e-9, settle=14e-9,
               t_release=13e-9, gate_step=0.05, gate_tau=0.5e-9):
    time = np.arange(0.0, 40e-9, STEP)
    growth = np.clip((time - t_core) / (settle - t_core), 0.0, 1.0)
    envelope = amplitude * growth
    # the rate at which trapezoidal steps carry an oscillator of f
    lo = envelope * np.sin(2 * np.arctan(np.pi * f * STEP) / STEP * time)
    core = 2 * lo + 1e-3 * (time > t_core)
    nb = 0.5 * (1 - np.exp(-np.clip(time - 2e-9, 0, None) / 0.5e-9))
    vbn = 0.8 * (1 - np.exp(-np.clip(time - 2e-9, 0, None) / 1e-9))
    # gates step down at the hold release and recover with gate_tau, under a ripple
    recovery = np.where(time < t_release, 0.0, -gate_step * np.exp(-(time - t_release) / gate_tau))
    pair_gate = 0.8 + recovery + 0.3 * np.sin(2 * np.pi * f * time)
    buffer_gate = 0.6 + 2 * recovery + 0.1 * np.sin(2 * np.pi * f * time)
    iavdd = -np.where(time > t_core, 2e-3, 0.0)
    idvdd = -np.where(time > t_core, 0.1e-3, 0.0)
    hold = step(time, t_en) - step(time, t_release)
    write_trace(folder / "wake.txt", time, step(time, t_en), step(time, t_ready), lo, core, nb, vbn, pair_gate,
                buffer_gate, iavdd, idvdd, step(time, t_core), hold)


def test_wake_known_answers(tmp_path):
    wake_trace(tmp_path)
    result, figures = run("wake.py", tmp_path, SIGNOFF_VDD="1.2", SIGNOFF_DVDD="1.0")
    assert result.returncode == 0, result.stderr
    assert figures["swing_mv"] == pytest.approx(400, rel=0.01)
    assert figures["f_ghz"] == pytest.approx(15.0, rel=1e-5)
    assert figures["ready_ns"] == pytest.approx(20.0, abs=0.01)
    assert figures["core_en_ns"] == pytest.approx(8.0, abs=0.01)
    # the envelope enters the 10% band at 90% of a linear ramp from 9 to 14 ns
    assert figures["settle_ns"] == pytest.approx(9.0 + 0.9 * 5.0 - 1.0, abs=0.1)
    assert figures["ready_margin_ns"] == pytest.approx(20.0 - figures["settle_ns"], abs=0.01)
    assert figures["power_mw"] == pytest.approx(1.2 * 2.0 + 1.0 * 0.1, rel=1e-3)
    # largest value 0.9 to 1.1 ns after core_en, on a ramp of 2 x 0.4 V over 5 ns
    assert figures["seed_mv"] == pytest.approx(2 * 0.4 * 1.1 / 5 * 1e3 + 1.0, rel=0.03)
    assert figures["core_swing_mv"] == pytest.approx(800, rel=0.01)
    assert figures["buffer_gain"] == pytest.approx(0.5, rel=0.01)
    assert figures["hold_release_ns"] == pytest.approx(12.0, abs=0.01)
    # 10 mV left of 50 mV after 0.5 ns ln 5, and of 100 mV after 0.5 ns ln 10
    assert figures["pair_gate_recovery_ns"] == pytest.approx(0.5 * np.log(5), abs=0.07)
    assert figures["buffer_gate_recovery_ns"] == pytest.approx(0.5 * np.log(10), abs=0.07)
    # 10 mV left of 0.8 V after 1 ns ln 80, from bias_en at 1 ns and the start at 2 ns
    assert figures["vbn_settle_ns"] == pytest.approx(1.0 + np.log(80), abs=0.25)


def test_wake_slower_gate_recovers_later(tmp_path):
    wake_trace(tmp_path, gate_tau=1e-9)
    result, figures = run("wake.py", tmp_path, SIGNOFF_VDD="1.2", SIGNOFF_DVDD="1.2")
    assert result.returncode == 0, result.stderr
    assert figures["pair_gate_recovery_ns"] == pytest.approx(np.log(5), abs=0.07)


def test_wake_late_ready_gives_negative_margin(tmp_path):
    wake_trace(tmp_path, t_ready=12e-9, settle=16e-9)
    result, figures = run("wake.py", tmp_path, SIGNOFF_VDD="1.2", SIGNOFF_DVDD="1.2")
    assert result.returncode == 0, result.stderr
    assert figures["ready_margin_ns"] < -3.0


def test_wake_missing_trace_fails(tmp_path):
    result, figures = run("wake.py", tmp_path, SIGNOFF_VDD="1.2", SIGNOFF_DVDD="1.2")
    assert result.returncode != 0
    assert "swing_mv" not in figures


def test_wake_no_oscillation_fails(tmp_path):
    wake_trace(tmp_path, amplitude=0.0)
    result, figures = run("wake.py", tmp_path, SIGNOFF_VDD="1.2", SIGNOFF_DVDD="1.2")
    assert result.returncode != 0


def tune_traces(folder, frequencies, step=1.5e-12, stop=35e-9, moved=None):
    """Trapezoidal-rate sines, one file a code; moved = (code, Hz, from) shifts one code late."""
    time = np.arange(0.0, stop + step / 2, step)
    for code, f in frequencies.items():
        rate = np.full(time.shape, math.atan(math.pi * f * step) / (math.pi * step))
        if moved and moved[0] == code:
            rate[time >= moved[2]] = math.atan(math.pi * moved[1] * step) / (math.pi * step)
        phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(rate[:-1] * step)))
        write_trace(folder / f"tune_{code}.txt", time, 0.3 * np.sin(phase))


def test_tune_known_answers(tmp_path):
    tune_traces(tmp_path, {0: 15.8e9, 31: 14.2e9})
    result, figures = run("tune.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["f_code0_ghz"] == pytest.approx(15.8, rel=1e-5)
    assert figures["f_code31_ghz"] == pytest.approx(14.2, rel=1e-5)
    assert figures["drift_code0_pct"] < 0.0002 and figures["drift_code31_pct"] < 0.0002


@pytest.mark.parametrize("late", [14.203e9, 14.197e9])
def test_tune_prints_the_drift_of_a_late_move(tmp_path, late):
    tune_traces(tmp_path, {0: 15.8e9, 31: 14.2e9}, moved=(31, late, 30e-9))
    result, figures = run("tune.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["f_code31_ghz"] == pytest.approx(late * 1e-9, rel=1e-5)
    assert figures["drift_code31_pct"] == pytest.approx(abs(late - 14.2e9) / late * 100, rel=0.02)
    assert figures["drift_code0_pct"] < 0.0002


def test_tune_missing_code_fails(tmp_path):
    tune_traces(tmp_path, {0: 15.8e9})
    result, figures = run("tune.py", tmp_path)
    assert result.returncode != 0


def test_tune_short_trace_fails(tmp_path):
    tune_traces(tmp_path, {0: 15.8e9, 31: 14.2e9}, stop=7e-9)
    result, figures = run("tune.py", tmp_path)
    assert result.returncode != 0


# MODEL BENCH
def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def counter_trace(frequencies, first=14e-9, hold=2e-9, swap=False):
    time = np.arange(0.0, first + 31 * hold + STEP / 2, STEP)
    code = np.clip(np.ceil((time - first) / hold), 0, 31).astype(int)
    rate = np.arctan(np.pi * np.asarray(frequencies)[code] * STEP) / (np.pi * STEP)
    phase = 2 * np.pi * np.cumsum(rate) * STEP
    bit0, bit4 = 1.2 * (code & 1), 1.2 * (code >> 4 & 1)
    return time, np.sin(phase), *((bit4, bit0) if swap else (bit0, bit4))


def test_model_bench_reads_every_code():
    bench = model_bench()
    frequencies = np.linspace(15.8e9, 14.0e9, 32)
    measured = bench.code_frequencies(*counter_trace(frequencies), 14e-9, 2e-9)
    assert measured == pytest.approx(frequencies, rel=2e-5, abs=0.0)


def test_model_bench_refuses_a_misread_counter():
    bench = model_bench()
    frequencies = np.linspace(15.8e9, 14.0e9, 32)
    with pytest.raises(bench.measure.MeasureError):
        bench.code_frequencies(*counter_trace(frequencies, swap=True), 14e-9, 2e-9)
    with pytest.raises(bench.measure.MeasureError):
        bench.code_frequencies(*counter_trace(frequencies, hold=1.9e-9), 14e-9, 2e-9)


def test_model_bench_schedule_from_the_deck():
    bench = model_bench()
    first, hold = bench.schedule((ROOT / "benches/model_steps.sp").read_text())
    assert hold >= 2e-9 and first > 8.25e-9
    with pytest.raises(SystemExit):
        bench.schedule("* deck\n.param code=0\n")
