import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from laotaperosc import measure

FINAL_WINDOW = 5e-9
SEED_DELAY = 1e-9
GATE_TOLERANCE = 0.01  # V, cycle mean against its final level
VBN_TOLERANCE = 0.01  # V


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, (en, ready, lo, core, nb, vbn, pair_gate, buffer_gate, iavdd, idvdd, core_en, hold) = (
        measure.read_wrdata(os.path.join(folder, "wake.txt"), 12))

    # EDGES
    t_en = measure.crossing_time(time, en, dvdd / 2)
    t_core = measure.crossing_time(time, core_en, dvdd / 2, after=t_en)
    t_release = measure.crossing_time(time, hold, dvdd / 2, edge="fall", after=t_core)
    t_ready = measure.crossing_time(time, ready, dvdd / 2, after=t_en)
    end = time[-1]

    # SWING AND FREQUENCY
    settle = measure.settle_time(time, lo, t_en, band=0.1, final_window=FINAL_WINDOW)
    swing = measure_swing(time, lo, end)
    core_swing = measure_swing(time, core, end)
    f_lo = measure.trapezoidal_frequency(time, lo, end - FINAL_WINDOW, end)

    # START SEED
    window = (time >= t_core + SEED_DELAY - 0.1e-9) & (time <= t_core + SEED_DELAY + 0.1e-9)
    if not np.any(window):
        raise measure.MeasureError("no samples 1 ns after core_en")
    seed = float(np.max(np.abs(core[window])))

    # BIAS SETTLING AND GATE RECOVERY
    nb_final = measure.average(time, nb, end - FINAL_WINDOW, end)
    nb_settle = measure.level_settle_time(time, nb, t_en, 0.05 * nb_final, FINAL_WINDOW)
    vbn_settle = measure.level_settle_time(time, vbn, t_en, VBN_TOLERANCE, FINAL_WINDOW)
    pair_recovery = measure.mean_settle_time(time, pair_gate, core, t_release, GATE_TOLERANCE, FINAL_WINDOW)
    buffer_recovery = measure.mean_settle_time(time, buffer_gate, core, t_release, GATE_TOLERANCE, FINAL_WINDOW)

    # ACTIVE POWER
    power = -(vdd * measure.average(time, iavdd, end - FINAL_WINDOW, end)
              + dvdd * measure.average(time, idvdd, end - FINAL_WINDOW, end))

    print(f"swing_mv = {swing * 1e3:.2f}")
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"ready_ns = {(t_ready - t_en) * 1e9:.3f}")
    print(f"ready_margin_ns = {(t_ready - t_en - settle) * 1e9:.3f}")
    print(f"f_ghz = {f_lo * 1e-9:.4f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"core_swing_mv = {core_swing * 1e3:.2f}")
    print(f"buffer_gain = {swing / core_swing:.3f}")
    print(f"core_en_ns = {(t_core - t_en) * 1e9:.3f}")
    print(f"hold_release_ns = {(t_release - t_en) * 1e9:.3f}")
    print(f"seed_mv = {seed * 1e3:.3f}")
    print(f"nb_settle_ns = {nb_settle * 1e9:.3f}")
    print(f"vbn_settle_ns = {vbn_settle * 1e9:.3f}")
    print(f"pair_gate_recovery_ns = {pair_recovery * 1e9:.3f}")
    print(f"buffer_gate_recovery_ns = {buffer_recovery * 1e9:.3f}")


def measure_swing(time, value, end):
    peaks, amplitudes = measure.envelope(time, value)
    return float(np.mean(amplitudes[peaks >= end - FINAL_WINDOW]))


if __name__ == "__main__":
    main()
