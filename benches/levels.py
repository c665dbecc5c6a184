#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# levels.py  figures of the whole-circuit transient benches
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
import stimulus  # noqa: E402

FULL_SCALE_A = 4e-3
NOMINAL_LSB_A = 2 * FULL_SCALE_A / 1023
ERROR_LIMIT_LSB = 0.5
SETTLE_BAND_LSB = 0.5


# ---------------------------------------------------------------- reading
def load(path, extra=()):
    names = ["ioutp", "ioutn", *extra]
    columns = measure.read_columns(path, names)
    time = columns["x"] * 1e9
    if time.size < 10 or np.any(np.diff(time) < 0):
        raise measure.MeasureError(f"{path}: time is not an increasing record")
    return time, columns


def differential(columns):
    return columns["ioutp"] - columns["ioutn"]


def level_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise measure.MeasureError(f"read time {when:.3f} ns lies outside the record ({time[0]:.3f} to {time[-1]:.3f} ns)")
    return float(np.interp(when, time, signal))


def levels(time, signal, count):
    return np.array([level_at(time, signal, stimulus.read_time(sample)) for sample in range(count)])


# ---------------------------------------------------------------- function
def function_figures(time, signal, codes=stimulus.FUNCTION):
    settled = levels(time, signal, len(codes))
    codes = np.asarray(codes)
    if not (np.any(codes == 0) and np.any(codes == 1023)):
        raise measure.MeasureError("the sequence needs codes 0 and 1023 for its endpoint line")
    bottom, top = settled[codes == 0].mean(), settled[codes == 1023].mean()
    lsb = (top - bottom) / 1023
    if not 0.5 * NOMINAL_LSB_A < lsb < 2 * NOMINAL_LSB_A:
        raise measure.MeasureError(f"the endpoint line gives an LSB of {lsb * 1e6:.3f} uA, not near {NOMINAL_LSB_A * 1e6:.3f} uA")
    error = (settled - (bottom + lsb * codes)) / lsb
    return {
        "code_errors": int(np.sum(np.abs(error) > ERROR_LIMIT_LSB)),
        "worst_error_lsb": float(np.max(np.abs(error))),
        "lsb_ua": lsb * 1e6,
    }


# ---------------------------------------------------------------- step
CARRY = (511, 512)
PLAIN = (512, 513)
LOAD_OHM = 25


def step_samples(codes):
    """First sample of each carry, plain step and same-code handoff, keyed (kind, pair)."""
    kinds = {CARRY: "carry", PLAIN: "plain"}
    found = {}
    for sample in range(1, len(codes)):
        pair = (codes[sample - 1], codes[sample])
        kind = "handoff" if pair[0] == pair[1] else kinds.get(pair)
        if kind:
            found.setdefault((kind, stimulus.pair(sample)), sample)
    return found


def clock_edge(time, clock, dvdd, sample):
    """CLK at the macro pin crossing DVDD/2 on the falling edge that brings sample n out (ns)."""
    edge = stimulus.output_edge(sample)
    return measure.crossing(time, clock, dvdd / 2, edge - 1.0, edge + 1.0, rising=False)


def step_area(time, signal, sample, clock_time):
    """Area in LSB ns of sample n's step against an ideal step at the clock crossing.

    The window runs between the read times of the previous and of this sample, whose levels set
    the ideal step. Returns the area and the step height in LSB.
    """
    start, end = stimulus.read_time(sample - 1), stimulus.read_time(sample)
    area = measure.step_charge(time, signal, start, end, clock_time) / NOMINAL_LSB_A
    height = (level_at(time, signal, end) - level_at(time, signal, start)) / NOMINAL_LSB_A
    return area, height


def unit_step(height, what):
    if not 0.5 < height < 2:
        raise measure.MeasureError(f"the {what} is {height:+.3f} LSB, not a 1-LSB rising step")
    return height


def step_figures(time, signal, codes=stimulus.STEP, clock=None, dvdd=None):
    """settle_ns of the worse carry and each pair's settle time; with the CLK record, also each
    pair's clock-to-output delay and carry excess area, the handoff area and the glitch impulse.

    The delay runs from CLK at the pin to the centroid of the plain step, the time of the ideal
    step with its area. Its 50 % point is no use, because the handoff transient of every cell
    swings the output several LSB around the 1-LSB step. The excess is the carry's area less the
    plain step's scaled to the carry's height, which cancels the delay. The glitch impulse is
    the larger excess through the 25 ohm loads.
    """
    found = step_samples(codes)
    if {pair for kind, pair in found if kind == "carry"} != {"A", "B"}:
        raise measure.MeasureError("the sequence must hold one 511-to-512 step on each pair")
    settle = []
    for pair in "AB":
        sample = found["carry", pair]
        final = level_at(time, signal, stimulus.read_time(sample))
        value = measure.settle_ns(time * 1e-9, signal, stimulus.output_edge(sample) * 1e-9, final,
                                  SETTLE_BAND_LSB * NOMINAL_LSB_A, end_time=stimulus.output_edge(sample + 1) * 1e-9)
        settle.append((pair, value))
    figures = {"settle_ns": measure.worst_settle(settle)[1]}
    figures |= {f"settle_{pair.lower()}_ns": value for pair, value in settle}
    if clock is None:
        return figures

    # areas against an ideal step at the clock
    time, clock = measure.record(time, clock, "the CLK record")
    areas = {}
    for sample in sorted(set(found.values())):
        areas[sample] = step_area(time, signal, sample, clock_edge(time, clock, dvdd, sample))
    return figures | area_figures(found, areas)


def area_figures(found, areas):
    """Delay, carry excess and handoff figures from the (area, height) in LSB ns and LSB of the
    samples that step_samples found."""
    missing = [f"{kind} on pair {pair}" for kind in ("carry", "plain") for pair in "AB" if (kind, pair) not in found]
    if missing or not any(kind == "handoff" for kind, _ in found):
        raise measure.MeasureError(f"the sequence lacks {', '.join(missing) or 'a same-code handoff'}")
    figures, excess = {}, {}
    for pair in "AB":
        carry_area, carry_height = areas[found["carry", pair]]
        plain_area, plain_height = areas[found["plain", pair]]
        unit_step(plain_height, f"512-to-513 step on pair {pair}")
        unit_step(carry_height, f"511-to-512 step on pair {pair}")
        figures[f"delay_{pair.lower()}_ps"] = -plain_area / plain_height * 1e3
        excess[pair] = carry_area - plain_area * carry_height / plain_height
    figures |= {f"excess_{pair.lower()}_lsb_ns": value for pair, value in excess.items()}
    handoff = min(sample for (kind, _), sample in found.items() if kind == "handoff")
    figures["handoff_lsb_ns"] = areas[handoff][0]
    figures["glitch_pvs"] = max(excess.values(), key=abs) * NOMINAL_LSB_A * LOAD_OHM * 1e-9 * 1e12
    return figures


def step_file(path, dvdd, codes=stimulus.STEP):
    """Figures of a dac_step record of i(vsensep), i(vsensen) and v(clk)."""
    time, columns = load(path, ("vclk",))
    clock = columns["vclk"]
    if not (clock.min() < 0.1 * dvdd and clock.max() > 0.9 * dvdd):
        raise measure.MeasureError(f"{path}: v(clk) does not swing between the rails of DVDD {dvdd:g} V")
    return step_figures(time, differential(columns), codes, clock, dvdd)


def settle_file(path, codes=stimulus.SETTLE):
    """Settling figures of a dac_step record of CI's sequence, which holds no plain step."""
    time, columns = load(path, ("vclk",))
    return step_figures(time, differential(columns), codes)


# ---------------------------------------------------------------- sine
def period_means(time, signal, first, count):
    """Mean of the output over each clock period, the zero-order hold that the spectrum sees."""
    means = []
    for sample in range(first, first + count):
        start, stop = stimulus.output_edge(sample), stimulus.output_edge(sample + 1)
        if start < time[0] or stop > time[-1]:
            raise measure.MeasureError(f"period {sample} lies outside the record")
        grid = np.linspace(start, stop, 401)
        means.append(np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start))
    return np.array(means)


def tone_part(time, columns, count, vdd, dvdd):
    """Period means of the count tone samples that follow the lead-in, and the supply energy (J)
    and time (ns) over them."""
    means = period_means(time, differential(columns), 1, count)
    start, stop = stimulus.output_edge(1), stimulus.output_edge(1 + count)
    inside = (time >= start) & (time <= stop)
    supply = -(columns["iavdd"] * vdd + columns["idvdd"] * dvdd)
    duration = time[inside][-1] - time[inside][0]
    return means, np.trapezoid(supply[inside], time[inside]) * 1e-9, duration


def part_length(time, first, count):
    """Tone samples in a record that starts at sample first and ends after its last whole period."""
    return min(count - first, int((time[-1] - stimulus.output_edge(1)) // stimulus.PERIOD_NS))


def joined_record(parts, count):
    """The tone's period means from parts (first sample, means), which must cover it once."""
    record = np.full(count, np.nan)
    for first, means in parts:
        if first < 0 or first + len(means) > count or np.any(np.isfinite(record[first:first + len(means)])):
            raise measure.MeasureError(f"part at sample {first} overlaps another or leaves the tone")
        record[first:first + len(means)] = means
    if not np.all(np.isfinite(record)):
        raise measure.MeasureError(f"samples {np.flatnonzero(~np.isfinite(record)).tolist()} of the tone have no record")
    return record


def sine_figures(parts, vdd, dvdd, codes=None, cycles=stimulus.SINE_CYCLES):
    """Figures of the tone from parts (first sample, time, columns), each a record whose first
    period is a lead-in sample and whose tone samples follow. The tone must lie in bin cycles."""
    codes = stimulus.sine() if codes is None else codes
    pieces, energy, duration = [], 0.0, 0.0
    for first, time, columns in parts:
        means, part_energy, part_duration = tone_part(time, columns, part_length(time, first, len(codes)), vdd, dvdd)
        pieces.append((first, means))
        energy, duration = energy + part_energy, duration + part_duration
    record = joined_record(pieces, len(codes))
    result = measure.sfdr_dbc(record)
    if result.fundamental_bin != cycles:
        raise measure.MeasureError(f"the tone sits in bin {result.fundamental_bin}, not {cycles}")
    error = measure.error_spurs(record, codes)
    return {
        "sfdr_dbc": result.dbc,
        "spur_bin": result.spur_bin,
        "ideal_sfdr_dbc": measure.sfdr_dbc(np.asarray(codes, dtype=float)).dbc,
        "error_spur_dbc": error.spur_dbc,
        "error_spur_bin": error.spur_bin,
        "image_dbc": error.image_dbc,
        "power_mw": energy / (duration * 1e-9) * 1e3,
    }


# ---------------------------------------------------------------- two runs of one tone
def compare_sines(first, second):
    """Largest difference between the period means of two records of the sine, and their SFDR."""
    sfdr = [measure.sfdr_dbc(record).dbc for record in (first, second)]
    return {
        "mean_difference_lsb": float(np.max(np.abs(first - second)) / NOMINAL_LSB_A),
        "sfdr_first_dbc": sfdr[0],
        "sfdr_second_dbc": sfdr[1],
        "sfdr_difference_db": abs(sfdr[0] - sfdr[1]),
    }


def run_parts(path):
    """Records of one dac_sine run: a folder of segments (segment*/levels.dat) or one levels.dat."""
    path = Path(path)
    if path.is_dir():
        files = sorted(path.glob("segment*/levels.dat"), key=lambda name: int(name.parent.name[7:]))
        if not files:
            raise measure.MeasureError(f"{path} holds no segment*/levels.dat")
        starts = [first for first, _ in stimulus.SINE_SEGMENTS]
        if len(files) != len(starts):
            raise measure.MeasureError(f"{path} holds {len(files)} segments, not {len(starts)}")
        return [(first, *load(name, ("iavdd", "idvdd"))) for first, name in zip(starts, files)]
    return [(0, *load(path, ("iavdd", "idvdd")))]


def tone_record(parts, codes=None):
    codes = stimulus.sine() if codes is None else codes
    pieces = [(first, period_means(time, differential(columns), 1, part_length(time, first, len(codes))))
              for first, time, columns in parts]
    return joined_record(pieces, len(codes))


# ---------------------------------------------------------------- command
def main(arguments):
    if not arguments or arguments[0] not in ("function", "step", "sine", "compare") or (arguments[0] == "compare") != (len(arguments) == 3):
        raise SystemExit("usage: levels.py function|step|sine [FILE] | compare RUN RUN")
    kind = arguments[0]
    path = arguments[1] if len(arguments) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "levels.dat")
    try:
        if kind == "compare":
            figures = compare_sines(*[tone_record(run_parts(name)) for name in arguments[1:]])
        elif kind == "sine":
            figures = sine_figures(run_parts(path), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"]))
        elif kind == "step":
            figures = settle_file(path)
        else:
            time, columns = load(path)
            figures = function_figures(time, differential(columns))
    except (measure.MeasureError, KeyError, ValueError) as error:
        raise SystemExit(f"error: {kind}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
