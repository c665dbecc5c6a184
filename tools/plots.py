#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  datasheet curves from a sign-off run
# ---------------------------------------------------------------------------
"""Draws doc/plots/step_tt.png and doc/plots/sine_tt.png from the typical-corner runs of dac_step
and dac_sine that the last `signoff run` left in build/signoff/qsdac (make plots).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import levels  # noqa: E402
import stimulus  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "qsdac" / "spec"
PLOTS = ROOT / "doc" / "plots"


def step_plot():
    time, columns = levels.load(RUNS / "dac_step" / "tt" / "levels.dat")
    signal = levels.differential(columns)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    for axis, sample, pair in zip(axes, (2, 7), ("A", "B")):
        edge = stimulus.output_edge(sample)
        final = levels.level_at(time, signal, stimulus.read_time(sample + 2))
        window = (time > edge - 0.5) & (time < edge + 3)
        axis.plot(time[window] - edge, (signal[window] - final) / levels.NOMINAL_LSB_A, lw=1)
        axis.axhspan(-0.5, 0.5, color="0.9")
        axis.set_title(f"511 to 512 on pair {pair}")
        axis.set_xlabel("time after CLK falling edge (ns)")
        axis.set_ylim(-3, 3)
    axes[0].set_ylabel("error (LSB)")
    figure.tight_layout()
    figure.savefig(PLOTS / "step_tt.png", dpi=80)


def sine_plot():
    time, columns = levels.load(RUNS / "dac_sine" / "tt" / "levels.dat", ("iavdd", "idvdd"))
    record = levels.period_means(time, levels.differential(columns), 1, stimulus.SINE_SAMPLES)
    amplitude = np.abs(np.fft.rfft(record)) / record.size
    amplitude[1:] *= 2
    decibels = 20 * np.log10(np.maximum(amplitude, 1e-12) / amplitude.max())
    frequency = np.arange(amplitude.size) * 100 / record.size
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.stem(frequency[1:], decibels[1:], basefmt=" ", bottom=-110)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-110, 5)
    axis.set_title("64-sample tone at 10.9 MHz, period means")
    figure.tight_layout()
    figure.savefig(PLOTS / "sine_tt.png", dpi=80)


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    step_plot()
    sine_plot()


if __name__ == "__main__":
    main()
