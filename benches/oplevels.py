#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# oplevels.py  whole-circuit operating points for dac_static and trim
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import netlists  # noqa: E402
import spicerun  # noqa: E402
import trim as trim_procedure  # noqa: E402

HELD_OUT = [3, 100, 255, 511, 513, 700, 901, 1022]
PAIR_CODES = [0, 1023]
GATE_RAIL_FRACTION = 0.1
FULL_SCALE_A = 4e-3
NOMINAL_TEMP = 27
NOMINAL_SUPPLY = 1.2
MINUTES = 25
RESTARTS = 4

BenchError = spicerun.BenchError


# ---------------------------------------------------------------- decks
def nominal_header(text):
    """The corner's header at 27 C and 1.2 V, same process, passives and sample."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {NOMINAL_TEMP}", text)
    text, supplies = re.subn(r"(?m)^\.param\s+(vdd|dvdd)\s*=\s*\S+", lambda match: f".param {match[1]}={NOMINAL_SUPPLY}", text)
    if temps != 1 or supplies != 2:
        raise BenchError("the header has no single .temp, .param vdd and .param dvdd to set to 27 C and 1.2 V")
    return text


def sweep_points(sweeps):
    """The index table of a session: (code, trim code, hold) at every index, and each sweep's range.

    sweeps is a list of sweeps, each a list of (code, trim code) points. The first point of a sweep
    starts from the nodesets, and every later one is reached through a held point of its own.
    """
    points, ranges = [], []
    for sweep in sweeps:
        if not sweep:
            raise BenchError("an empty sweep")
        first = len(points)
        for number, (code, trim_code) in enumerate(sweep):
            if number:
                points.append((code, trim_code, 1))
            points.append((code, trim_code, 0))
        ranges.append((first, len(points) - 1))
    return points, ranges


def write_row(name):
    """The table line of every point, in the columns that read_table names."""
    trims = " ".join(f"v(trim{bit})" for bit in range(5))
    return f"wrdata {name}.dat v(code) v(trimcode) v(hold) i(vsensep) i(vsensen) v(avdd) v(dvdd) {trims} GATES"


def sweep_control(name, ranges):
    """One .dc continuation for each range of indices, all written to one table."""
    lines = []
    for first, last in ranges:
        lines += [f"dc VINDEX {first} {last} 1", write_row(name)]
    return "\n".join(lines)


# ---------------------------------------------------------------- runs
def solve(folder, name, header, netlist, sweeps, iref, nodesets, extra="", raw=False):
    """Levels of the sweeps in one session, as (ioutp, ioutn) arrays of their points in order.

    With raw, the last point's node voltages are written to <name>.raw as well. A sweep that
    ngspice cannot carry on (at ss_hot and on the drawn array a free point after a held one has
    been seen to end in a failed transient operating point) is started again at the code that
    failed, which is then solved from the nodesets like the first point of any sweep. A code
    that fails as the first point of a sweep, or more restarts than RESTARTS, are solved as single
    operating points from the nodesets, as the bench did before it had continuations.
    """
    levels = {}
    pending = [list(enumerate(sweep, start=sum(map(len, sweeps[:number])))) for number, sweep in enumerate(sweeps)]
    for attempt in range(RESTARTS + 1):
        session = f"{name}_{attempt}" if attempt else name
        try:
            ioutp, ioutn = run_sweeps(folder, session, header, netlist, [[point for _, point in sweep] for sweep in pending],
                                      iref, nodesets, extra, raw)
            rows, found = list(zip(ioutp, ioutn)), []
            for sweep in pending:
                found, rows = found + [rows[:len(sweep)]], rows[len(sweep):]
            failed = None
        except BenchError as error:
            if "ngspice failed" not in str(error) or not nodesets or not (folder / f"{session}.dat").exists():
                raise
            found, failed = partial_sweeps(folder / f"{session}.dat", pending), error
        for sweep, rows in zip(pending, found):
            levels |= {place: level for (place, _), level in zip(sweep, rows)}
        if failed is None:
            break
        stuck = any(not rows for sweep, rows in zip(pending, found) if len(rows) < len(sweep))
        pending = [sweep[len(rows):] for sweep, rows in zip(pending, found) if len(rows) < len(sweep)]
        print(f"note: {session}: a continuation stopped ({failed}); starting again at codes "
              f"{[sweep[0][1][0] for sweep in pending]}", file=sys.stderr)
        if stuck or attempt == RESTARTS:
            single = [point for sweep in pending for point in sweep]
            found = run_points(folder, f"{name}_points", header, netlist, [point for _, point in single], iref,
                               nodesets, extra, raw)
            levels |= {place: level for (place, _), level in zip(single, zip(*found))}
            break
    count = sum(map(len, sweeps))
    if sorted(levels) != list(range(count)):
        raise BenchError(f"{name}: levels of points {sorted(set(range(count)) - set(levels))} are missing")
    ioutp, ioutn = (np.array(values) for values in zip(*(levels[place] for place in range(count))))
    return ioutp, ioutn


def partial_sweeps(path, pending):
    """Levels of the points that a session solved before ngspice stopped, for each sweep.

    Every sweep writes its rows, whole or cut short, before the next sweep starts. A row is
    taken only where it matches its index, code, trim code and hold flag, and its gates check.
    """
    points, ranges = sweep_points([[point for _, point in sweep] for sweep in pending])
    table = read_table(path)
    found = [[] for _ in pending]
    for row, index in enumerate(table["x"]):
        index = int(round(index))
        if abs(table["x"][row] - index) > 1e-9 or not 0 <= index < len(points):
            raise BenchError(f"{path.name}: row {row} at index {table['x'][row]:g}, outside the sweeps")
        check_row(path, table, row, points[index], index)
        number = next(number for number, (first, last) in enumerate(ranges) if first <= index <= last)
        if not points[index][2]:
            found[number].append((table["ioutp"][row], table["ioutn"][row]))
    return found


def run_points(folder, name, header, netlist, points, iref, nodesets, extra, raw, pair="A"):
    table = folder / f"{name}.dat"
    table.unlink(missing_ok=True)
    steps = []
    for code, trim_code in points:
        steps += [f"alter vcode dc={code}", f"alter vtrimcode dc={trim_code}", "op", write_row(name)]
    if raw:
        steps.append(f"set filetype=ascii\nwrite {name}.raw all")
    code, trim_code = points[0]
    deck = spicerun.op_deck(header, netlist, code, trim_code, iref, "\n".join(steps), nodesets, extra, points=True,
                            pair=pair)
    spicerun.simulate(folder, name, deck, MINUTES)
    if raw:
        (folder / f"{name}.raw").replace(folder / f"{name[:-len('_points')]}.raw")
    return read_sweep(table, [(code, trim_code, 0) for code, trim_code in points], indexed=False, pair=pair)


def run_sweeps(folder, name, header, netlist, sweeps, iref, nodesets, extra, raw):
    points, ranges = sweep_points(sweeps)
    codes, trims, holds = (list(column) for column in zip(*points))
    table = folder / f"{name}.dat"
    table.unlink(missing_ok=True)
    control = sweep_control(name, ranges) + (f"\nset filetype=ascii\nwrite {name}.raw all" if raw else "")
    deck = spicerun.op_deck(header, netlist, codes, trims, iref, control, nodesets, extra, holds)
    spicerun.simulate(folder, name, deck, MINUTES)
    return read_sweep(table, points)


def read_table(path):
    columns = ["code", "trim", "hold", "ioutp", "ioutn", "avdd", "dvdd", *(f"trim{bit}" for bit in range(5)),
               *netlists.gate_names()]
    return measure.read_columns(path, columns)


def check_row(path, table, row, point, index, pair="A"):
    code, trim_code, hold = point
    solved = (table["code"][row], table["trim"][row], table["hold"][row])
    if max(abs(value - wanted) for value, wanted in zip(solved, point)) > 1e-6:
        raise BenchError(f"{path.name}: index {index} ran code, trim code and hold "
                         f"{' '.join(f'{value:g}' for value in solved)}, expected {code} {trim_code} {hold}")
    check_gates(code, [table[gate][row] for gate in netlists.gate_names()], table["dvdd"][row], pair)
    check_trim(code, trim_code, [table[f"trim{bit}"][row] for bit in range(5)], table["avdd"][row])


def read_sweep(path, points, indexed=True, pair="A"):
    """Levels at the free points of a sweep table, once every row matches its index and code.

    Every switch gate and trim pin is checked at every row, held or free. A table of single
    operating points has no index, only a row for each point.
    """
    table = read_table(path)
    if len(table["x"]) != len(points) or (indexed and not np.array_equal(table["x"], np.arange(len(points)))):
        raise BenchError(f"{path.name}: indices {table['x'].tolist()}, expected 0 to {len(points) - 1}")
    free = []
    for row, point in enumerate(points):
        check_row(path, table, row, point, row, pair)
        if not point[2]:
            free.append(row)
    return table["ioutp"][free], table["ioutn"][free]


def check_gates(code, gates, dvdd, pair="A"):
    wrong = []
    for gate, value, high in zip(netlists.gate_names(), gates, spicerun.expected_gates(code, pair)):
        target = dvdd if high else 0.0
        if abs(value - target) > GATE_RAIL_FRACTION * dvdd:
            wrong.append(f"{gate} {value:.3f} V")
    if wrong:
        where = f"code {code}" if pair == "A" else f"code {code} on pair {pair}"
        raise BenchError(f"{where}: switch gates off their rail: {', '.join(wrong[:6])}")


def check_trim(code, trim_code, pins, vdd):
    wrong = [f"TRIM{bit} {value:.3f} V" for bit, value in enumerate(pins)
             if abs(value - vdd * (trim_code >> bit & 1)) > GATE_RAIL_FRACTION * vdd]
    if wrong:
        raise BenchError(f"code {code}: trim code {trim_code} not on the trim pins: {', '.join(wrong)}")


# ---------------------------------------------------------------- benches
def static_bench(iref=None, trim_code=16):
    iref = iref or spicerun.reference_current()
    folder, header, netlist, _ = spicerun.environment()
    required = measure.required_codes()
    nodesets = spicerun.seed_nodesets(folder, header, netlist, trim_code, iref)
    sweeps = [[(code, trim_code) for code in codes] for codes in (HELD_OUT, required)]
    ioutp, ioutn = solve(folder, "static", header, netlist, sweeps, iref, nodesets)
    count = len(HELD_OUT)
    held = dict(zip(HELD_OUT, (ioutp - ioutn)[:count]))
    differential = dict(zip(required, (ioutp - ioutn)[count:]))
    full_scale = dict(zip(required, ioutp[count:]))
    linearity = measure.static_linearity(differential)
    unary = np.array([differential[32 * t] - differential[32 * (t - 1)] for t in range(1, netlists.UNARY + 1)])
    return {
        "dnl_lsb": linearity.dnl_max,
        "inl_lsb": linearity.inl_max,
        "superposition_lsb": measure.superposition_error(linearity, held),
        "unary_sigma_pct": 100 * float(np.std(unary, ddof=1) / np.mean(unary)),
        "lsb_ua": linearity.lsb * 1e6,
        "full_scale_ma": full_scale[1023] * 1e3,
    }


def trim_bench(iref=None):
    iref = iref or spicerun.reference_current()
    folder, header, netlist, _ = spicerun.environment()
    untrimmed = trim_procedure.NOMINAL_CODE
    nominal, _ = solve(folder, "nominal", nominal_header(header), netlist, [[(1023, untrimmed)]], iref, "", raw=True)
    measured_ma = nominal[0] * 1e3
    code = trim_procedure.trim_code(measured_ma / trim_procedure.NOMINAL_FULL_SCALE_MA - 1)
    nodesets = spicerun.raw_nodesets(folder / "nominal.raw")
    corner, _ = solve(folder, "corner", header, netlist, [[(1023, untrimmed), (1023, code)]], iref, nodesets)
    return {
        "trim_code": code,
        "fs_nominal_ma": measured_ma,
        "fs_error_pct": 100 * abs(corner[1] / FULL_SCALE_A - 1),
        "fs_untrimmed_pct": 100 * (corner[0] / FULL_SCALE_A - 1),
        "fs_trimmed_ma": corner[1] * 1e3,
    }


def pairs_bench(iref=None, trim_code=16):
    """Levels of codes 0 and 1023 on pair A and on pair B, which put every cell on both sides of both."""
    iref = iref or spicerun.reference_current()
    folder, header, netlist, _ = spicerun.environment()
    nodesets = spicerun.seed_nodesets(folder, header, netlist, trim_code, iref)
    points = [(code, trim_code) for code in PAIR_CODES]
    levels = {}
    for pair in ("A", "B"):
        ioutp, ioutn = run_points(folder, f"pair_{pair.lower()}_points", header, netlist, points, iref, nodesets, "",
                                  False, pair)
        levels[pair] = ioutp - ioutn
    lsb = (levels["A"][-1] - levels["A"][0]) / (measure.CODES - 1)
    return {
        "pair_difference_lsb": float(np.max(np.abs(levels["B"] - levels["A"])) / lsb),
        "lsb_ua": lsb * 1e6,
    }


def main(arguments):
    benches = {"static": static_bench, "trim": trim_bench, "pairs": pairs_bench}
    if not arguments or arguments[0] not in benches:
        raise SystemExit("usage: oplevels.py static|trim|pairs [--iref 100u]")
    options = {}
    if len(arguments) == 3 and arguments[1] == "--iref":
        options["iref"] = arguments[2]
    elif len(arguments) != 1:
        raise SystemExit("usage: oplevels.py static|trim|pairs [--iref 100u]")
    try:
        figures = benches[arguments[0]](**options)
    except (BenchError, measure.MeasureError, ValueError) as error:
        raise SystemExit(f"error: {arguments[0]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
