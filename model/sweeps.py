#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sweeps.py  long model records outside CI
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "tools"))

import dac  # noqa: E402
import floorplan  # noqa: E402
import params  # noqa: E402
import spectrum  # noqa: E402
from params import UNITS, DynamicParams, StaticParams  # noqa: E402

OUTPUT = HERE.parent / "build" / "model"
LIMIT_DBC = 62.0
INL_LIMIT = 1.5
DNL_LIMIT = 0.8

# ---------------------------------------------------------------- synthetic nominal set
# A stand-in for the cell benches at tt, used when no parameter folder is given. None of these
# values comes from a simulation. The unit conductance gives an output-impedance INL of about
# 0.0003 LSB, the size of the bow in the transistor runs, and the gradient is the radial profile
# of the placement at 0.2 % in the corner units, about what a 0.25 mV VSS drop gives.
UNIT_CURRENT         = dac.FULL_SCALE / dac.TOTAL_UNITS
AVDD                 = 1.2
R_LOAD               = 25.0
V_REF                = 1.15
UNIT_CONDUCTANCE     = 1e-7
GRADIENT_SCALE       = 0.2
BINARY_SKEW          = -5e-12
LEVEL_V              = [1.2, 1.1]
UNIT_CHARGE_SAME     = [0.04e-15, 0.045e-15]
UNIT_CHARGE_OPPOSITE = [0.08e-15, 0.09e-15]
C_OUT_V              = [AVDD - 0.15, AVDD + 0.025]
C_OUT_FIXED          = 1.1e-12
C_OUT_PER_UNIT_ON    = 0.5e-15
C_OUT_PER_UNIT_OFF   = 0.3e-15
NOISE_A2_HZ          = 3e-22
UNIT_SIGMA           = 0.02


def nominal():
    """Synthetic tt-like StaticParams and DynamicParams."""
    weights = floorplan.cell_weights(floorplan.placement(),
                                     lambda x, y: GRADIENT_SCALE * floorplan.radial(x, y))
    gradient = np.array([weights[name] / units - 1 for name, units in floorplan.CELLS])
    static = StaticParams(AVDD, R_LOAD, V_REF, UNITS * UNIT_CURRENT, UNITS * UNIT_CURRENT,
                          UNITS * UNIT_CONDUCTANCE, gradient)

    skew = np.zeros((params.COUNT, 4))
    skew[floorplan.UNARY:] = BINARY_SKEW
    per_unit = UNITS[:, None, None] * np.ones((params.COUNT, 4, 2))
    flat = [np.full(len(C_OUT_V), value) for value in (C_OUT_FIXED, C_OUT_PER_UNIT_ON, C_OUT_PER_UNIT_OFF)]
    c_out = params.OutputCapacitance(np.array(C_OUT_V), *flat)
    dynamic = DynamicParams(skew, per_unit * UNIT_CHARGE_SAME, per_unit * UNIT_CHARGE_OPPOSITE,
                            np.array(LEVEL_V), c_out, NOISE_A2_HZ)
    return static, dynamic


def drawn_currents(rng, sigma, unit_current=UNIT_CURRENT):
    """Cell currents, each the sum of its own units' draws."""
    units = rng.normal(unit_current, sigma * unit_current, int(dac.TOTAL_UNITS))
    starts = np.concatenate([[0], np.cumsum(UNITS)[:-1]]).astype(int)
    return np.add.reduceat(units, starts)


def with_currents(static, currents):
    return dataclasses.replace(static, current_a=currents, current_b=currents)


def parameter_set(folder):
    if folder is None:
        return nominal(), "the synthetic nominal set of model/sweeps.py"
    return params.read(folder), f"the parameter files in {folder}"


def megahertz(cycles, samples=spectrum.RECORD):
    return cycles / samples * dac.SAMPLE_RATE / 1e6


# ---------------------------------------------------------------- sweeps
def sweep_yield(args):
    (static, dynamic), source = parameter_set(args.base)
    cycles = spectrum.TONES["fs10"]
    rng = np.random.default_rng(args.seed)
    results = {"mismatch": [], "total": []}
    for _ in range(args.draws):
        unit_current = (static.current_a.sum() + static.current_b.sum()) / (2 * dac.TOTAL_UNITS)
        sets = dac.mechanisms(with_currents(static, drawn_currents(rng, args.sigma_pct / 100, unit_current)), dynamic)
        spurs = dac.tone_spurs({name: sets[name] for name in ("ideal", "mismatch", "total")}, cycles)
        for name in results:
            results[name].append(spurs[name].sfdr_dbc)

    worst = dac.worst({f"draw {index}": {"sfdr_fs10_dbc": value}
                       for index, value in enumerate(results["total"])})["sfdr_fs10_dbc"]
    lines = [
        f"SFDR near fs/10 ({megahertz(cycles):.3f} MHz, {cycles} cycles in {spectrum.RECORD} samples), "
        f"{args.draws} draws of {args.sigma_pct:g} % unit sigma, seed {args.seed}",
        f"every other parameter from {source}",
        "",
        f"{'':<24}{'median':>9}{'1st pct':>9}{'worst':>9}{'yield at 62 dBc':>17}",
    ]
    for name, label in (("mismatch", "static mismatch alone"), ("total", "all mechanisms")):
        values = np.array(results[name])
        lines.append(f"{label:<24}{np.median(values):>9.1f}{np.percentile(values, 1):>9.1f}"
                     f"{values.min():>9.1f}{100 * np.mean(values >= LIMIT_DBC):>16.1f}%")
    lines.append(f"worst draw (all mechanisms): {worst[1]}, {worst[0]:.1f} dBc")
    return lines


def sweep_frequency(args):
    (static, dynamic), source = parameter_set(args.folder)
    sets = dac.mechanisms(static, dynamic)
    mechanisms = [name for name in sets if name not in ("ideal", "total")]
    lowest = spectrum.RECORD // 20
    cycles_list = sorted({int(cycles) | 1 for cycles in np.linspace(lowest, spectrum.RECORD // 2 - 1,
                                                                    args.points)})
    lines = [
        f"SFDR against frequency, {spectrum.RECORD}-sample records at 0 dBFS, {source}",
        "",
        f"{'fin/MHz':>8}{'cycles':>7}{'ideal':>8}{'sfdr':>8}{'spur/MHz':>10}{'image':>8}  largest own spur",
    ]
    results = {}
    for cycles in cycles_list:
        spurs = dac.tone_spurs(sets, cycles)
        total = spurs["total"]
        limiting = max(mechanisms, key=lambda name: spurs[name].error_spur_dbc)
        results[f"{megahertz(cycles):.3f} MHz"] = {"sfdr_dbc": total.sfdr_dbc, "image_dbc": total.image_dbc}
        lines.append(f"{megahertz(cycles):>8.3f}{cycles:>7}{spurs['ideal'].sfdr_dbc:>8.1f}"
                     f"{total.sfdr_dbc:>8.1f}{megahertz(total.spur_bin):>10.3f}{total.image_dbc:>8.1f}"
                     f"  {dac.LABELS[limiting]} {spurs[limiting].error_spur_dbc:.1f}")
    worst = dac.worst(results)
    lines += ["", f"lowest SFDR {worst['sfdr_dbc'][0]:.1f} dBc at {worst['sfdr_dbc'][1]}, "
                  f"highest image {worst['image_dbc'][0]:.1f} dBc at {worst['image_dbc'][1]}"]
    return lines


def sweep_codes(args):
    static, _ = nominal()
    rng = np.random.default_rng(args.seed)
    inl = []
    dnl = []
    for _ in range(args.draws):
        result = dac.linearity(with_currents(static, drawn_currents(rng, args.sigma_pct / 100)))
        inl.append(result.inl_max)
        dnl.append(result.dnl_max)

    lines = [
        f"INL and DNL of all {dac.CODES} codes, pair A, endpoint line, {args.draws} draws of "
        f"{args.sigma_pct:g} % unit sigma, seed {args.seed}",
        "gradient and output conductance from the synthetic nominal set of model/sweeps.py",
        "",
        f"{'':<12}{'median':>9}{'99th pct':>10}{'largest':>9}{'limit':>7}{'draws over':>12}",
    ]
    for label, values, limit in (("max |INL|", inl, INL_LIMIT), ("max |DNL|", dnl, DNL_LIMIT)):
        values = np.array(values)
        lines.append(f"{label:<12}{np.median(values):>9.3f}{np.percentile(values, 99):>10.3f}"
                     f"{values.max():>9.3f}{limit:>7.2f}{int(np.sum(values > limit)):>12}")
    return lines


def sweep_samples(args):
    """INL, DNL and the static SFDR near fs/10 of every sample's static.json under a run folder."""
    files = sorted(Path(args.folder).glob("**/static.json"))
    if len(files) < args.least:
        raise params.ModelError(f"{args.folder}: {len(files)} static.json files, expected at least {args.least}")
    quiet = DynamicParams.quiet()
    cycles = spectrum.TONES["fs10"]
    rows = []
    for path in files:
        static = StaticParams.from_dict(params.read_json(path), str(path))
        result = dac.linearity(static)
        sfdr = dac.tone_spurs({"ideal": dac.mechanisms(static, quiet)["ideal"], "total": (static, quiet)},
                              cycles)["total"].sfdr_dbc
        rows.append((path.parent.name, result.inl_max, result.dnl_max, sfdr))

    inl, dnl, sfdr = (np.array(column) for column in list(zip(*rows))[1:])
    lines = [
        f"cell currents of {len(rows)} mismatch samples (cell bench, transistors) under {args.folder}",
        f"INL and DNL of all {dac.CODES} codes on pair A, endpoint line; SFDR of the static levels near fs/10 "
        f"({megahertz(cycles):.3f} MHz, {spectrum.RECORD} samples), no dynamic term",
        "",
        f"{'':<12}{'median':>9}{'1st/99th':>10}{'worst':>9}{'limit':>7}{'samples over':>14}",
        f"{'max |INL|':<12}{np.median(inl):>9.3f}{np.percentile(inl, 99):>10.3f}{inl.max():>9.3f}{INL_LIMIT:>7.2f}"
        f"{int(np.sum(inl > INL_LIMIT)):>14}",
        f"{'max |DNL|':<12}{np.median(dnl):>9.3f}{np.percentile(dnl, 99):>10.3f}{dnl.max():>9.3f}{DNL_LIMIT:>7.2f}"
        f"{int(np.sum(dnl > DNL_LIMIT)):>14}",
        f"{'SFDR/dBc':<12}{np.median(sfdr):>9.1f}{np.percentile(sfdr, 1):>10.1f}{sfdr.min():>9.1f}{LIMIT_DBC:>7.1f}"
        f"{int(np.sum(sfdr < LIMIT_DBC)):>14}",
    ]
    return lines


SWEEPS = {
    "yield":     sweep_yield,
    "frequency": sweep_frequency,
    "codes":     sweep_codes,
    "samples":   sweep_samples,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the qsdac model.")
    commands = parser.add_subparsers(dest="sweep", required=True)
    for name, draws in (("yield", 1000), ("codes", 1000)):
        command = commands.add_parser(name)
        if name == "yield":
            command.add_argument("--base", help="folder of static.json and dynamics.json for every other parameter")
        command.add_argument("--draws", type=int, default=draws)
        command.add_argument("--sigma-pct", type=float, default=100 * UNIT_SIGMA)
        command.add_argument("--seed", type=int, default=1)
    command = commands.add_parser("samples")
    command.add_argument("folder", help="run folder whose samples each hold a static.json")
    command.add_argument("--least", type=int, default=100, help="fewest samples accepted")
    command = commands.add_parser("frequency")
    command.add_argument("folder", nargs="?", help="folder of static.json and dynamics.json")
    command.add_argument("--points", type=int, default=24)
    for command in commands.choices.values():
        command.add_argument("--out", default=str(OUTPUT), help="folder of the text result")
    args = parser.parse_args(argv)

    start = time.process_time()
    try:
        lines = SWEEPS[args.sweep](args)
    except params.ModelError as error:
        print(f"error: sweeps: {error}", file=sys.stderr)
        return 1
    lines.append(f"CPU {time.process_time() - start:.1f} s")

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join(lines) + "\n"
    (folder / f"{args.sweep}.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
