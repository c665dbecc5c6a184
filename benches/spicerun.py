# ---------------------------------------------------------------------------
# spicerun.py  ngspice runs of the whole-circuit command benches
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "tools"))

import netlists  # noqa: E402

RELTOL = 1e-6
SEED_CODE = 512

# When Newton, gmin and source stepping all fail, ngspice takes the end of a short transient as
# the operating point, by default after 10 us. The 100 kohm VBN filter (3.5 us) is then still up
# to 1 mV off, which at ff, 85 C, 1.08 V read as 0.63 LSB of DNL. 60 us (17 time constants)
# settles it.
OPTRAN = "optran 1 1 1 1u 60u 0"
CPU_LINE = "Process CPU time (seconds)"
SOURCE_SET = ("q", "xdut.ga", "xdut.gb", "code", "index", "hold", "trim", "ts")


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


def command(name, bench, errors=()):
    """Runs bench(folder, header, netlist, vdd, dvdd) under signoff and prints its figures.

    Any bench or measurement error ends the command with a non-zero exit and the message.
    """
    import measure

    try:
        folder, header, netlist, dvdd = environment()
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = bench(folder, header, netlist, vdd, dvdd)
    except (BenchError, measure.MeasureError, KeyError, ValueError, *errors) as error:
        raise SystemExit(f"error: {name}: {error}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}" if isinstance(value, float) else f"{figure} = {value}")


def sample_header(header, sample):
    """The corner's header turned into that of one CI mismatch sample.

    signoff runs samples only two or more at a time, so a bench of one sample runs without samples
    and sets the kit's mismatch sections and the sample's seed itself, as signoff's header of that
    sample does.
    """
    sections = r"(?m)^(\.lib \S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+?)(_mismatch)?$"
    if len(re.findall(sections, header)) != 5:
        raise BenchError("the header does not load the five kit sections that have mismatch")
    if len(re.findall(r"(?m)^\.option seed=\d+\b", header)) != 1:
        raise BenchError("the header does not set the seed exactly once")
    header = re.sub(sections, r"\1_mismatch", header)
    return re.sub(r"(?m)^\.option seed=\d+\b", f".option seed={sample}", header)


def reference_current():
    """IREF of the bench sink, 100 uA unless a run sets the parameter iref (signoff sim --at iref=112u)."""
    return os.environ.get("SIGNOFF_IREF", "100u")


# ---------------------------------------------------------------- code to levels
def data_bits(code):
    if not isinstance(code, int) or not 0 <= code <= 1023:
        raise BenchError(f"code {code!r} outside 0..1023")
    unary = [1 if code >> 5 >= t else 0 for t in range(1, netlists.UNARY + 1)]
    return unary + [(code >> j) & 1 for j in range(netlists.BINARY)]


def q_levels(code, dvdd, pair="A"):
    """Q[4k] to Q[4k+3] (AP AN BP BN) of every cell, code on one pair and the other idle."""
    levels = []
    for bit in data_bits(code):
        active = [dvdd * bit, dvdd * (1 - bit)]
        levels += active + [0.0, 0.0] if pair == "A" else [0.0, 0.0] + active
    return levels


def expected_gates(code, pair="A"):
    return [level > 0 for level in q_levels(code, 1.0, pair)]


# ---------------------------------------------------------------- operating-point deck
def force_resistors(pair="A"):
    """Master latch nodes tied to the Q source of the same level (the idle pair has both bits 0)."""
    lines = ["* master latch states follow the Q sources"]
    idle = {"mp": "0", "mpb": "DVDD", "mn": "0", "mnb": "DVDD"}
    for k, (name, _) in enumerate(netlists.CELLS):
        first = 4 * k if pair == "A" else 4 * k + 2
        p, n = f"QS{first}", f"QS{first + 1}"
        active = {"mp": p, "mpb": n, "mn": n, "mnb": p}
        ties = {f"xdrva_{name}": active if pair == "A" else idle,
                f"xdrvb_{name}": idle if pair == "A" else active}
        for driver, nodes in ties.items():
            for node, source in nodes.items():
                lines.append(f"RF_{driver}_{node} xdut.{driver}.{node} {source} 1k")
    return "\n".join(lines)


def index_table(node, values):
    """B source that sets node to values[i] at index i of VINDEX."""
    values = list(values)
    if not values:
        raise BenchError(f"an empty table for {node}")
    points = list(enumerate(values)) + ([(1, values[0])] if len(values) == 1 else [])
    pairs = [f"{index}, {value:g}" for index, value in points]
    lines = [f"B{node} {node} 0 V = pwl(v(INDEX),"]
    for start in range(0, len(pairs), 8):
        last = start + 8 >= len(pairs)
        lines.append("+ " + ", ".join(pairs[start:start + 8]) + (")" if last else ","))
    return lines


def trim_drive(trim_codes):
    """A table of trim codes on node TRIMCODE, and the trim pins driven from it."""
    return [".param trim_code=0", *index_table("TRIMCODE", trim_codes), *trim_pins()]


def trim_pins():
    """The fixture's trim sources at 0 V, and each pin's level as a current into its 1 kohm.

    The current v/1k into a pin behind 1 kohm to 0 V is the Norton form of the fixture's own
    source v behind 1 kohm, so the pin sees exactly the same drive.
    """
    fixture = (HERE / "fixture.inc").read_text()
    for bit in range(5):
        if not re.search(rf"(?m)^RTRIM{bit}\s+TS{bit}\s+TRIM{bit}\s+1k\s*$", fixture):
            raise BenchError(f"fixture.inc no longer drives TRIM{bit} through 1 kohm from TS{bit}")
    lines = []
    for bit in range(5):
        level = f"(floor((v(TRIMCODE) + 0.5)/{1 << bit}) - 2*floor((v(TRIMCODE) + 0.5)/{2 << bit}) > 0.5 ? 1 : 0)"
        lines.append(f"BTRIM{bit} 0 TRIM{bit} I = v(AVDD)*{level}/1k")
    return lines


def hold_sources(nodesets):
    """Currents that hold the circuit while HOLD is 1, and vanish exactly while it is 0.

    Newton iteration from the last point does not survive a switch that changes state: the driver
    chain flips rail to rail within one step and throws the tails and outputs far off, into a
    singular matrix and gmin stepping. A held point therefore moves each pair-A driver chain and
    each trim inverter to its new state and keeps every other node of the nodesets at its value,
    and the free point after it starts from there.
    """
    targets = {}
    for k, (name, _) in enumerate(netlists.CELLS):
        ap, an = f"v(QS{4 * k})", f"v(QS{4 * k + 1})"
        driver = f"xdut.xdrva_{name}"
        targets |= {f"{driver}.mp": ap, f"{driver}.mpb": an, f"{driver}.p_slave": ap, f"{driver}.p_drive": an,
                    f"xdut.gap_{name}": ap, f"{driver}.mn": an, f"{driver}.mnb": ap, f"{driver}.n_slave": an,
                    f"{driver}.n_drive": ap, f"xdut.gan_{name}": an}
    targets |= {f"xdut.xtrim.tb{bit}": f"(v(AVDD) - v(TRIM{bit}))" for bit in range(5)}
    lines = ["* held points: drivers and trim inverters at the new code"]
    for node, target in targets.items():
        lines.append(f"BH_{node.replace('.', '_')} {node} 0 I = v(HOLD)*(v({node}) - {target})")
    held = re.findall(r"(?m)^\.nodeset v\((\S+)\)=(\S+)$", nodesets)
    if not held:
        raise BenchError("a sweep with held points needs nodesets")
    moved = {node.lower() for node in targets}
    lines.append("* held points: every other node of the nodesets at its value")
    for k, (node, value) in enumerate(held):
        if node.lower() not in moved:
            lines.append(f"BH{k} {node} 0 I = v(HOLD)*(v({node}) - {value})")
    return lines


def code_drive(code, trim_code, hold, nodesets):
    """Sources of CODE, TRIMCODE and HOLD: fixed values, or tables of the swept index.

    A fixed code is a B source, which source stepping and the transient operating point do not
    ramp: a ramped CODE would walk the Q sources through every code below it.
    """
    if isinstance(code, int) and isinstance(trim_code, int) and hold is None:
        return [f"BCODE CODE 0 V = {code}", f".param trim_code={trim_code}", f"BTRIMCODE TRIMCODE 0 V = {trim_code}"]
    codes = [code] if isinstance(code, int) else list(code)
    trims = [trim_code] * len(codes) if isinstance(trim_code, int) else list(trim_code)
    holds = [0] * len(codes) if hold is None else list(hold)
    if not len(codes) == len(trims) == len(holds):
        raise BenchError(f"{len(codes)} codes, {len(trims)} trim codes and {len(holds)} hold flags in one sweep")
    for value in codes:
        data_bits(value)
    if any(not isinstance(value, int) or not 0 <= value <= 31 for value in trims):
        raise BenchError(f"trim codes {trims} outside 0..31")
    if any(value not in (0, 1) for value in holds):
        raise BenchError(f"hold flags {holds} other than 0 and 1")
    lines = ["VINDEX INDEX 0 0", *index_table("CODE", codes), *index_table("HOLD", holds)]
    if len(set(trims)) == 1:
        lines += [f".param trim_code={trims[0]}", f"BTRIMCODE TRIMCODE 0 V = {trims[0]}"]
    else:
        lines += trim_drive(trims)
    if any(holds):
        lines += hold_sources(nodesets)
    return lines


def point_drive(code, trim_code):
    """Sources of CODE, TRIMCODE and HOLD for operating points one at a time, moved by alter.

    The trim pins are driven as in a sweep, from node TRIMCODE, so that alter can move them.
    """
    data_bits(code)
    return [f"VCODE CODE 0 dc {code}", "VHOLD HOLD 0 0", ".param trim_code=0", f"VTRIMCODE TRIMCODE 0 dc {trim_code}",
            *trim_pins()]


def op_deck(header, netlist, code, trim_code, iref, control, nodesets="", extra="", hold=None, points=False,
            pair="A"):
    """An operating-point deck at one code, or a sweep when code, trim_code or hold is a list of points.

    With points, the code and trim code are sources that alter moves between single operating points.
    Pair B takes the code only in single points, since the held points of a sweep move pair A.
    """
    if pair not in ("A", "B") or (pair == "B" and not points):
        raise BenchError(f"pair {pair!r} in a sweep; pair B runs single points only")
    gates = " ".join(f"v(xdut.{gate})" for gate in netlists.gate_names())
    drive = point_drive(code, trim_code) if points else code_drive(code, trim_code, hold, nodesets)
    return "\n".join([
        "qsdac operating points",
        header,
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/qsdac.spice"',
        f'.include "{HERE}/fixture.inc"',
        f'.include "{HERE}/static_drive{"" if pair == "A" else "_b"}.inc"',
        *drive,
        f".param iref={iref}",
        "VCLK CLKS 0 0",
        "RCLK CLKS CLK 50",
        force_resistors(pair),
        extra,
        nodesets,
        f".options reltol={RELTOL * reltol_scale():.0e} klu gmin=1e-15 rshunt=1e14 itl2=100",
        ".control",
        OPTRAN,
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


def with_rusage(text):
    """The deck with rusage all as the last command of its control section, for tools/cost.py."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise BenchError("a deck without a control section prints no rusage")
    if not any(line.strip().lower() == "rusage all" for line in lines):
        lines.insert(ends[-1], "rusage all")
    return "\n".join(lines) + "\n"


def wait_cpu(process, seconds):
    """Exit code and CPU seconds (user and system) of a child, or None after seconds and a kill.

    ngspice's own analysis time is elapsed time in this build, so the CPU comes from wait4, which
    reads the one child even while other threads wait on theirs.
    """
    deadline = time.monotonic() + seconds
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            process.wait()
            return None, 0.0
        time.sleep(0.2)


def simulate(folder, name, text, minutes):
    """Runs one deck in folder with one ngspice thread; any error, time-out or wrong temperature fails."""
    path = folder / f"{name}.sp"
    path.write_text(with_rusage(text))
    environment = os.environ | spiceinit(folder)
    with open(folder / f"{name}.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   env=environment)
        returncode, seconds = wait_cpu(process, minutes * 60)
    if returncode is None:
        raise BenchError(f"ngspice ran past {minutes:.0f} minutes on {path}")
    with open(folder / f"{name}.log", "a") as output:
        output.write(f"\n{CPU_LINE} = {seconds:.2f}\n")
    log = (folder / f"{name}.log").read_text(errors="replace")
    failures = [line for line in log.splitlines()
                if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", line, re.I)]
    if returncode or failures:
        raise BenchError(f"ngspice failed on {path}: {failures[0] if failures else 'exit code ' + str(returncode)}")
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


def raw_nodesets(path):
    """Nodesets from the node voltages of the last point of a raw file.

    Latch, Q and gate nodes are left out, so that a deck at another code sets them itself, and so
    are the nodes that sources set and the scale of a .dc sweep (v(v-sweep)).
    """
    lines = []
    for name, value in read_raw(path).items():
        node = name[2:-1] if name.startswith("v(") else ""
        if not node or "#" in node or ".xdrv" in node or node.startswith(SOURCE_SET) or node.endswith("-sweep"):
            continue
        lines.append(f".nodeset v({node})={value:.6g}")
    if len(lines) < 50:
        raise BenchError(f"{path.name} gave too few nodes for nodesets")
    return "\n".join(lines)


def seed_nodesets(folder, header, netlist, trim_code, iref, minutes=25):
    """Solve code 512 from scratch and turn its node voltages into nodesets."""
    control = "op\nset filetype=ascii\nwrite seed.raw all"
    simulate(folder, "seed", op_deck(header, netlist, SEED_CODE, trim_code, iref, control), minutes)
    return raw_nodesets(folder / "seed.raw")
