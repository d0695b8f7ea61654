import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from laotaperosc import measure

FINAL_WINDOW = 5e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, (en, ready, lo, core, nb, gate, iavdd, idvdd, core_en) = measure.read_wrdata(
        os.path.join(folder, "wake.txt"), 9)

    # EDGES
    t_en = measure.crossing_time(time, en, dvdd / 2)
    t_core = measure.crossing_time(time, core_en, dvdd / 2, after=t_en)
    t_ready = measure.crossing_time(time, ready, dvdd / 2, after=t_en)
    end = time[-1]

    # SWING AND FREQUENCY
    settle = measure.settle_time(time, lo, t_en, band=0.1, final_window=FINAL_WINDOW)
    peaks, amplitudes = measure.envelope(time, lo)
    swing = float(np.mean(amplitudes[peaks >= end - FINAL_WINDOW]))
    f_lo = measure.frequency(time, lo, end - FINAL_WINDOW, end)

    # START SEED
    window = (time >= t_core + 0.9e-9) & (time <= t_core + 1.1e-9)
    if not np.any(window):
        raise measure.MeasureError("no samples 1 ns after core_en")
    seed = float(np.max(np.abs(core[window])))

    # BIAS RECOVERY
    nb_settle = measure.level_settle_time(time, nb, t_en, 0.05 * measure.average(time, nb, end - FINAL_WINDOW, end),
                                          FINAL_WINDOW)
    gate_settle = measure.level_settle_time(time, gate, t_en, 0.01, FINAL_WINDOW)

    # ACTIVE POWER
    power = -(vdd * measure.average(time, iavdd, end - FINAL_WINDOW, end)
              + dvdd * measure.average(time, idvdd, end - FINAL_WINDOW, end))

    print(f"swing_mv = {swing * 1e3:.2f}")
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"ready_ns = {(t_ready - t_en) * 1e9:.3f}")
    print(f"ready_margin_ns = {(t_ready - t_en - settle) * 1e9:.3f}")
    print(f"f_ghz = {f_lo * 1e-9:.4f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"core_en_ns = {(t_core - t_en) * 1e9:.3f}")
    print(f"seed_mv = {seed * 1e3:.3f}")
    print(f"nb_settle_ns = {nb_settle * 1e9:.3f}")
    print(f"gate_bias_settle_ns = {gate_settle * 1e9:.3f}")


if __name__ == "__main__":
    main()
