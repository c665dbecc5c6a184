#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# transient.py  whole-circuit transient benches through the decoder
# ---------------------------------------------------------------------------
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import levels  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402

MINUTES = {"function": 50, "step": 40, "step-record": 50, "sine": 45, "sine-single": 110}


def expanded(path, replaced=None):
    """The deck's lines with its own includes read in, less its default supplies.

    replaced maps an include's name to the text that stands in its place. The decoder's image is
    linked into the run folder and named without a path, because ngspice lowers the case of the
    path in a .model line.
    """
    lines = []
    for line in path.read_text().splitlines():
        include = re.match(r"\.include\s+(\S+)", line)
        if include and replaced and include[1] in replaced:
            lines += replaced[include[1]].splitlines()
        elif include and (path.parent / include[1]).resolve().parent == HERE:
            lines += expanded((path.parent / include[1]).resolve(), replaced)
        elif include:
            lines.append(f'.include "{(path.parent / include[1]).resolve()}"')
        elif not re.match(r"\.param\s+vdd\s*=", line):
            lines.append(line.replace('"$ROOT/build/rtl/decoder.vvp"', '"decoder.vvp"'))
    return lines


def deck(bench, header, netlist, nodesets, replaced=None):
    title, *body = expanded(HERE / f"dac_{bench}.sp", replaced)
    scale = spicerun.reltol_scale()
    body = [re.sub(r"reltol=(\S+)", lambda match: f"reltol={float(match[1]) * scale:.0e}", line) if line.startswith(".options") else line
            for line in body]
    body = [line + "\n" + spicerun.OPTRAN if line.strip() == ".control" else line for line in body]
    return "\n".join([title, header, f'.include "{netlist}"', nodesets, *body, ""])


def link_decoder(folder):
    image = HERE.parent / "build" / "rtl" / "decoder.vvp"
    if not image.is_file():
        raise spicerun.BenchError(f"{image} is missing (make rtl)")
    link = folder / "decoder.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)


def minutes(name):
    # A tighter reltol adds time points roughly as its cube root for second-order gear,
    # and Newton iterations on top, so the time-out grows with its square root.
    return MINUTES[name] / spicerun.reltol_scale() ** 0.5


# ---------------------------------------------------------------- sine segments
def run_segment(folder, index, first, count, header, netlist, nodesets, replaced=None, limit=None, tone=None):
    segment = folder / f"segment{index}"
    segment.mkdir(exist_ok=True)
    link_decoder(segment)
    codes = stimulus.segment_sequence(first, count, tone)
    replaced = {**(replaced or {}), "stimulus_sine.inc": stimulus.include("sine", codes)}
    text = deck("sine", header, netlist, nodesets, replaced)
    spicerun.simulate(segment, "dac_sine", text, limit or minutes("sine"))
    return segment


def run_segments(folder, header, netlist, nodesets, replaced=None, workers=None, limit=None, tone=None):
    """Every segment side by side, by default as many at once as the machine has cores.

    replaced maps includes of the deck to the text that stands in their place (see deck()), limit
    is a time-out in minutes for each segment in place of that of dac_sine, and tone the codes of
    the tone in place of those of dac_sine.
    """
    stimulus.check_segments(stimulus.SINE_SEGMENTS)
    workers = max(1, min(len(stimulus.SINE_SEGMENTS), workers or os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = [pool.submit(run_segment, folder, index, first, count, header, netlist, nodesets, replaced, limit, tone)
                for index, (first, count) in enumerate(stimulus.SINE_SEGMENTS)]
        failures = [run.exception() for run in runs if run.exception()]
    if failures:
        raise failures[0]
    return folder


def segment_workers():
    """Segments run at once: QSDAC_SEGMENT_WORKERS when set, otherwise one for each core."""
    value = os.environ.get("QSDAC_SEGMENT_WORKERS", "")
    if not value:
        return None
    if not value.isdigit() or int(value) < 1:
        raise ValueError(f"QSDAC_SEGMENT_WORKERS={value!r} is not a positive count")
    return int(value)


def play_sine(folder, header, netlist, nodesets, vdd, dvdd, cycles=stimulus.SINE_CYCLES, limit=None):
    """The tone of cycles in the 64 samples of dac_sine, played in its segments, and its figures."""
    codes = stimulus.sine(cycles)
    run_segments(folder, header, netlist, nodesets, workers=segment_workers(), limit=limit, tone=codes)
    return levels.sine_figures(levels.run_parts(folder), vdd, dvdd, codes, cycles)


# ---------------------------------------------------------------- benches
def run(name):
    folder, header, netlist, dvdd = spicerun.environment()
    nodesets = spicerun.seed_nodesets(folder, header, netlist, 16, "100u")
    vdd = float(os.environ["SIGNOFF_VDD"])
    if name == "sine":
        return play_sine(folder, header, netlist, nodesets, vdd, dvdd)
    bench = {"sine-single": "sine", "step-record": "step"}.get(name, name)
    replaced = {"stimulus_step.inc": stimulus.include("step", stimulus.STEP)} if name == "step-record" else None
    link_decoder(folder)
    spicerun.simulate(folder, f"dac_{bench}", deck(bench, header, netlist, nodesets, replaced), minutes(name))
    path = folder / "levels.dat"
    if bench == "sine":
        return levels.sine_figures(levels.run_parts(path), vdd, dvdd)
    if name == "step":
        return levels.settle_file(path)
    if name == "step-record":
        return levels.step_file(path, dvdd)
    time, columns = levels.load(path)
    return levels.function_figures(time, levels.differential(columns))


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MINUTES:
        raise SystemExit("usage: transient.py function|step|step-record|sine|sine-single")
    try:
        figures = run(arguments[0])
    except (spicerun.BenchError, measure.MeasureError, ValueError, KeyError) as error:
        raise SystemExit(f"error: {arguments[0]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
