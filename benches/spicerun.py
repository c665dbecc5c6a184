# ---------------------------------------------------------------------------
# spicerun.py  ngspice runs of the whole-circuit command benches
# ---------------------------------------------------------------------------
"""What every whole-circuit command bench shares: the signoff environment, one ngspice run in a
folder of its own, raw files, and the operating-point deck with its seed solution.

CLK is held low in an operating-point deck, so every driver's master latch holds its state and the
output latch passes it. Each master latch node is tied through 1 kohm to the Q source of its own
level, which sets the state without .nodeset (ngspice drops nodesets when it falls back to gmin
stepping). At the solution those resistors carry no current.

gmin is set to 1e-15. ngspice ends gmin stepping with gmin on every node, and 1e-12 S at the gates
of 1,160 unit sources draws 0.7 nA through the VBN filter resistor at 85 C, which moved VBN by
69 uV and the full scale by 0.05 % whenever one point fell back to gmin stepping.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "tools"))

import netlists  # noqa: E402

RELTOL = 1e-6
SEED_CODE = 512


class BenchError(Exception):
    pass


def reltol_scale():
    """The corner parameter reltol_scale (signoff sim --at reltol_scale=0.1) tightens every run."""
    value = float(os.environ.get("SIGNOFF_RELTOL_SCALE", "1"))
    if not 0 < value <= 1:
        raise BenchError(f"reltol_scale {value} must lie in (0, 1]")
    return value


# ---------------------------------------------------------------- signoff environment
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


# ---------------------------------------------------------------- operating-point deck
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


def op_deck(header, netlist, code, trim_code, iref, control, nodesets="", extra=""):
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
        extra,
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


# ---------------------------------------------------------------- runs
def spiceinit(folder):
    if os.environ.get("SPICE_USERINIT_DIR"):
        return {}
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in sorted(kit.glob("*.osdi")))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {"SPICE_USERINIT_DIR": str(folder)}


def simulate(folder, name, text, minutes):
    """Runs one deck in folder with one ngspice thread; any error, time-out or wrong temperature fails."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = os.environ | spiceinit(folder)
    with open(folder / f"{name}.log", "w") as output:
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  env=environment, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice ran past {minutes:.0f} minutes on {path}")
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


def seed_nodesets(folder, header, netlist, trim_code, iref, minutes=25):
    """Solve code 512 from scratch and turn its node voltages into nodesets.

    Latch and Q nodes are left out, so that a deck at another code sets them itself.
    """
    control = "op\nset filetype=ascii\nwrite seed.raw all"
    simulate(folder, "seed", op_deck(header, netlist, SEED_CODE, trim_code, iref, control), minutes)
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
