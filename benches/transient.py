#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# transient.py  whole-circuit transient benches through the decoder
# ---------------------------------------------------------------------------
"""Runs dac_function, dac_step or dac_sine at one corner and sample, and prints its figures.

    python3 benches/transient.py function|step|sine

The deck is benches/dac_<name>.sp, run with the corner's header and cells. Its first operating
point starts from nodesets that a solve of the same circuit at code 512 gives (see spicerun.py),
because ngspice otherwise falls back to gmin stepping, which takes minutes on the whole circuit.
"""

import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import levels  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

MINUTES = {"function": 50, "step": 50, "sine": 110}


def expanded(path):
    """The deck's lines with its own includes read in, less its default supplies.

    The decoder's image is linked into the run folder and named without a path, because ngspice
    lowers the case of the path in a .model line.
    """
    lines = []
    for line in path.read_text().splitlines():
        include = re.match(r"\.include\s+(\S+)", line)
        if include and (path.parent / include[1]).resolve().parent == HERE:
            lines += expanded((path.parent / include[1]).resolve())
        elif include:
            lines.append(f'.include "{(path.parent / include[1]).resolve()}"')
        elif not re.match(r"\.param\s+vdd\s*=", line):
            lines.append(line.replace('"$ROOT/build/rtl/decoder.vvp"', '"decoder.vvp"'))
    return lines


def deck(name, header, netlist, nodesets):
    title, *body = expanded(HERE / f"dac_{name}.sp")
    scale = spicerun.reltol_scale()
    body = [re.sub(r"reltol=(\S+)", lambda match: f"reltol={float(match[1]) * scale:.0e}", line) if line.startswith(".options") else line
            for line in body]
    return "\n".join([title, header, f'.include "{netlist}"', nodesets, *body, ""])


def link_decoder(folder):
    image = HERE.parent / "build" / "rtl" / "decoder.vvp"
    if not image.is_file():
        raise spicerun.BenchError(f"{image} is missing (make rtl)")
    link = folder / "decoder.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)


def run(name):
    folder, header, netlist, dvdd = spicerun.environment()
    nodesets = spicerun.seed_nodesets(folder, header, netlist, 16, "100u")
    # A tighter reltol adds time points roughly as its cube root for second-order gear,
    # and Newton iterations on top, so the time-out grows with its square root.
    minutes = MINUTES[name] / spicerun.reltol_scale() ** 0.5
    link_decoder(folder)
    spicerun.simulate(folder, f"dac_{name}", deck(name, header, netlist, nodesets), minutes)
    path = folder / "levels.dat"
    if name == "sine":
        time, columns = levels.load(path, ("iavdd", "idvdd"))
        return levels.sine_figures(time, columns, float(os.environ["SIGNOFF_VDD"]), dvdd)
    time, columns = levels.load(path)
    measure_figures = levels.function_figures if name == "function" else levels.step_figures
    return measure_figures(time, levels.differential(columns))


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MINUTES:
        raise SystemExit("usage: transient.py function|step|sine")
    try:
        figures = run(arguments[0])
    except (spicerun.BenchError, measure.MeasureError, ValueError, KeyError) as error:
        raise SystemExit(f"error: {arguments[0]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
