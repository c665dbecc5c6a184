#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sampled.py  command benches at the draws of one CI sample
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import model as model_bench  # noqa: E402
import oplevels  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402
import transient  # noqa: E402

HEADER_FILE = "sample.spice"
TONES = {"sine": stimulus.SINE_CYCLES, "nyquist": 31}

# Neither tone had been played at fs_cold before, so each segment gets more than the 45 minutes
# of dac_sine.
SEGMENT_MINUTES = 120


def use_sample(sample):
    """Points the run at a header of the CI sample, written beside its records, and at its seed."""
    folder, header, _, _ = spicerun.environment()
    path = folder / HEADER_FILE
    path.write_text(spicerun.sample_header(header, sample))
    os.environ["SIGNOFF_HEADER"] = str(path)
    os.environ["SIGNOFF_SEED"] = str(sample)


def tone_bench(cycles):
    def bench(folder, header, netlist, vdd, dvdd):
        nodesets = spicerun.seed_nodesets(folder, header, netlist, 16, spicerun.reference_current())
        return transient.play_sine(folder, header, netlist, nodesets, vdd, dvdd, cycles, SEGMENT_MINUTES)
    return bench


def main(arguments):
    names = ["static", "pairs", "model", *TONES]
    if len(arguments) != 2 or arguments[0] not in names or not arguments[1].isdigit() or int(arguments[1]) < 1:
        raise SystemExit(f"usage: sampled.py {'|'.join(names)} SAMPLE")
    name, sample = arguments[0], int(arguments[1])
    try:
        use_sample(sample)
    except spicerun.BenchError as error:
        raise SystemExit(f"error: {name}: {error}")

    if name in ("static", "pairs"):
        oplevels.main([name])
    elif name == "model":
        model_bench.main()
    else:
        spicerun.command(name, tone_bench(TONES[name]))


if __name__ == "__main__":
    main(sys.argv[1:])
