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

CLK is held low, so every driver's master latch holds its state and the output latch passes it.
Each master latch node is tied through 1 kohm to the Q source of its own level, which sets the
state without .nodeset (ngspice drops nodesets when it falls back to gmin stepping). At the
solution those resistors carry no current, and every switch gate is checked against its code.
A first operating point at code 512 is solved from scratch, and its node voltages seed the
nodesets of the code loop, so that each further point converges directly.

gmin is set to 1e-15. ngspice ends gmin stepping with gmin on every node, and 1e-12 S at the gates
of 1,160 unit sources draws 0.7 nA through the VBN filter resistor at 85 C, which moved VBN by
69 uV and the full scale by 0.05 % whenever one point fell back to gmin stepping.
"""

import os
import re
import subprocess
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
import trim as trim_procedure  # noqa: E402

HELD_OUT = [3, 100, 255, 511, 513, 700, 901, 1022]
GATE_RAIL_FRACTION = 0.1
FULL_SCALE_A = 4e-3
NOMINAL_TEMP = 27
NOMINAL_SUPPLY = 1.2
MINUTES = 25
RELTOL = 1e-6


def reltol_scale():
    """The corner parameter reltol_scale (signoff sim --at reltol_scale=0.1) tightens every run."""
    value = float(os.environ.get("SIGNOFF_RELTOL_SCALE", "1"))
    if not 0 < value <= 1:
        raise BenchError(f"reltol_scale {value} must lie in (0, 1]")
    return value


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- code to levels
def data_bits(code):
    if not isinstance(code, int) or not 0 <= code <= 1023:
        raise BenchError(f"code {code!r} outside 0..1023")
    unary = [1 if code >> 5 >= t else 0 for t in range(1, netlists.UNARY + 1)]
    return unary + [(code >> j) & 1 for j in range(netlists.BINARY)]


def q_levels(code, dvdd):
    """Q[4k] to Q[4k+3] (AP AN BP BN) of every cell, code on pair A."""
    levels = []
    for bit in data_bits(code):
        levels += [dvdd * bit, dvdd * (1 - bit), 0.0, 0.0]
    return levels


def expected_gates(code):
    return [level > 0 for level in q_levels(code, 1.0)]


# ---------------------------------------------------------------- decks
def force_resistors():
    """Master latch nodes tied to the Q source of the same level (pair B idles with both bits 0)."""
    lines = ["* master latch states follow the Q sources"]
    for k, (name, _) in enumerate(netlists.CELLS):
        ap, an = f"QS{4 * k}", f"QS{4 * k + 1}"
        ties = {f"xdrva_{name}": {"mp": ap, "mpb": an, "mn": an, "mnb": ap},
                f"xdrvb_{name}": {"mp": "0", "mpb": "DVDD", "mn": "0", "mnb": "DVDD"}}
        for driver, nodes in ties.items():
            for node, source in nodes.items():
                lines.append(f"RF_{driver}_{node} xdut.{driver}.{node} {source} 1k")
    return "\n".join(lines)


def nominal_header(text):
    """The corner's header at 27 C and 1.2 V, same process, passives and sample."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {NOMINAL_TEMP}", text)
    text, supplies = re.subn(r"(?m)^\.param\s+(vdd|dvdd)\s*=\s*\S+", lambda match: f".param {match[1]}={NOMINAL_SUPPLY}", text)
    if temps != 1 or supplies != 2:
        raise BenchError("the header has no single .temp, .param vdd and .param dvdd to set to 27 C and 1.2 V")
    return text


def deck(header, netlist, code, trim_code, iref, control, nodesets=""):
    gates = " ".join(f"v(xdut.{gate})" for gate in netlists.gate_names())
    return "\n".join([
        "qsdac operating points",
        header,
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/qsdac.spice"',
        f'.include "{HERE}/fixture.inc"',
        f'.include "{HERE}/static_drive.inc"',
        f".param code={code} trim_code={trim_code} iref={iref}",
        "VCLK CLKS 0 0",
        "RCLK CLKS CLK 50",
        force_resistors(),
        nodesets,
        f".options reltol={RELTOL * reltol_scale():.0e} klu gmin=1e-15",
        ".control",
        "set wr_singlescale",
        "set appendwrite",
        control.replace("GATES", gates),
        ".endc",
        ".end",
        "",
    ])


def point_control(code, previous, dvdd, name="levels.dat"):
    """Control lines that move the Q sources from the previous code to this one and solve."""
    lines = []
    if previous is not None:
        for index, (old, new) in enumerate(zip(q_levels(previous, dvdd), q_levels(code, dvdd))):
            if old != new:
                lines.append(f"alter vq{index} dc={new:g}")
    lines += ["op", f"let code_value = {code}",
              f"wrdata {name} code_value i(vsensep) i(vsensen) v(dvdd) GATES"]
    return "\n".join(lines)


# ---------------------------------------------------------------- runs
def spiceinit(folder):
    if os.environ.get("SPICE_USERINIT_DIR"):
        return {}
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in sorted(kit.glob("*.osdi")))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {"SPICE_USERINIT_DIR": str(folder)}


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = os.environ | spiceinit(folder)
    with open(folder / f"{name}.log", "w") as output:
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  env=environment, timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice ran past {MINUTES} minutes on {path}")
    log = (folder / f"{name}.log").read_text(errors="replace")
    failures = [line for line in log.splitlines()
                if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", line, re.I)]
    if done.returncode or failures:
        raise BenchError(f"ngspice failed on {path}: {failures[0] if failures else 'exit code ' + str(done.returncode)}")
    asked = re.search(r"(?m)^\.temp\s+(\S+)", text)
    ran = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if not asked or ran != {float(asked[1])}:
        raise BenchError(f"{path} ran at {sorted(ran)} C, not at the header's temperature")
    return log


def read_raw(path):
    """Node voltages of the last point of an ASCII raw file."""
    text = path.read_text()
    head, _, values = text.partition("\nValues:")
    count = int(re.search(r"No. Variables:\s*(\d+)", head)[1])
    rows = [line.split() for line in head.partition("\nVariables:")[2].splitlines() if line.strip()][:count]
    numbers = values.split()
    if len(rows) != count or len(numbers) < count:
        raise BenchError(f"{path} is not a whole raw file")
    last = numbers[-count:]
    return {row[1]: float(value) for row, value in zip(rows, last)}


def seed_nodesets(folder, header, netlist, trim_code, iref):
    """Solve code 512 from scratch and turn its node voltages into nodesets."""
    control = "op\nset filetype=ascii\nwrite seed.raw all"
    simulate(folder, "seed", deck(header, netlist, 512, trim_code, iref, control))
    voltages = read_raw(folder / "seed.raw")
    lines = []
    for name, value in voltages.items():
        node = name[2:-1] if name.startswith("v(") else ""
        if not node or "#" in node or ".xdrv" in node or node.startswith(("q", "xdut.ga", "xdut.gb")):
            continue
        lines.append(f".nodeset v({node})={value:.6g}")
    if len(lines) < 50:
        raise BenchError("the seed operating point gave too few nodes")
    return "\n".join(lines)


def solve(folder, name, header, netlist, codes, trim_code, iref, dvdd, nodesets):
    """Levels of the codes in one session. Returns {code: (ioutp, ioutn, gates)}."""
    steps, previous = [], None
    for code in codes:
        steps.append(point_control(code, previous, dvdd, f"{name}.dat"))
        previous = code
    simulate(folder, name, deck(header, netlist, codes[0], trim_code, iref, "\n".join(steps), nodesets))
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
    for gate, value, high in zip(netlists.gate_names(), gates, expected_gates(code)):
        target = dvdd if high else 0.0
        if abs(value - target) > GATE_RAIL_FRACTION * dvdd:
            wrong.append(f"{gate} {value:.3f} V")
    if wrong:
        raise BenchError(f"code {code}: switch gates off their rail: {', '.join(wrong[:6])}")


# ---------------------------------------------------------------- benches
def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        dvdd = float(os.environ["SIGNOFF_DVDD"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; this command runs under signoff")
    if not netlist.is_file():
        raise BenchError(f"no netlist at {netlist}")
    return folder, header, netlist, dvdd


def reference_current():
    """IREF of the bench sink, 100 uA unless a run sets the parameter iref (signoff sim --at iref=112u)."""
    return os.environ.get("SIGNOFF_IREF", "100u")


def static_bench(iref=None, trim_code=16):
    iref = iref or reference_current()
    folder, header, netlist, dvdd = environment()
    codes = measure.required_codes() + HELD_OUT
    nodesets = seed_nodesets(folder, header, netlist, trim_code, iref)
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
    iref = iref or reference_current()
    folder, header, netlist, dvdd = environment()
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
