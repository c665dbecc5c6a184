#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# oplevels.py  whole-circuit operating points for dac_static and trim
# ---------------------------------------------------------------------------
"""Static output levels of the whole macro from operating points.

    python3 benches/oplevels.py static     dac_static: DNL, INL, superposition error
    python3 benches/oplevels.py trim       trim: trim code and full-scale error

Run by signoff as command benches: the corner and sample come from $SIGNOFF_HEADER, the cells
from $SIGNOFF_NETLIST, and the work is done in $SIGNOFF_DIR. The trim deck at 27 C and 1.2 V is
written here from the corner's header, with only its temperature and supplies replaced.

The shared deck, the seed solution and the run itself are in spicerun.py.
"""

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
GATE_RAIL_FRACTION = 0.1
FULL_SCALE_A = 4e-3
NOMINAL_TEMP = 27
NOMINAL_SUPPLY = 1.2
MINUTES = 25

BenchError = spicerun.BenchError


# ---------------------------------------------------------------- decks
def nominal_header(text):
    """The corner's header at 27 C and 1.2 V, same process, passives and sample."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {NOMINAL_TEMP}", text)
    text, supplies = re.subn(r"(?m)^\.param\s+(vdd|dvdd)\s*=\s*\S+", lambda match: f".param {match[1]}={NOMINAL_SUPPLY}", text)
    if temps != 1 or supplies != 2:
        raise BenchError("the header has no single .temp, .param vdd and .param dvdd to set to 27 C and 1.2 V")
    return text


def point_control(code, previous, dvdd, name="levels.dat"):
    """Control lines that move the Q sources from the previous code to this one and solve."""
    lines = []
    if previous is not None:
        for index, (old, new) in enumerate(zip(spicerun.q_levels(previous, dvdd), spicerun.q_levels(code, dvdd))):
            if old != new:
                lines.append(f"alter vq{index} dc={new:g}")
    lines += ["op", f"let code_value = {code}",
              f"wrdata {name} code_value i(vsensep) i(vsensen) v(dvdd) GATES"]
    return "\n".join(lines)


# ---------------------------------------------------------------- runs
def solve(folder, name, header, netlist, codes, trim_code, iref, dvdd, nodesets):
    """Levels of the codes in one session. Returns {code: (ioutp, ioutn, gates)}."""
    steps, previous = [], None
    for code in codes:
        steps.append(point_control(code, previous, dvdd, f"{name}.dat"))
        previous = code
    spicerun.simulate(folder, name, spicerun.op_deck(header, netlist, codes[0], trim_code, iref, "\n".join(steps), nodesets),
                      MINUTES)
    columns = ["code", "ioutp", "ioutn", "dvdd", *netlists.gate_names()]
    table = measure.read_columns(folder / f"{name}.dat", columns)
    found = {}
    for row in range(len(table["code"])):
        code = int(round(table["code"][row]))
        gates = [table[gate][row] for gate in netlists.gate_names()]
        check_gates(code, gates, table["dvdd"][row])
        found[code] = (table["ioutp"][row], table["ioutn"][row])
    if sorted(found) != sorted(set(codes)):
        raise BenchError(f"{name}: levels written for {sorted(found)}, asked for {sorted(set(codes))}")
    return found


def check_gates(code, gates, dvdd):
    wrong = []
    for gate, value, high in zip(netlists.gate_names(), gates, spicerun.expected_gates(code)):
        target = dvdd if high else 0.0
        if abs(value - target) > GATE_RAIL_FRACTION * dvdd:
            wrong.append(f"{gate} {value:.3f} V")
    if wrong:
        raise BenchError(f"code {code}: switch gates off their rail: {', '.join(wrong[:6])}")


# ---------------------------------------------------------------- benches
def static_bench(iref=None, trim_code=16):
    iref = iref or spicerun.reference_current()
    folder, header, netlist, dvdd = spicerun.environment()
    codes = measure.required_codes() + HELD_OUT
    nodesets = spicerun.seed_nodesets(folder, header, netlist, trim_code, iref)
    found = solve(folder, "static", header, netlist, codes, trim_code, iref, dvdd, nodesets)
    differential = {code: ioutp - ioutn for code, (ioutp, ioutn) in found.items()}
    linearity = measure.static_linearity({code: differential[code] for code in measure.required_codes()})
    held = {code: differential[code] for code in HELD_OUT}
    unary = np.array([differential[32 * t] - differential[32 * (t - 1)] for t in range(1, netlists.UNARY + 1)])
    return {
        "dnl_lsb": linearity.dnl_max,
        "inl_lsb": linearity.inl_max,
        "superposition_lsb": measure.superposition_error(linearity, held),
        "unary_sigma_pct": 100 * float(np.std(unary, ddof=1) / np.mean(unary)),
        "lsb_ua": linearity.lsb * 1e6,
        "full_scale_ma": found[1023][0] * 1e3,
    }


def trim_bench(iref=None):
    iref = iref or spicerun.reference_current()
    folder, header, netlist, dvdd = spicerun.environment()
    nominal = solve(folder, "nominal", nominal_header(header), netlist, [1023], trim_procedure.NOMINAL_CODE, iref,
                    NOMINAL_SUPPLY, "")
    measured_ma = nominal[1023][0] * 1e3
    code = trim_procedure.trim_code(measured_ma / trim_procedure.NOMINAL_FULL_SCALE_MA - 1)
    corner = {}
    for name, trim_code in (("untrimmed", trim_procedure.NOMINAL_CODE), ("trimmed", code)):
        corner[name] = solve(folder, name, header, netlist, [1023], trim_code, iref, dvdd, "")[1023][0]
    return {
        "trim_code": code,
        "fs_nominal_ma": measured_ma,
        "fs_error_pct": 100 * abs(corner["trimmed"] / FULL_SCALE_A - 1),
        "fs_untrimmed_pct": 100 * (corner["untrimmed"] / FULL_SCALE_A - 1),
        "fs_trimmed_ma": corner["trimmed"] * 1e3,
    }


def main(arguments):
    benches = {"static": static_bench, "trim": trim_bench}
    if not arguments or arguments[0] not in benches:
        raise SystemExit("usage: oplevels.py static|trim [--iref 100u]")
    options = {}
    if len(arguments) == 3 and arguments[1] == "--iref":
        options["iref"] = arguments[2]
    elif len(arguments) != 1:
        raise SystemExit("usage: oplevels.py static|trim [--iref 100u]")
    try:
        figures = benches[arguments[0]](**options)
    except (BenchError, measure.MeasureError, ValueError) as error:
        raise SystemExit(f"error: {arguments[0]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
