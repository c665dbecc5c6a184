#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# compare.py  model against the transistor records of a run
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))

import dac  # noqa: E402
import levels  # noqa: E402
import measure  # noqa: E402
import oplevels  # noqa: E402
import params  # noqa: E402
import spectrum  # noqa: E402
import stimulus  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_cold"]
SAMPLES = range(1, 9)
RESET_CODE = 512
OUTPUT = "model_compare.txt"
STEP_BENCH = "dac_step_record"

# ---------------------------------------------------------------- tolerances
# The areas are held to 0.02 LSB ns, the resolution of the driver bench: its charges moved by up
# to 0.14 fC (0.018 LSB ns) when its reltol was tightened tenfold, and by up to 0.06 fC once they
# were integrated in the deck. One cell of 32 units late by
# 1 ps moves a carry by 0.032 LSB ns. A handoff area below 0.01 LSB ns cannot be checked to a
# factor of 2 at this resolution, so its row only bounds the model's handoff.
TOLERANCE = {
    "delay_ps":     10.0,
    "area_lsb_ns":  0.02,
    "spur_db":      3.0,
    "sfdr_db":      1.0,
}


@dataclasses.dataclass
class Row:
    figure: str
    model: float
    transistors: float
    tolerance: float
    source: str

    @property
    def difference(self):
        return self.model - self.transistors

    @property
    def met(self):
        return bool(np.isfinite(self.difference)) and abs(self.difference) <= self.tolerance


# ---------------------------------------------------------------- records
def header_value(folder, name):
    """A .param of the run's header.spice, such as dvdd."""
    path = Path(folder) / "header.spice"
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    found = re.search(rf"(?mi)^\.param\s+{name}\s*=\s*(\S+)", path.read_text())
    if not found:
        raise measure.MeasureError(f"{path} sets no {name}")
    return float(found[1])


def nominal_folder(nominal, corner):
    return Path(nominal) / corner / "spec" / "model" / corner


def model_params(folder):
    """The static and dynamic parameters of a model run folder, without the gradient term."""
    static, dynamic = params.read(folder)
    return dataclasses.replace(static, gradient=np.zeros_like(static.gradient)), dynamic


def superposed(differential):
    """The 1,024 levels that dac_static builds from the levels of its required codes."""
    return measure.static_linearity({code: differential[code] for code in measure.required_codes()}).levels


def static_table(folder):
    """Differential level of each required code from the tables of a dac_static run, every
    switch gate checked against its code first."""
    tables = sorted(Path(folder).glob("static*.dat"))
    if not tables:
        raise measure.MeasureError(f"{folder} holds no static*.dat")
    found = {}
    for path in tables:
        table = oplevels.read_table(path)
        for row in np.flatnonzero(table["hold"] == 0):
            code = int(round(table["code"][row]))
            gates = [table[gate][row] for gate in oplevels.netlists.gate_names()]
            oplevels.check_gates(code, gates, table["dvdd"][row])
            found[code] = table["ioutp"][row] - table["ioutn"][row]
    missing = [code for code in measure.required_codes() if code not in found]
    if missing:
        raise measure.MeasureError(f"{folder}: no level of codes {missing}")
    return found


def tone_sfdr(built):
    """SFDR of 1,024 levels played as the model's 8,192-sample tone near fs/10."""
    codes = spectrum.tone_codes(spectrum.TONES["fs10"])
    return measure.sfdr_dbc(np.asarray(built)[codes]).dbc


# ---------------------------------------------------------------- model figures
def model_steps(static, dynamic, codes=stimulus.STEP):
    """The step figures of the model, in the names that dac_step prints. The record is led by the
    reset code on pair B, as the decoder leaves it before the first sample."""
    if len(codes) % 2 == 0:
        raise params.ModelError(f"a step sequence of {len(codes)} codes would put the reset code on pair A; "
                                "the model needs an odd number")
    areas, heights = dac.step_areas(static, dynamic, list(codes) + [RESET_CODE])
    lsb = levels.NOMINAL_LSB_A
    found = levels.step_samples(codes)
    table = {sample: (areas[sample] / lsb * 1e9, heights[sample] / lsb) for sample in set(found.values())}
    return levels.area_figures(found, table)


def tone_means(static, dynamic, codes):
    """The model's period means and held levels of a dac_sine tone, with every sample on the pair
    that carries it in the transistor tone.

    The model puts sample n on pair A for even n, and the tone's lead-in puts it on pair B, so the
    model plays the record turned by the lead-in and the result is turned back.
    """
    turned = np.roll(np.asarray(codes), stimulus.TONE_LEAD)
    means = dac.period_means(static, dynamic, turned)
    held = dac.period_charges(static, dynamic, turned).held / dac.PERIOD
    return np.roll(means, -stimulus.TONE_LEAD), np.roll(held, -stimulus.TONE_LEAD)


def model_error_spur(static, dynamic, codes):
    return measure.error_spurs(tone_means(static, dynamic, codes)[0], codes)


# ---------------------------------------------------------------- rows
def step_rows(steps, nominal, corner):
    folder = steps / "spec" / STEP_BENCH / corner
    transistors = levels.step_file(folder / "levels.dat", header_value(folder, "dvdd"))
    model = model_steps(*model_params(nominal_folder(nominal, corner)))
    rows = []
    for name, value in model.items():
        if name.startswith("delay"):
            tolerance = TOLERANCE["delay_ps"]
        elif name.endswith("lsb_ns"):
            tolerance = TOLERANCE["area_lsb_ns"]
        else:
            continue
        rows.append(Row(f"{corner} {name}", value, transistors[name], tolerance, "extracted array"))
    return rows


def sine_row(run, nominal):
    codes = stimulus.sine()
    record = levels.tone_record(levels.run_parts(run / "spec" / "dac_sine" / "tt"), codes)
    transistors = measure.error_spurs(record, codes)
    model = model_error_spur(*model_params(nominal_folder(nominal, "tt")), codes)
    label = f"tt error_spur_dbc (bins {model.spur_bin}, {transistors.spur_bin})"
    return Row(label, model.spur_dbc, transistors.spur_dbc, TOLERANCE["spur_db"], "extracted array")


def static_rows(run, samples=SAMPLES):
    rows = []
    for sample in samples:
        static, _ = model_params(run / "spec" / "model" / f"tt_sample_{sample}")
        model_p, model_n = dac.static_sides(static, "A")
        model = tone_sfdr(superposed(model_p - model_n))
        transistors = tone_sfdr(superposed(static_table(run / "spec" / "dac_static" / f"tt_sample_{sample}")))
        rows.append(Row(f"tt sample {sample} static sfdr_dbc", model, transistors, TOLERANCE["sfdr_db"],
                        "extracted array"))
    return rows


def compare(run, nominal, steps, corners=CORNERS, samples=SAMPLES):
    run, nominal, steps = Path(run), Path(nominal), Path(steps)
    rows = []
    for corner in corners:
        rows += step_rows(steps, nominal, corner)
    rows.append(sine_row(run, nominal))
    return rows + static_rows(run, samples)


def table(rows):
    lines = [f"{'figure':<42}{'model':>10}{'transistors':>13}{'difference':>12}{'tolerance':>11}  result"]
    for row in rows:
        lines.append(f"{row.figure:<42}{row.model:>10.4g}{row.transistors:>13.4g}{row.difference:>+12.3g}"
                     f"{row.tolerance:>11.3g}  {'met' if row.met else 'missed'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model against the transistor records of one run.")
    parser.add_argument("run", help="run folder of signoff, such as build/signoff/qsdac")
    parser.add_argument("--nominal", required=True, help="folder of the nominal model runs, one a corner")
    parser.add_argument("--steps", required=True, help="output folder of make step-record")
    args = parser.parse_args(argv)
    try:
        rows = compare(args.run, args.nominal, args.steps)
    except (measure.MeasureError, params.ModelError, oplevels.BenchError) as error:
        print(f"error: compare: {error}", file=sys.stderr)
        return 1
    return report(table(rows), Path(args.run) / OUTPUT, rows)


def report(text, path, rows):
    """Writes and prints a comparison table, and the exit status: 1 when a row misses."""
    Path(path).write_text(text + "\n")
    print(text)
    missed = sum(not row.met for row in rows)
    if missed:
        print(f"{missed} of {len(rows)} comparisons missed", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
