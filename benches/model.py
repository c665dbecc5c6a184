#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  model bench: cell benches, then the Python model
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))

import cells  # noqa: E402
import dac  # noqa: E402
import dynamics  # noqa: E402
import params  # noqa: E402
import spicerun  # noqa: E402

# A mechanism that is absent in a sample (no noise, matched pairs) has no spur at all; it is
# printed at this floor so that every figure is a number.
SPUR_FLOOR_DBC = -200.0

BenchError = spicerun.BenchError


def provenance(folder, name):
    """Corner and seed that a parameter file records, checked against the run's own."""
    data = params.read_json(folder / name)
    corner, seed = os.environ.get("SIGNOFF_CORNER", ""), os.environ.get("SIGNOFF_SEED", "")
    if str(data.get("corner")) != corner or str(data.get("seed")) != seed:
        raise BenchError(f"{name} comes from corner {data.get('corner')!r} seed {data.get('seed')!r}, "
                         f"not from this run's corner {corner!r} seed {seed!r}")
    return f"{name}: bench {data.get('bench')}, corner {corner}, seed {seed or 'none (nominal)'}"


def bench(folder, header, netlist, vdd, dvdd):
    cells.run(folder, header, netlist, vdd, dvdd)
    dynamics.run(folder, header, netlist, dvdd)
    sources = [provenance(folder, params.STATIC_FILE), provenance(folder, params.DYNAMIC_FILE)]

    seed = int(os.environ.get("SIGNOFF_SEED") or dac.NOISE_SEED)
    evaluation = dac.evaluate(*params.read(folder), seed=seed)
    report = ["parameters", *(f"  {line}" for line in sources), "", dac.spur_table(evaluation), ""]
    report += [f"{name} = {value}" for name, value in evaluation.figures.items()]
    (folder / "model.txt").write_text("\n".join(report) + "\n")
    print("\n".join(f"note: {line}" for line in sources), file=sys.stderr)
    print(dac.spur_table(evaluation), file=sys.stderr)

    figures = dict(evaluation.figures)
    for tone, spurs in evaluation.spurs.items():
        for mechanism, spur in spurs.items():
            if mechanism not in ("ideal", "total"):
                figures[f"spur_{mechanism}_{tone}_dbc"] = max(spur.error_spur_dbc, SPUR_FLOOR_DBC)
    return figures


def main():
    spicerun.command("model", bench, (params.ModelError,))


if __name__ == "__main__":
    main()
