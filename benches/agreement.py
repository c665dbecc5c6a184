#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# agreement.py  model INL against the transistors at unused codes
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))

import cells  # noqa: E402
import dac  # noqa: E402
import measure  # noqa: E402
import oplevels  # noqa: E402
import spicerun  # noqa: E402

CODE_COUNT = 64
CODE_SEED = 6
TRIM_CODE = cells.TRIM_CODE

BenchError = spicerun.BenchError


def unused_codes():
    """64 codes, fixed, that neither dac_static's linearity nor its held-out check solves."""
    used = set(measure.required_codes()) | set(oplevels.HELD_OUT)
    free = [code for code in range(measure.CODES) if code not in used]
    picked = np.random.default_rng(CODE_SEED).choice(free, size=CODE_COUNT, replace=False)
    return sorted(int(code) for code in picked)


def endpoint_inl(levels, codes):
    """INL in LSB at codes, against the line through codes 0 and 1023 of levels (code -> level)."""
    lsb = (levels[measure.CODES - 1] - levels[0]) / (measure.CODES - 1)
    return np.array([(levels[code] - levels[0]) / lsb - code for code in codes]), lsb


def bench(folder, header, netlist, vdd, dvdd):
    params = cells.run(folder, header, netlist, vdd, dvdd)
    model_p, model_n = dac.static_sides(dac.StaticParams.from_dict(params))

    codes = unused_codes()
    points = [0, *codes, measure.CODES - 1]
    iref = spicerun.reference_current()
    nodesets = spicerun.seed_nodesets(folder, header, netlist, TRIM_CODE, iref)
    ioutp, ioutn = oplevels.solve(folder, "agreement", header, netlist, [[(code, TRIM_CODE) for code in points]],
                                  iref, nodesets)
    circuit = dict(zip(points, ioutp - ioutn))
    model = {code: model_p[code] - model_n[code] for code in points}

    circuit_inl, lsb = endpoint_inl(circuit, codes)
    model_inl, _ = endpoint_inl(model, codes)
    error = model_inl - circuit_inl
    with open(folder / "agreement.dat", "w") as table:
        table.write("code model_inl_lsb circuit_inl_lsb error_lsb\n")
        for row in zip(codes, model_inl, circuit_inl, error):
            table.write("{} {:.6f} {:.6f} {:.6f}\n".format(*row))
    for code, value in zip(codes, error):
        print(f"note: code {code}: model - circuit INL {value:+.4f} LSB", file=sys.stderr)
    return {
        "inl_error_lsb": float(np.max(np.abs(error))),
        "inl_error_rms_lsb": float(np.sqrt(np.mean(error ** 2))),
        "circuit_inl_lsb": float(np.max(np.abs(circuit_inl))),
        "model_inl_lsb": float(np.max(np.abs(model_inl))),
        "draw_check_lsb": float(abs(model_p[measure.CODES - 1] - ioutp[-1]) / lsb),
    }


def main():
    spicerun.command("agreement", bench, (dac.ModelError,))


if __name__ == "__main__":
    main()
