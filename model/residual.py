#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# residual.py  tone record less the model, line and cubic
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))

import compare  # noqa: E402
import dac  # noqa: E402
import levels  # noqa: E402
import measure  # noqa: E402
import params  # noqa: E402
import stimulus  # noqa: E402
from params import OutputCapacitance  # noqa: E402

MIDDLE_CODE = (dac.CODES - 1) / 2


@dataclasses.dataclass
class Fit:
    offset: float
    line: float
    cubic: float
    rms: float


# ---------------------------------------------------------------- fit
def cubic_fit(record, model, codes, lsb=levels.NOMINAL_LSB_A):
    """Record less model in LSB as offset + line x + cubic x^3, x = (code - 511.5) / 511.5, so
    line and cubic are their values at the ends of the code range. rms is what the fit leaves."""
    record, model, codes = (np.asarray(values, dtype=float) for values in (record, model, codes))
    if record.ndim != 1 or record.shape != model.shape or record.shape != codes.shape or record.size < 4:
        raise measure.MeasureError("a cubic fit needs a record, a model and codes of one equal length, at least 4")
    if not (np.all(np.isfinite(record)) and np.all(np.isfinite(model))):
        raise measure.MeasureError("a record or model holds nan or inf")
    difference = (record - model) / lsb
    x = (codes - MIDDLE_CODE) / MIDDLE_CODE
    basis = np.vstack([np.ones_like(x), x, x ** 3]).T
    coefficients, *_ = np.linalg.lstsq(basis, difference, rcond=None)
    left = difference - basis @ coefficients
    return Fit(*(float(value) for value in coefficients), float(np.sqrt(np.mean(left ** 2))))


# ---------------------------------------------------------------- parameters
def constant_capacitance(data, source):
    """DynamicParams of a dynamics.json with the constant C of c_out_f's values at AVDD - 0.05 V
    in place of its table. A file written before the table existed is read in the same way."""
    c_out = data.get("c_out_f") if isinstance(data, dict) else None
    if not isinstance(c_out, dict):
        raise params.ModelError(f"{source}: key 'c_out_f' missing")
    values = [params._array(c_out, name, (), "positive", f"{source}: c_out_f") for name in OutputCapacitance.PARTS]
    flat = {"voltage_v": [0.0, 1.0], **{name: [value] * 2 for name, value in zip(OutputCapacitance.PARTS, values)}}
    dynamic = params.DynamicParams.from_dict({**data, "c_out_f": {"by_voltage": flat}}, source)
    return dataclasses.replace(dynamic, c_out=OutputCapacitance.constant(*values))


def model_params(folder, constant=False):
    """Static and dynamic parameters of a model run folder without the gradient term, as
    model/compare.py takes them."""
    folder = Path(folder)
    static = params.StaticParams.from_dict(params.read_json(folder / params.STATIC_FILE),
                                           str(folder / params.STATIC_FILE))
    static = dataclasses.replace(static, gradient=np.zeros_like(static.gradient))
    path = folder / params.DYNAMIC_FILE
    data = params.read_json(path)
    if constant:
        return static, constant_capacitance(data, str(path))
    return static, params.DynamicParams.from_dict(data, str(path))


# ---------------------------------------------------------------- command
def report(run, folders, constant=False):
    codes = stimulus.sine()
    record = levels.tone_record(levels.run_parts(Path(run) / "spec" / "dac_sine" / "tt"), codes)
    transistors = measure.error_spurs(record, codes)
    lines = [f"{'source':<52}{'spur dBc':>10}{'bin':>5}{'cubic LSB':>11}{'rms LSB':>9}",
             f"{'transistors ' + str(run):<52}{transistors.spur_dbc:>10.2f}{transistors.spur_bin:>5}"]
    for folder in folders:
        model, _ = compare.tone_means(*model_params(folder, constant), codes)
        spurs = measure.error_spurs(model, codes)
        fit = cubic_fit(record, model, codes)
        label = f"model, {'constant C' if constant else 'C(V)'}, {folder}"
        lines.append(f"{label:<52}{spurs.spur_dbc:>10.2f}{spurs.spur_bin:>5}{fit.cubic:>11.4f}{fit.rms:>9.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The tone record at tt less the model, as a line and a cubic.")
    parser.add_argument("run", help="signoff run folder holding spec/dac_sine/tt")
    parser.add_argument("models", nargs="+", help="folders of nominal model runs at tt (spec/model/tt)")
    parser.add_argument("--constant", action="store_true",
                        help="the constant C of c_out_f at AVDD - 0.05 V in place of the table")
    args = parser.parse_args(argv)
    try:
        text = report(args.run, args.models, args.constant)
    except (measure.MeasureError, params.ModelError) as error:
        print(f"error: residual: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
