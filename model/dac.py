#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dac.py  static and dynamic equations of the qsdac model
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE.parent / "tools"))

import measure  # noqa: E402
import spectrum  # noqa: E402
import trim  # noqa: E402
from floorplan import BINARY, CODES, UNARY  # noqa: E402
from params import COUNT, UNITS, DynamicParams, ModelError, StaticParams, read  # noqa: E402,F401

SAMPLE_RATE = 100e6
PERIOD = 1 / SAMPLE_RATE
FULL_SCALE = trim.NOMINAL_FULL_SCALE_MA * 1e-3
TOTAL_UNITS = UNITS.sum()
PAIRS = ("A", "B")
NOISE_SEED = 1


# ---------------------------------------------------------------- code to cells
def on_cells(codes):
    """True where a cell steers its current to output P, [code, cell].

    Code c turns on U1 to U(c >> 5) and every Lj whose bit j is set, and every other cell
    steers to output N.
    """
    codes = np.asarray(codes)[..., None]
    unary = np.arange(1, UNARY + 1) <= codes >> BINARY
    binary = (codes >> np.arange(BINARY)) & 1 == 1
    return np.concatenate([unary, binary], axis=-1)


# ---------------------------------------------------------------- static
def cell_currents(static):
    """I_k (1 + gradient_k) on pair A and on pair B, [pair, cell]."""
    return np.vstack([static.current_a, static.current_b]) * (1 + static.gradient)


def _side_current(static, on):
    # I = sum I_k + G (V - v_ref) with V = avdd - r_load I, solved for I
    drive = on @ cell_currents(static).T
    conductance = (on @ static.conductance)[:, None]
    return ((drive + conductance * (static.avdd - static.v_ref))
            / (1 + static.r_load * conductance)).T


def static_levels(static):
    """Output currents I_P and I_N of every code on each pair, each [pair, code]."""
    on = on_cells(np.arange(CODES)).astype(float)
    return _side_current(static, on), _side_current(static, 1 - on)


def static_sides(static, pair="A"):
    """I_P and I_N of every code driven on one pair."""
    current_p, current_n = static_levels(static)
    return current_p[PAIRS.index(pair)], current_n[PAIRS.index(pair)]


def endpoint_linearity(output):
    """INL and DNL in LSB of 1,024 levels against the line through codes 0 and 1023."""
    output = np.asarray(output, dtype=float)
    lsb = (output[-1] - output[0]) / (CODES - 1)
    if output.shape != (CODES,) or not np.all(np.isfinite(output)) or lsb == 0:
        raise ModelError(f"linearity needs {CODES} finite levels with distinct end points")
    inl = (output - output[0]) / lsb - np.arange(CODES)
    dnl = np.concatenate([[0.0], np.diff(inl)])
    return measure.Linearity(output, dnl, inl, float(np.max(np.abs(dnl))),
                             float(np.max(np.abs(inl))), lsb)


def linearity(static, pair="A"):
    current_p, current_n = static_sides(static, pair)
    return endpoint_linearity(current_p - current_n)


# ---------------------------------------------------------------- dynamic
@dataclasses.dataclass
class Charges:
    held: np.ndarray
    skew: np.ndarray
    charge: np.ndarray
    capacitance: np.ndarray
    noise: np.ndarray

    @property
    def edge(self):
        return self.skew + self.charge + self.capacitance + self.noise


def period_charges(static, dynamic, codes, seed=NOISE_SEED):
    """Charge into output P less output N in every period, held part and edge errors.

    Sample n is driven by pair A for even n and by pair B for odd n. The record is one period of
    a periodic signal, so sample 0 follows the last sample and the length must be even.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 2 or codes.size % 2:
        raise ModelError(f"a record needs an even number of samples, not shape {codes.shape}")
    if codes.min() < 0 or codes.max() >= CODES:
        raise ModelError(f"codes must lie in 0..{CODES - 1}")

    pair = np.arange(codes.size) % 2
    levels_p, levels_n = static_levels(static)
    current_p = levels_p[pair, codes]
    current_n = levels_n[pair, codes]
    voltage_p = static.avdd - static.r_load * current_p
    voltage_n = static.avdd - static.r_load * current_n
    held = PERIOD * (current_p - current_n)

    on = on_cells(codes)
    side = np.where(on, 1, -1)
    previous = np.roll(side, 1, axis=0)
    switch = np.arange(COUNT) * 4 + 2 * pair[:, None] + (side < 0)
    current = cell_currents(static)[pair]

    # skew
    skew = np.sum((previous - side) * current * dynamic.skew_s.ravel()[switch], axis=1)

    # switching charge
    high, low = dynamic.level_v
    weight = (np.where(on, voltage_p[:, None], voltage_n[:, None]) - high) / (low - high)

    def at_level(table):
        return table[..., 0].ravel()[switch] + weight * (table[..., 1] - table[..., 0]).ravel()[switch]

    same = side == previous
    charge = np.sum(side * np.where(same, at_level(dynamic.charge_same_c),
                                    at_level(dynamic.charge_opposite_c)), axis=1)

    # Output capacitance: Q = integral of C(V) dV from the previous voltage of each output to the
    # present one, C(V) taken with the present code's units on and off.
    units_p = on @ UNITS
    units_n = TOTAL_UNITS - units_p
    charge_p = dynamic.c_out.charge(units_p, units_n, np.roll(voltage_p, 1), voltage_p)
    charge_n = dynamic.c_out.charge(units_n, units_p, np.roll(voltage_n, 1), voltage_n)
    capacitance = charge_p - charge_n

    # Noise: a white current of one-sided density S carries a charge of variance S T / 2 over
    # one period T, since its two-sided density S / 2 integrates over T.
    sigma = math.sqrt(dynamic.noise_a2_hz * PERIOD / 2)
    noise = np.random.default_rng(seed).normal(0.0, sigma, codes.size)

    return Charges(held, skew, charge, capacitance, noise)


# ---------------------------------------------------------------- steps
# The fixture's pad on each output. It lies outside the macro, so no bench of the model sees it.
PAD_CAPACITANCE = 1e-12


def step_areas(static, dynamic, codes):
    """Area of each sample's step against an ideal step at CLK at the macro pin, and its height.

    The differential current steps by dI_n = I_n - I_(n-1) at the centroid of the switch currents,
    t_d (delay_s) after CLK, and the edge charge Q_n of the period adds to it. The pole of each
    load, R (C_pad + C_out), moves the centroid of the load current by its time constant. The
    capacitance term of Q_n holds the C_out part, so

        A_n = Q_n - dI_n (t_d + R C_pad)

    in coulombs, with dI_n in amperes. Noise is left out. codes follow period_charges, so sample
    0 is entered from the last code, on the other pair.
    """
    charges = period_charges(static, dataclasses.replace(dynamic, noise_a2_hz=0.0), codes)
    current = charges.held / PERIOD
    height = current - np.roll(current, 1)
    return charges.edge - height * (dynamic.delay_s + static.r_load * PAD_CAPACITANCE), height


def period_means(static, dynamic, codes):
    """Mean output current of each period, bounded by the clock edges: I_n + A_n / T."""
    charges = period_charges(static, dynamic, codes)
    areas, _ = step_areas(static, dynamic, codes)
    return charges.held / PERIOD + areas / PERIOD


# ---------------------------------------------------------------- mechanisms
def _pair_mean(table):
    mean = (table[:, 0:2] + table[:, 2:4]) / 2
    return np.concatenate([mean, mean], axis=1)


def mechanisms(static, dynamic):
    """Parameter sets (static, dynamic) of the ideal DAC, of each mechanism alone, and of all.

    Each mechanism sits on matched cells of the sample's mean unit current. The pair A and pair B
    differences of current, skew and charge form the image mechanism, and the skew and charge
    mechanisms keep only the mean of the two pairs.
    """
    unit = (static.current_a.sum() + static.current_b.sum()) / (2 * TOTAL_UNITS)
    matched = UNITS * unit
    ideal = dataclasses.replace(static, current_a=matched, current_b=matched,
                                conductance=np.zeros(COUNT), gradient=np.zeros(COUNT))
    quiet = DynamicParams.quiet()
    mean = (static.current_a + static.current_b) / 2
    difference = (static.current_a - static.current_b) / 2
    charges = {"level_v": dynamic.level_v}
    image = {"level_v": dynamic.level_v, "skew_s": dynamic.skew_s - _pair_mean(dynamic.skew_s)}
    for key in ("charge_same_c", "charge_opposite_c"):
        charges[key] = _pair_mean(getattr(dynamic, key))
        image[key] = getattr(dynamic, key) - charges[key]

    return {
        "ideal":       (ideal, quiet),
        "mismatch":    (dataclasses.replace(ideal, current_a=mean, current_b=mean), quiet),
        "gradient":    (dataclasses.replace(ideal, gradient=static.gradient), quiet),
        "impedance":   (dataclasses.replace(ideal, conductance=static.conductance), quiet),
        "skew":        (ideal, dataclasses.replace(quiet, skew_s=_pair_mean(dynamic.skew_s))),
        "charge":      (ideal, dataclasses.replace(quiet, **charges)),
        "capacitance": (ideal, dataclasses.replace(quiet, c_out=dynamic.c_out)),
        "image":       (dataclasses.replace(ideal, current_a=matched + difference,
                                            current_b=matched - difference),
                        dataclasses.replace(quiet, **image)),
        "noise":       (ideal, dataclasses.replace(quiet, noise_a2_hz=dynamic.noise_a2_hz)),
        "total":       (static, dynamic),
    }


def tone_spurs(sets, cycles, seed=NOISE_SEED):
    """spectrum.Tone of every parameter set, its error taken against the ideal set."""
    codes = spectrum.tone_codes(cycles)
    reference = period_charges(*sets["ideal"], codes, seed)
    spurs = {}
    for name, (static, dynamic) in sets.items():
        charges = reference if name == "ideal" else period_charges(static, dynamic, codes, seed)
        amplitude = spectrum.amplitudes(charges.held, charges.edge)
        error = spectrum.amplitudes(charges.held - reference.held, charges.edge - reference.edge)
        spurs[name] = spectrum.tone(amplitude, cycles, error)
    return spurs


# ---------------------------------------------------------------- evaluation
@dataclasses.dataclass
class Evaluation:
    figures: dict
    spurs: dict
    linearity: dict


def evaluate(static, dynamic, seed=NOISE_SEED, tones=None):
    """Figures, spurs by tone and mechanism, and the linearity of each pair."""
    tones = spectrum.TONES if tones is None else tones
    sets = mechanisms(static, dynamic)
    spurs = {name: tone_spurs(sets, cycles, seed) for name, cycles in tones.items()}
    pairs = {pair: linearity(static, pair) for pair in PAIRS}

    # the cell currents are read at the nominal trim code
    full_scale = static_sides(static, "A")[0][-1]

    figures = {}
    for name in tones:
        figures[f"sfdr_{name}_dbc"] = spurs[name]["total"].sfdr_dbc
        figures[f"image_{name}_dbc"] = spurs[name]["total"].image_dbc
    figures["inl_lsb"] = max(result.inl_max for result in pairs.values())
    figures["dnl_lsb"] = max(result.dnl_max for result in pairs.values())
    figures["full_scale_ma"] = float(full_scale) * 1e3
    figures["trim_code"] = trim.trim_code(full_scale / FULL_SCALE - 1)
    return Evaluation(figures, spurs, pairs)


WORST = {"sfdr": min, "image": max, "inl": max, "dnl": max}


def worst(results):
    """Worst of each figure over samples or corners, {label: figures} to {figure: (value, label)}.

    The lowest SFDR and the highest image, INL and DNL are worst. Other figures are left out.
    """
    results = dict(results)
    if not results:
        raise ModelError("no results to pick the worst from")
    names = set(next(iter(results.values())))
    picked = {}
    for figure in sorted(names):
        pick = WORST.get(figure.split("_")[0])
        if pick is None:
            continue
        values = []
        for label, figures in results.items():
            value = figures.get(figure)
            if not isinstance(value, (int, float)) or math.isnan(value):
                raise ModelError(f"{label}: figure {figure} is {value!r}")
            values.append((value, label))
        picked[figure] = pick(values, key=lambda item: item[0])
    return picked


# ---------------------------------------------------------------- report
LABELS = {
    "ideal":       "ideal codes",
    "mismatch":    "static mismatch",
    "gradient":    "gradient",
    "impedance":   "output impedance",
    "skew":        "driver skew",
    "charge":      "switching charge",
    "capacitance": "output capacitance",
    "image":       "pair A/B difference",
    "noise":       "noise",
    "total":       "total",
}


def spur_table(evaluation):
    """Mechanism table: SFDR alone, and the spur and image of the mechanism's own error."""
    header = f"{'mechanism':<22}"
    for name in evaluation.spurs:
        header += f"{name + ' sfdr':>12}{'spur':>9}{'image':>9}"
    lines = [header + "   (dBc)"]
    for mechanism, label in LABELS.items():
        line = f"{label:<22}"
        for spurs in evaluation.spurs.values():
            tone = spurs[mechanism]
            line += f"{tone.sfdr_dbc:>12.1f}{tone.error_spur_dbc:>9.1f}{tone.error_image_dbc:>9.1f}"
        lines.append(line)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="qsdac model from the cell benches' parameter files.")
    parser.add_argument("folder", help="folder holding static.json and dynamics.json")
    parser.add_argument("--seed", type=int, default=NOISE_SEED, help="seed of the noise sequence")
    args = parser.parse_args(argv)

    try:
        evaluation = evaluate(*read(args.folder), seed=args.seed)
    except ModelError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    print(spur_table(evaluation))
    for name, value in evaluation.figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
