#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  datasheet curves from a sign-off run
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import dac  # noqa: E402
import levels  # noqa: E402
import params  # noqa: E402
import spectrum  # noqa: E402
import stimulus  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "qsdac" / "spec"
PLOTS = ROOT / "doc" / "plots"


def step_plot(runs):
    time, columns = levels.load(runs / "dac_step" / "tt" / "levels.dat", ("vclk",))
    signal = levels.differential(columns)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    carries = levels.step_samples(stimulus.STEP)
    for axis, pair in zip(axes, ("A", "B")):
        sample = carries["carry", pair]
        edge = stimulus.output_edge(sample)
        final = levels.level_at(time, signal, stimulus.read_time(sample))
        window = (time > edge - 0.5) & (time < edge + 3)
        axis.plot(time[window] - edge, (signal[window] - final) / levels.NOMINAL_LSB_A, lw=1)
        axis.axhspan(-0.5, 0.5, color="0.9")
        axis.set_title(f"511 to 512 on pair {pair}")
        axis.set_xlabel("time after CLK falling edge (ns)")
        axis.set_ylim(-3, 3)
    axes[0].set_ylabel("error (LSB)")
    figure.tight_layout()
    figure.savefig(PLOTS / "step_tt.png", dpi=80)


def sine_plot(runs):
    time, columns = levels.load(runs / "dac_sine" / "tt" / "levels.dat", ("iavdd", "idvdd"))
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


# ---------------------------------------------------------------- model curves
def model_runs(runs_folder):
    """Run folders of the model bench with their figures, {folder name: figures}."""
    runs = {}
    for report in sorted((runs_folder / "model").glob("*/model.txt")):
        figures = {}
        for line in report.read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                figures[name.strip()] = float(value)
        runs[report.parent.name] = figures
    if not runs:
        raise SystemExit(f"plots: no model runs under {runs_folder / 'model'}")
    return runs


def linearity_plot(runs):
    folders = sorted((runs / "agreement").glob("tt*"))
    if not folders:
        raise SystemExit(f"plots: no agreement runs under {runs / 'agreement'}")
    results = {folder: dac.linearity(params.StaticParams.from_dict(params.read_json(folder / "static.json")))
               for folder in folders}
    folder = max(results, key=lambda key: results[key].inl_max)
    result = results[folder]
    table = np.loadtxt(folder / "agreement.dat", skiprows=1)
    codes = np.arange(dac.CODES)
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    axes[0].plot(codes, result.inl, lw=0.8, label="model")
    axes[0].plot(table[:, 0], table[:, 2], "o", ms=3, mfc="none", label="transistors")
    axes[0].set_ylabel("INL (LSB)")
    axes[0].legend(loc="best", fontsize=8)
    axes[1].plot(codes[1:], result.dnl[1:], lw=0.6)
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"{folder.name}: model from the cell bench, transistor points at 64 unused codes", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "linearity.png", dpi=80)
    return folder.name


def spectrum_plot(folder, tone):
    runs = model_runs(folder)
    worst = min(runs, key=lambda name: runs[name][f"sfdr_{tone}_dbc"])
    static, dynamic = params.read(folder / "model" / worst)
    cycles = spectrum.TONES[tone]
    charges = dac.period_charges(static, dynamic, spectrum.tone_codes(cycles))
    amplitude = spectrum.amplitudes(charges.held, charges.edge)
    decibels = 20 * np.log10(np.maximum(amplitude, 1e-20) / amplitude[cycles])
    frequency = np.arange(amplitude.size) * dac.SAMPLE_RATE / 1e6 / spectrum.RECORD
    figure, axis = plt.subplots(figsize=(7, 3))
    axis.plot(frequency[1:], decibels[1:], lw=0.5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-130, 5)
    axis.set_title(f"model, {worst}, {frequency[cycles]:.2f} MHz tone, SFDR "
                   f"{runs[worst][f'sfdr_{tone}_dbc']:.1f} dBc", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / f"spectrum_{tone}.png", dpi=80)
    return worst


def frequency_plot(folder, points=16):
    runs = model_runs(folder)
    worst = min(runs, key=lambda name: runs[name]["sfdr_fs10_dbc"])
    nominal = "tt" if "tt" in runs else None
    figure, axis = plt.subplots(figsize=(7, 3))
    lowest = spectrum.RECORD // 20
    cycles_list = sorted({int(cycles) | 1 for cycles in np.linspace(lowest, spectrum.RECORD // 2 - 1, points)})
    for name in filter(None, (worst, nominal)):
        sets = dac.mechanisms(*params.read(folder / "model" / name))
        sfdr = [dac.tone_spurs(sets, cycles)["total"].sfdr_dbc for cycles in cycles_list]
        axis.plot(np.array(cycles_list) * dac.SAMPLE_RATE / 1e6 / spectrum.RECORD, sfdr, "o-", ms=3, label=name)
    axis.axhline(62, color="0.5", lw=0.8, ls="--")
    axis.set_xlabel("tone frequency (MHz)")
    axis.set_ylabel("SFDR (dBc)")
    axis.legend(loc="best", fontsize=8)
    axis.set_title("model, 0 dBFS tone, 8,192 samples", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "sfdr_frequency.png", dpi=80)
    return worst


PLOTS_OF = {"step": "dac_step", "sine": "dac_sine", "model": "model"}


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from recorded runs.")
    parser.add_argument("plots", nargs="*", default=list(PLOTS_OF), choices=list(PLOTS_OF))
    parser.add_argument("--runs", type=Path, default=RUNS, help="spec folder of a signoff run or sim")
    args = parser.parse_args()
    for plot in args.plots:
        if not (args.runs / PLOTS_OF[plot]).is_dir():
            raise SystemExit(f"plots: no {PLOTS_OF[plot]} runs under {args.runs}")

    PLOTS.mkdir(parents=True, exist_ok=True)
    if "step" in args.plots:
        step_plot(args.runs)
    if "sine" in args.plots:
        sine_plot(args.runs)
    if "model" in args.plots:
        print(f"linearity.png: {linearity_plot(args.runs)}")
        for tone in spectrum.TONES:
            print(f"spectrum_{tone}.png: {spectrum_plot(args.runs, tone)}")
        print(f"sfdr_frequency.png: {frequency_plot(args.runs)}")


if __name__ == "__main__":
    main()
