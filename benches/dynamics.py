#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dynamics.py  switching dynamics of the cells for the model
# ---------------------------------------------------------------------------
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402
from measure import beyond_step, crossing, step_time, window  # noqa: E402
from spicerun import BenchError, netlists  # noqa: E402

MeasureError = measure.MeasureError

# ---------------------------------------------------------------- timing and levels
PERIOD = stimulus.PERIOD_NS * 1e-9
CLOCK_EDGE = stimulus.EDGE_NS * 1e-9
DATA_EDGE = 60e-12
FIRST_RISE = 1e-9
LEAD = 1e-9
WINDOW = 5e-9
END_MEAN = 0.5e-9
SETTLED = 1.5e-9
FULL_SCALE_DROP = 0.1
LEVEL_DROPS = [0.0, FULL_SCALE_DROP]
MIDDLE_DROP = FULL_SCALE_DROP / 2
GATE_RAIL_FRACTION = 0.1
TRIM_CODE = 16
INTEGRATOR_F = 1e-12

# ---------------------------------------------------------------- loads
DRAIN_WIRE_PER_UNIT_FF = 100 / 32
CLOCK_LOAD_PER_DRIVER_FF = (3.05, 2.27)
VBN_LOAD_PF = 30
VCAS_LOAD_PF = 1.5
NOISE_BAND = (1e6, 50e6)
NOISE_POINTS = 50
CAPACITANCE_BAND = (10e6, 50e6)

SWITCHES = ["AP", "AN", "BP", "BN"]
KINDS = ["same", "opposite"]
UNITS = dict(netlists.CELLS)
SIZES = list(dict.fromkeys(units for _, units in netlists.CELLS))

# ---------------------------------------------------------------- handoff sequences
# The conducting switch at the operating point and after each falling edge. The first edge is a
# lead edge and is not measured: the first handoff after the operating point differed from the
# same handoff four edges later by 0.089 fC in the charge of a 32-unit cell at ss_cold.
# The array run enters every switch once from its own side and once from the other, and the
# sizes run makes one handoff of each kind.
LEAD_EDGES = 1
ARRAY_SEQUENCE = ["BN", "AP", "BP", "AN", "BN", "AP", "BN", "AN", "BP", "AP"]
ARRAY_HANDOFFS = [(kind, switch) for kind in KINDS for switch in SWITCHES]
SIZES_SEQUENCE = ["BN", "AP", "BP", "AN"]
SIZES_HANDOFFS = [("same", "BP"), ("opposite", "AN")]

# Output levels (P, N) of the two copies of each size in the sizes run
SIZE_COPIES = {"H": ("AVDD", "LOW"), "L": ("LOW", "AVDD")}

FILE = "dynamics.json"
RELTOL = 1e-3
TIME_STEP = 1e-9
MINUTES = {"small_signal": 5, "array": 20, "sizes": 10}

# ---------------------------------------------------------------- mismatch draws
# Draws that one instance of each kit device takes from the sample's sequence as the deck is
# expanded, measured with the kit's mismatch sections. A MOS device evaluates the four agauss
# calls of all six of its instance lines, inactive .if branches included, whatever its w, l and m,
# and cap_cmim takes two draws for its one agauss call.
KIT_DRAWS = {"sg13_lv_nmos": 24, "sg13_lv_pmos": 24, "rsil": 3, "rhigh": 3, "rppd": 3, "cap_cmim": 2,
             "cparasitic": 0}
RANDOM_CALL = re.compile(r"\b(a?gauss|a?unif|limit)\s*\(", re.IGNORECASE)
TOP_NETLIST = ROOT / "spice" / "qsdac.spice"
FIRST_DRIVEN = "XCLK"


# ---------------------------------------------------------------- records
def read_record(path, names):
    """Columns of a wrdata file by name, with an increasing scale of at least two points."""
    columns = measure.read_columns(path, names)
    scale = columns.get("x")
    if scale is None or scale.size < 2 or np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the scale is not an increasing record")
    return columns


# ---------------------------------------------------------------- handoff sequences
def sequence_states(sequence):
    """Gate states (AP, AN, BP, BN) at the operating point and after each falling edge."""
    unknown = [switch for switch in sequence if switch not in SWITCHES]
    if unknown:
        raise BenchError(f"switches {unknown} in a handoff sequence")
    return [tuple(int(switch == conducting) for switch in SWITCHES) for conducting in sequence]


def kind_of(entering, leaving):
    return "same" if entering[1] == leaving[1] else "opposite"


def measured_edges(sequence):
    """Edge number, entering switch, leaving switch and kind of every measured falling edge."""
    edges = []
    for edge in range(LEAD_EDGES + 1, len(sequence)):
        entering, leaving = sequence[edge], sequence[edge - 1]
        if entering == leaving:
            raise BenchError(f"edge {edge} of the handoff sequence keeps {entering}")
        edges.append((edge, entering, leaving, kind_of(entering, leaving)))
    return edges


def check_coverage(sequence, wanted):
    """The measured edges of a sequence make each (kind, entering switch) of wanted exactly once."""
    found = sorted((kind, entering) for _, entering, _, kind in measured_edges(sequence))
    if found != sorted(wanted):
        raise BenchError(f"the handoff sequence {sequence} measures {found}, not {sorted(wanted)}")


def window_of(edge):
    start = fall_time(edge) - LEAD
    return start, start + WINDOW


def rise_time(edge):
    """Start of the clock source's rising edge before falling edge number edge (1, 2, ...)."""
    return FIRST_RISE + (edge - 1) * PERIOD


def fall_time(edge):
    return rise_time(edge) + PERIOD / 2


# ---------------------------------------------------------------- common deck parts
def clock(clkd_ff, clkdb_ff):
    """The clock source, the clock buffer and its loads.

    The buffer's nodes get nodesets for CLK low: without them the operating point of the sizes
    run fell back to gmin stepping in some mismatch samples, at about 5 CPU-seconds a time.
    """
    high = PERIOD / 2 - CLOCK_EDGE
    return [f"VCLK CLKS 0 pulse(0 {{dvdd}} {FIRST_RISE:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {high:g} {PERIOD:g})",
            "RCLK CLKS CLK 50",
            "XCLK DVDD 0 CLK CLKD CLKDB clkbuf",
            f"XWCLKD CLKD 0 cparasitic c={clkd_ff:.4g}f",
            f"XWCLKDB CLKDB 0 cparasitic c={clkdb_ff:.4g}f",
            ".nodeset v(clk)=0 v(clkd)=0 v(clkdb)={dvdd} v(xclk.true_in)={dvdd} v(xclk.comp_in)=0"]


def data_sources(states):
    """Q sources shared by every cell, moving with each rising edge of the clock source."""
    lines = []
    for index, switch in enumerate(SWITCHES):
        points = [(0.0, states[0][index])]
        for edge in range(1, len(states)):
            start = rise_time(edge)
            points += [(start, states[edge - 1][index]), (start + DATA_EDGE, states[edge][index])]
        pwl = " ".join(f"{time:g} {{dvdd*{level}}}" for time, level in points)
        lines.append(f"VQ{switch} Q{switch} 0 pwl({pwl})")
    return lines


def driver_state(driver, gates, states):
    """The master latches start in the initial state, which CLK low passes to the gates. Every
    measured edge then follows a rising edge, so the first edge has the history of the others."""
    lines = []
    for side, gate, initial in zip("pn", gates, states[0]):
        lines.append(f".ic v({driver}.m{side})={{dvdd*{initial}}} v({driver}.m{side}b)={{dvdd*{1 - initial}}}")
        lines.append(f".nodeset v({driver}.{side}_slave)={{dvdd*{initial}}} "
                     f"v({driver}.{side}_drive)={{dvdd*{1 - initial}}} v({gate})={{dvdd*{initial}}}")
    return lines


def supplies(bias=None, iref=None):
    """Supplies, and either the bias and trim DAC at trim code 16 with the fixture's reference
    sink, or VBN and VCAS as sources at the given operating point."""
    lines = ["VAVDD AVDD 0 {vdd}", "VDVDD DVDD 0 {dvdd}"]
    if bias:
        return lines + [f"VVBN VBN 0 {bias['vbn']:.6g}", f"VVCAS VCAS 0 {bias['vcas']:.6g}"]
    trim = ["TRIMHIGH" if TRIM_CODE >> bit & 1 else "TRIMLOW" for bit in range(5)]
    return lines + [f"IIREF IREF 0 {iref}", "RIREF IREF 0 1meg", "CIREF IREF 0 2p", "VTRIMLOW TRIMLOW 0 0",
                    "VTRIMHIGH TRIMHIGH 0 {vdd}", "XBIAS AVDD 0 IREF ITRIM PREF VBN VCAS bias",
                    f"XTRIM AVDD 0 PREF {' '.join(trim)} ITRIM trim_dac",
                    ".nodeset v(vbn)=0.45 v(itrim)=0.45 v(vcas)=0.67 v(iref)=0.69 v(pref)=0.69"]


def unit_source(name, drain, units, gate="VBN"):
    return [f"XUNITS_{name} {drain} {gate} 0 0 sg13_lv_nmos w={netlists.UNIT_W} l={netlists.UNIT_L} m={units}",
            f"XWSRC_{name} {drain} 0 cparasitic c={DRAIN_WIRE_PER_UNIT_FF * units:.4g}f"]


def transient_options():
    return f".options klu reltol={RELTOL * spicerun.reltol_scale():.0e}"


def driven_cell(name, units, states):
    """A cell with its two drivers and gate wires, as the macro's top level has them, and the
    initial conditions of its drivers. Its outputs are P_<name> and N_<name>, its unit source
    drain SRC_<name>."""
    gates = [f"G{switch}_{name}" for switch in SWITCHES]
    lines = [f"XDRVA_{name} DVDD 0 CLKD CLKDB QAP QAN {gates[0]} {gates[1]} driver",
             f"XDRVB_{name} DVDD 0 CLKD CLKDB QBP QBN {gates[2]} {gates[3]} driver",
             f"XCELL_{name} SRC_{name} VCAS {' '.join(gates)} P_{name} N_{name} 0 dac_cell units={units}",
             *(f"XW{gate} {gate} 0 cparasitic c={netlists.GATE_ROUTE_FF}f" for gate in gates)]
    initial = (driver_state(f"xdrva_{name}", gates[:2], [state[:2] for state in states])
               + driver_state(f"xdrvb_{name}", gates[2:], [state[2:] for state in states]))
    return lines, initial


def held_outputs(name, level_p, level_n):
    """Each output of a cell reaches its held level through its own 0 V source, whose current is
    integrated in the deck."""
    lines = [f"VP_{name} {level_p} P_{name} 0", f"VN_{name} {level_n} N_{name} 0"]
    initial = []
    for side in "PN":
        lines += integrator(f"V{side}_{name}", f"Q{side}_{name}")
        initial.append(f".ic v(Q{side}_{name})=0")
    return lines, initial


def integrator(source, node):
    """The running integral of the current through source, as the voltage of node times INTEGRATOR_F.

    The charges and the levels at the ends of each window come from these rather than from the
    written current samples. At reltol 1e-3
    the gate feedthrough lobes of about 17 fC were too coarsely sampled for a trapezoid sum, which
    read the same-side charge of a 32-unit cell as -0.28 fC against about 0 at 10 ps steps. The
    capacitor is integrated with the simulator's own formula, so the charge is conserved. The
    resistor is there for the operating point only.
    """
    return [f"F{node} 0 {node} {source} 1", f"C{node} {node} 0 {INTEGRATOR_F:g}", f"R{node} {node} 0 1e15"]


def cell_vectors(name):
    name = name.lower()
    return [f"v(g{switch.lower()}_{name})" for switch in SWITCHES] + [f"v(qp_{name})", f"v(qn_{name})"]


def deck(title, header, netlist, body, control):
    return "\n".join([title, header, f'.include "{netlist}"', *body, ".control", "set wr_singlescale",
                      "set wr_vecnames", *control, "rusage all", ".endc", ".end", ""])


# ---------------------------------------------------------------- small signal
# Output levels of the capacitance table below AVDD, in the order of rising voltage. They span
# the swing of a 4 mA full scale with 50 mV to spare below it and 25 mV above AVDD, because the
# model refuses an output voltage outside the table. Each level costs an operating point of about
# 25 iterations, and a table of eight levels 25 mV apart gave the model's tone within 0.01 dB of it.
CAPACITANCE_DROPS = [0.15, 0.1, 0.05, -0.025]
MIDDLE_DROP = FULL_SCALE_DROP / 2
FEED_OHM = 1


def small_signal_deck(header, netlist, iref):
    body = supplies(iref=iref) + [
        f"XVBN_LOAD VBN 0 cparasitic c={VBN_LOAD_PF}p",
        f"XVCAS_LOAD VCAS 0 cparasitic c={VCAS_LOAD_PF}p",
        f"VFULL AVDD FULL {FULL_SCALE_DROP:g}",
        f"VLEVEL AVDD LEVEL {MIDDLE_DROP:g}",
    ]
    cells = (("A", "DVDD 0 0 0", "OUT_A"), ("B", "DVDD 0 0 0", "OUT_B"),
             ("ON", "DVDD 0 0 0", "CAP_ON"), ("OFF", "0 DVDD 0 0", "CAP_OFF"))
    for name, gates, output in cells:
        body += unit_source(name, f"SRC_{name}", 32)
        body += [f"XCELL_{name} SRC_{name} VCAS {gates} {output} AVDD 0 dac_cell units=32"]
    body += ["VSENSE_A FULL OUT_A 0", "VSENSE_B FULL OUT_B 0", "HNOISE_A NOISE_A 0 VSENSE_A 1",
             "HNOISE_SUM NOISE_SUM NOISE_A VSENSE_B 1", "HNOISE_DIFFERENCE NOISE_DIFFERENCE NOISE_A VSENSE_B -1",
             f"XWBARE CAP_BARE 0 cparasitic c={netlists.OUTPUT_BUS_FF}f"]

    # The feed is 1 ohm, so the 125 uA of the ON cell moves its node only 0.13 mV off the level.
    for name in ("ON", "OFF", "BARE"):
        body += [f"RFEED_{name} LEVEL CAP_{name} {FEED_OHM}", f"IAC_{name} 0 CAP_{name} dc 0 ac 1"]

    start, stop = CAPACITANCE_BAND
    low, high = NOISE_BAND
    control = [
        "op",
        "wrdata bias.dat v(vbn) v(vcas) v(avdd)",
        f"noise v(noise_sum) iac_bare lin {NOISE_POINTS} {low:g} {high:g}",
        "setplot noise1",
        "wrdata noise_sum.dat onoise_spectrum",
        f"noise v(noise_difference) iac_bare lin {NOISE_POINTS} {low:g} {high:g}",
        "setplot noise3",
        "wrdata noise_difference.dat onoise_spectrum",
    ]
    for index, drop in enumerate(CAPACITANCE_DROPS):
        control += [
            f"alter vlevel dc = {drop:g}",
            f"ac lin 5 {start:g} {stop:g}",
            *[f"let c_{name} = imag(1/v(cap_{name}))/(2*pi*real(frequency))" for name in ("on", "off", "bare")],
            f"wrdata capacitance_{index}.dat c_on c_off c_bare",
        ]
    return deck("qsdac cell noise and output capacitance", header, netlist, body, control)


def single_row(path, names):
    columns = measure.read_columns(path, names)
    if len(columns[names[0]]) != 1:
        raise MeasureError(f"{path}: expected one operating point")
    return {name: float(columns[name][0]) for name in names}


def full_scale_noise(total, difference, units):
    """PSD at full scale from the sum and the difference of two unary cells on one bias.

    The difference holds twice one cell's own noise, and the sum adds four times the bias noise
    that both cells take in phase. Own noise scales with the units, bias noise with their square.
    """
    own = np.asarray(difference) / 2
    bias = np.maximum(np.asarray(total) - np.asarray(difference), 0.0) / 4
    scale = units / 32
    return own * scale + bias * scale ** 2, own, bias


def small_signal_figures(folder):
    bias = single_row(folder / "bias.dat", ["v(vbn)", "v(vcas)"])
    avdd = single_row(folder / "bias.dat", ["v(avdd)"])["v(avdd)"]
    table = {name: [] for name in ("on", "off", "bare")}
    for index, drop in enumerate(CAPACITANCE_DROPS):
        path = folder / f"capacitance_{index}.dat"
        capacitance = read_record(path, ["c_on", "c_off", "c_bare"])
        for name, values in table.items():
            column = capacitance[f"c_{name}"]
            if np.any(column <= 0) or np.ptp(column) > 0.1 * np.mean(column):
                raise MeasureError(f"{path}: capacitance of the {name} output at {avdd - drop:.3f} V is not "
                                   f"flat over {CAPACITANCE_BAND[0]:g} to {CAPACITANCE_BAND[1]:g} Hz: {column}")
            values.append(float(np.mean(column)))
    middle = CAPACITANCE_DROPS.index(MIDDLE_DROP)
    by_voltage = {"voltage_v": [round(avdd - drop, 9) for drop in CAPACITANCE_DROPS], "fixed": table["bare"],
                  "per_unit_on": [value / 32 for value in table["on"]],
                  "per_unit_off": [value / 32 for value in table["off"]]}
    c_out = {name: by_voltage[name][middle] for name in ("fixed", "per_unit_on", "per_unit_off")}
    c_out["by_voltage"] = by_voltage

    spectra = {}
    for name in ("sum", "difference"):
        columns = read_record(folder / f"noise_{name}.dat", ["onoise_spectrum"])
        if columns["x"].size != NOISE_POINTS:
            raise MeasureError(f"noise_{name}.dat holds {columns['x'].size} points, not {NOISE_POINTS}")
        spectra[name] = columns["onoise_spectrum"] ** 2
    if np.any(spectra["difference"] <= 0):
        raise MeasureError("the difference of the two cells shows no noise")
    frequency = columns["x"]
    full, own, bias_part = full_scale_noise(spectra["sum"], spectra["difference"], sum(UNITS.values()))
    noise = {"noise_a2_hz": float(np.mean(full)),
             "noise_spectrum": {"frequency_hz": frequency.tolist(), "full_scale_a2_hz": full.tolist(),
                                "unary_own_a2_hz": own.tolist(), "unary_bias_a2_hz": bias_part.tolist()}}
    return {name[2:-1]: value for name, value in bias.items()}, c_out, noise


# ---------------------------------------------------------------- mismatch draws
def logical_lines(text):
    """Lines of a netlist with comments dropped and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Body lines of every .subckt of a netlist, by lower-case name."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            if current is not None or len(words) < 2:
                raise BenchError(f"a .subckt inside {current} or without a name: {line!r}")
            current = words[1].lower()
            cells[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            cells[current].append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return cells


def instance(line):
    """Instance name and lower-case subcircuit of an X line."""
    tokens = re.sub(r"\{[^}]*\}|'[^']*'", "0", line).split()
    named = [index for index, token in enumerate(tokens) if "=" in token]
    last = named[0] if named else len(tokens)
    if last < 2:
        raise BenchError(f"no subcircuit in {line!r}")
    return tokens[0], tokens[last - 1].lower()


def kit_devices(cells, cell, path=()):
    """Kit devices of one instance of a subcircuit of the netlist, in the order ngspice expands them."""
    if cell in path:
        raise BenchError(f"subcircuit {cell} holds itself")
    devices = []
    for line in cells[cell]:
        if RANDOM_CALL.search(line):
            raise BenchError(f"subcircuit {cell} draws in its own line {line!r}")
        if line[0].lower() != "x":
            continue
        _, inner = instance(line)
        devices += kit_devices(cells, inner, (*path, cell)) if inner in cells else [inner]
    return devices


def draws_of(cells, cell):
    devices = kit_devices(cells, cell) if cell in cells else [cell]
    unknown = sorted(set(devices) - set(KIT_DRAWS))
    if unknown:
        raise BenchError(f"{cell} holds kit devices {unknown} whose draws are not known")
    return [KIT_DRAWS[device] for device in devices]


def bench_order():
    """Instances of the top level that the array run holds, in the top level's order."""
    return [FIRST_DRIVEN] + [f"{block}_{name}" for name, _ in netlists.CELLS for block in ("XDRVA", "XDRVB", "XCELL")]


def draw_prefix(netlist_text, top_text):
    """(instance, draws of each kit device) of the top level's instances ahead of the clock buffer.

    The devices of the cells' netlist are counted, so that the extracted array counts as drawn.
    The instances that draw from the clock buffer on must come in the order of the array run.
    """
    cells = subcircuits(netlist_text)
    top = subcircuits(top_text).get("qsdac")
    if not top:
        raise BenchError("the top netlist has no subcircuit qsdac")
    placed = [instance(line) for line in top if line[0].lower() == "x"]
    names = [name for name, _ in placed]
    if FIRST_DRIVEN not in names:
        raise BenchError(f"the top level has no {FIRST_DRIVEN}")
    first = names.index(FIRST_DRIVEN)
    drawing = [name for name, cell in placed[first:] if any(draws_of(cells, cell))]
    wanted = bench_order()
    if drawing[:len(wanted)] != wanted:
        raise BenchError(f"from {FIRST_DRIVEN} on the top level draws in the order {drawing[:8]} ..., "
                         f"not in the order of the array run {wanted[:8]} ...")
    return [(name, draws_of(cells, cell)) for name, cell in placed[:first]]


def draw_stubs(prefix):
    """Resistors of 1e15 ohm from node DRAWS to ground, each taking the draws of one kit device."""
    counts = sorted({count for _, draws in prefix for count in draws if count})
    lines = []
    for count in counts:
        calls = "".join("+0*agauss(0,1,1)" for _ in range(count))
        lines += [f".subckt draws{count} a", f"R1 a 0 r='1e15{calls}'", f".ends draws{count}"]
    for name, draws in prefix:
        lines += [f"XDRAW_{name}_{number} DRAWS draws{count}" for number, count in enumerate(draws) if count]
    return lines


# ---------------------------------------------------------------- array
def array_deck(header, netlist, bias, stubs):
    """Every cell with its two drivers behind the clock buffer, on the whole circuit's draws."""
    states = sequence_states(ARRAY_SEQUENCE)
    body = [*supplies(bias), *stubs, *clock(netlists.CLOCK_ROUTE_FF, netlists.CLOCK_ROUTE_FF),
            *data_sources(states), f"VMIDDLE AVDD MIDDLE {MIDDLE_DROP:g}"]
    sources, initial = [], []
    for name, units in netlists.CELLS:
        cell, drivers = driven_cell(name, units, states)
        outputs, charges = held_outputs(name, "MIDDLE", "MIDDLE")
        body += cell + outputs
        sources += unit_source(name, f"SRC_{name}", units)
        initial += drivers + charges

    # The unit sources draw after every device whose draws follow the whole circuit's.
    body += sources + initial + [transient_options()]
    names = [name for name, _ in netlists.CELLS]
    return transient_deck("qsdac handoffs of every cell on the whole circuit's draws", header, netlist, body,
                          names, ARRAY_SEQUENCE, "array")


def transient_deck(title, header, netlist, body, names, sequence, run):
    vectors = " ".join(["v(clk)"] + [vector for name in names for vector in cell_vectors(name)])
    _, stop = window_of(len(sequence) - 1)
    control = [f"save {vectors}", f"tran {TIME_STEP:g} {stop + 0.2e-9:g} 0 {PERIOD / 2:g}",
               f"wrdata {run}.dat {vectors}"]
    return deck(title, header, netlist, body, control)


def check_gates(columns, states, dvdd, edge_times):
    """Every gate at the rail of its state before the first edge and after each edge."""
    for index, state in enumerate(states):
        when = edge_times[index]
        for switch, level in zip(SWITCHES, state):
            for name in columns["cells"]:
                node = f"v(g{switch.lower()}_{name.lower()})"
                value = float(np.interp(when, columns["x"], columns[node]))
                low = value < (1 - GATE_RAIL_FRACTION) * dvdd
                high = value > GATE_RAIL_FRACTION * dvdd
                if (level and low) or (not level and high):
                    raise MeasureError(f"gate {switch} of {name} is at {value:.3f} V at {when * 1e9:.2f} ns, "
                                       f"not at the rail of state {level}")


def check_times(count):
    """Before the first falling edge, and once the gates have settled after each one."""
    return [fall_time(1) - LEAD] + [fall_time(edge) + SETTLED for edge in range(1, count)]


def gate_rise(columns, gate, edge, dvdd):
    start = fall_time(edge)
    return crossing(columns["x"], columns[gate], dvdd / 2, start, start + SETTLED)


def integral_span(time, integral, start, end):
    """Area over [start, end] and the mean levels over its first and its last END_MEAN, all from a
    running integral.

    The current at a window's end was first read from the written points, which lie up to 2 ns
    apart there, and the interpolation moved the same-side charge of a 32-unit cell by up to
    0.03 fC with the placement of the points. The integral's own interpolation is good to
    0.003 fC against a run at reltol 1e-4.
    """
    window(time, integral, start, end)
    if not END_MEAN < (end - start) / 2:
        raise MeasureError(f"a window of {(end - start) * 1e9:.3g} ns holds no mean of {END_MEAN * 1e9:.3g} ns "
                           "at each end")
    at = np.interp([start, start + END_MEAN, end - END_MEAN, end], time, integral)
    return float(at[3] - at[0]), float(at[1] - at[0]) / END_MEAN, float(at[3] - at[2]) / END_MEAN


def output_span(columns, output, name, start, end, sign=1):
    """integral_span() of the current into one output of a cell, or of sign times P less N for output "pn"."""
    charge = {side: columns[f"v(q{side}_{name})"] * INTEGRATOR_F for side in "pn"}
    if output == "pn":
        return integral_span(columns["x"], sign * (charge["p"] - charge["n"]), start, end)
    return integral_span(columns["x"], charge[output], start, end)


def cell_handoffs(columns, name, sequence, dvdd):
    """Records of one cell's measured handoffs, by (kind, entering switch).

    Each holds the edge, its window, the entering gate's DVDD/2 crossing, the centroid of the
    differential current step (opposite-side handoffs only), and the integral_span() of the current
    into the output the cell ends on and into the other output.
    """
    name = name.lower()
    handoffs = {}
    for edge, entering, _, kind in measured_edges(sequence):
        if (kind, entering) in handoffs:
            raise MeasureError(f"the handoff pattern repeats a {kind} handoff into {entering}")
        start, end = window_of(edge)
        side = entering[1].lower()
        ending = output_span(columns, side, name, start, end)
        other = output_span(columns, "n" if side == "p" else "p", name, start, end)
        gate = gate_rise(columns, f"v(g{entering.lower()}_{name})", edge, dvdd)
        centroid = None
        if kind == "opposite":
            if not abs(ending[1]) < 0.1 * abs(ending[2]):
                raise MeasureError(f"{name.upper()} did not hand its current into {entering} at edge {edge} "
                                   f"({ending[1]:.3g} A to {ending[2]:.3g} A)")
            sign = 1 if side == "p" else -1
            centroid = step_time(*output_span(columns, "pn", name, start, end, sign), start, end)
        handoffs[kind, entering] = {"edge": edge, "window": (start, end), "gate": gate, "centroid": centroid,
                                    "ending": ending, "other": other}
    return handoffs


def mean_offset(*records):
    """Mean time from the gate crossing to the centroid over the opposite-side handoffs of records."""
    offsets = [handoff["centroid"] - handoff["gate"] for handoffs in records
               for (kind, _), handoff in handoffs.items() if kind == "opposite"]
    if not offsets:
        raise MeasureError("the handoff pattern makes no opposite-side handoff")
    return float(np.mean(offsets))


def handoff_charges(handoffs, offset):
    """(charge into the output the cell ends on less that into the other, charge into the other) of
    each handoff, each beyond an ideal step at the entering gate's crossing plus offset."""
    charges = {}
    for key, handoff in handoffs.items():
        step = handoff["gate"] + offset
        into_other = beyond_step(*handoff["other"], *handoff["window"], step)
        charges[key] = (beyond_step(*handoff["ending"], *handoff["window"], step) - into_other, into_other)
    return charges


def clock_delay(columns, dvdd, count):
    """Mean time from the falling edge of the clock source to CLK at the macro pin crossing DVDD/2."""
    return float(np.mean([crossing(columns["x"], columns["v(clk)"], dvdd / 2, fall_time(edge),
                                   fall_time(edge) + SETTLED, rising=False) - fall_time(edge)
                          for edge in range(LEAD_EDGES + 1, count)]))


def read_run(path, names, sequence, dvdd):
    columns = read_record(path, ["v(clk)"] + [vector for name in names for vector in cell_vectors(name)])
    columns["cells"] = names
    check_gates(columns, sequence_states(sequence), dvdd, check_times(len(sequence)))
    return columns


def array_figures(folder, dvdd):
    """Per cell the offset, and per cell and switch the gate time of the opposite-side handoff and
    the charges of each kind at the middle level."""
    check_coverage(ARRAY_SEQUENCE, ARRAY_HANDOFFS)
    names = [name for name, _ in netlists.CELLS]
    columns = read_run(folder / "array.dat", names, ARRAY_SEQUENCE, dvdd)
    shape = (len(names), len(SWITCHES))
    figures = {key: np.zeros(shape) for key in ("rise", *KINDS, *(f"other_{kind}" for kind in KINDS))}
    figures["offset"] = np.zeros(len(names))
    for row, name in enumerate(names):
        handoffs = cell_handoffs(columns, name, ARRAY_SEQUENCE, dvdd)
        offset = figures["offset"][row] = mean_offset(handoffs)
        charges = handoff_charges(handoffs, offset)
        for column, switch in enumerate(SWITCHES):
            opposite = handoffs["opposite", switch]
            figures["rise"][row, column] = opposite["gate"] - fall_time(opposite["edge"])
            for kind in KINDS:
                figures[kind][row, column], figures[f"other_{kind}"][row, column] = charges[kind, switch]
    return figures, clock_delay(columns, dvdd, len(ARRAY_SEQUENCE))


# ---------------------------------------------------------------- sizes
def nominal_models(header):
    """The header with the kit's nominal sections in place of its mismatch sections."""
    return re.sub(r"(?m)^(\.lib\s+\S+\s+\S+?)_mismatch[ \t]*$", r"\1", header)


def size_name(units, copy):
    return f"S{units}{copy}"


def sizes_deck(header, netlist, bias):
    """Two copies of one cell of each size with their own drivers, outputs at the two ends of the
    swing and swapped between the copies, on the corner's nominal models."""
    states = sequence_states(SIZES_SEQUENCE)
    missing = 2 * (len(netlists.CELLS) - len(SIZES) * len(SIZE_COPIES))
    clkd, clkdb = (netlists.CLOCK_ROUTE_FF + missing * load for load in CLOCK_LOAD_PER_DRIVER_FF)
    body = [*supplies(bias), *clock(clkd, clkdb), *data_sources(states), f"VLOW AVDD LOW {FULL_SCALE_DROP:g}"]
    initial = []
    for units in SIZES:
        for copy, (level_p, level_n) in SIZE_COPIES.items():
            name = size_name(units, copy)
            cell, drivers = driven_cell(name, units, states)
            outputs, charges = held_outputs(name, level_p, level_n)
            body += cell + outputs + unit_source(name, f"SRC_{name}", units)
            initial += drivers + charges
    body += initial + [transient_options()]
    names = [size_name(units, copy) for units in SIZES for copy in SIZE_COPIES]
    return transient_deck("qsdac handoffs of each size at both ends of the swing", nominal_models(header), netlist,
                          body, names, SIZES_SEQUENCE, "sizes")


def level_steps(charges):
    """Charge at the high level less that at the low level, per size and kind, mean over switches.

    charges maps (units, copy) to the (kind, switch) charges of handoff_charges. The output a copy
    ends on is high for its P switches in copy H and for its N switches in copy L.
    """
    steps = {}
    for units in SIZES:
        steps[units] = {}
        for kind in KINDS:
            differences = []
            for switch in SWITCHES:
                found = [(kind, switch) in charges[units, copy] for copy in SIZE_COPIES]
                if not any(found):
                    continue
                if not all(found):
                    raise MeasureError(f"size {units}: a {kind} handoff into {switch} in one copy only")
                high, low = ("H", "L") if switch[1] == "P" else ("L", "H")
                differences.append(charges[units, high][kind, switch][0] - charges[units, low][kind, switch][0])
            if not differences:
                raise MeasureError(f"size {units}: no {kind} handoff")
            steps[units][kind] = float(np.mean(differences))
    return steps


def sizes_figures(folder, dvdd):
    """Level step per size and kind. Both copies of a size share one offset, the mean of their
    opposite-side handoffs, so that the level moves their charges and not their step."""
    check_coverage(SIZES_SEQUENCE, SIZES_HANDOFFS)
    names = [size_name(units, copy) for units in SIZES for copy in SIZE_COPIES]
    columns = read_run(folder / "sizes.dat", names, SIZES_SEQUENCE, dvdd)
    charges = {}
    for units in SIZES:
        copies = {copy: cell_handoffs(columns, size_name(units, copy), SIZES_SEQUENCE, dvdd) for copy in SIZE_COPIES}
        offset = mean_offset(*copies.values())
        charges |= {(units, copy): handoff_charges(handoffs, offset) for copy, handoffs in copies.items()}
    return level_steps(charges)


def level_tables(middle, steps):
    """[cell][switch][level] from the middle-level charges of each cell and the level step of its size.

    Level 0 has the output the cell ends on at AVDD and level 1 at AVDD - 0.1 V, so the middle
    level lies half way between them.
    """
    step = np.array([steps[units] for _, units in netlists.CELLS])[:, None]
    return np.stack([middle + step / 2, middle - step / 2], axis=-1)


# ---------------------------------------------------------------- bench
SOURCES = {
    "skew_s": "array run: gate crossing of the opposite-side handoff into each switch after the falling edge "
              "of the clock source, plus the cell's offset, less the mean of all 144",
    "delay_s": "array run: mean of the same 144 times from CLK at the macro pin",
    "charge_middle_c": "array run: each cell's own charges with both outputs at AVDD - 0.05 V, [cell][switch]",
    "charge_other_middle_c": "array run: the charge into the other output alone, [cell][switch]",
    "charge_same_c": "charge_middle_c plus and minus half the level step of the cell's size, [cell][switch][level]",
    "charge_opposite_c": "charge_middle_c plus and minus half the level step of the cell's size, [cell][switch][level]",
    "level_v": "AVDD from the header, and AVDD - 0.1 V",
    "level_step_c": "sizes run on the corner's nominal models: charge with the output the cell ends on at AVDD "
                    "and the other at AVDD - 0.1 V less that with the levels swapped, same side into BP and "
                    "opposite side into AN",
    "offset_s": "array run: entering gate crossing to the centroid of the differential current step, mean of "
                "the cell's four opposite-side handoffs, [cell]",
    "draws_ahead": "draws of the kit devices ahead of the clock buffer in the cells' netlist, taken by stubs "
                   "in the array run",
    "c_out_f": "small_signal run",
    "noise_a2_hz": "small_signal run",
}


def run(folder, header, netlist, dvdd):
    """Runs the three decks in folder, writes dynamics.json there and returns its contents.

    header is the text of the corner's header and netlist the path of the cells' netlist.
    """
    folder = Path(folder)
    iref = spicerun.reference_current()
    vdd = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", header)
    if not vdd:
        raise BenchError("the header sets no vdd")

    # noise, capacitance and bias
    spicerun.simulate(folder, "small_signal", small_signal_deck(header, netlist, iref), MINUTES["small_signal"])
    bias, c_out, noise = small_signal_figures(folder)

    # level step of each size and kind
    spicerun.simulate(folder, "sizes", sizes_deck(header, netlist, bias), MINUTES["sizes"])
    steps = sizes_figures(folder, dvdd)

    # every cell on the whole circuit's draws
    prefix = draw_prefix(Path(netlist).read_text(), TOP_NETLIST.read_text())
    spicerun.simulate(folder, "array", array_deck(header, netlist, bias, draw_stubs(prefix)), MINUTES["array"])
    figures, clock = array_figures(folder, dvdd)

    names = [name for name, _ in netlists.CELLS]
    centroid = figures["rise"] + figures["offset"][:, None]
    charges = {kind: level_tables(figures[kind], {units: steps[units][kind] for units in SIZES}) for kind in KINDS}
    result = {
        "bench": "dynamics",
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "cells": names,
        "units": [UNITS[name] for name in names],
        "switches": SWITCHES,
        "skew_s": (centroid - centroid.mean()).tolist(),
        "delay_s": float(centroid.mean() - clock),
        "charge_same_c": charges["same"].tolist(),
        "charge_opposite_c": charges["opposite"].tolist(),
        "level_v": [round(float(vdd[1]) - drop, 9) for drop in LEVEL_DROPS],
        "charge_middle_c": {kind: figures[kind].tolist() for kind in KINDS},
        "charge_other_middle_c": {kind: figures[f"other_{kind}"].tolist() for kind in KINDS},
        "level_step_c": {str(units): steps[units] for units in SIZES},
        "offset_s": figures["offset"].tolist(),
        "draws_ahead": sum(sum(draws) for _, draws in prefix),
        "sources": SOURCES,
        "c_out_f": c_out,
        **noise,
        "noise_basis": "estimate from .noise of the sum and difference of two unary cells on one bias, "
                       f"mean from {NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz",
    }
    (folder / FILE).write_text(json.dumps(result, indent=1) + "\n")
    return result


def summary(result):
    skew = np.array(result["skew_s"])
    pair = np.abs(skew[:, :2].mean(axis=1) - skew[:, 2:].mean(axis=1))
    same, opposite = np.array(result["charge_same_c"]), np.array(result["charge_opposite_c"])
    middle = {kind: np.array(result["charge_middle_c"][kind])[:netlists.UNARY] for kind in KINDS}
    return {
        "skew_sigma_ps": float(skew.std() * 1e12),
        "skew_range_ps": float(np.ptp(skew) * 1e12),
        "pair_skew_max_ps": float(pair.max() * 1e12),
        "delay_ps": result["delay_s"] * 1e12,
        "charge_same_min_fc": float(same.min() * 1e15),
        "charge_same_max_fc": float(same.max() * 1e15),
        "charge_opposite_min_fc": float(opposite.min() * 1e15),
        "charge_opposite_max_fc": float(opposite.max() * 1e15),
        "unary_same_sigma_fc": float(middle["same"].std() * 1e15),
        "unary_opposite_sigma_fc": float(middle["opposite"].std() * 1e15),
        "c_out_fixed_ff": result["c_out_f"]["fixed"] * 1e15,
        "c_out_unit_on_af": result["c_out_f"]["per_unit_on"] * 1e18,
        "c_out_unit_off_af": result["c_out_f"]["per_unit_off"] * 1e18,
        "noise_pa2_hz": result["noise_a2_hz"] * 1e24,
    }


def main():
    try:
        folder, header, netlist, dvdd = spicerun.environment()
        figures = summary(run(folder, header, netlist, dvdd))
    except (BenchError, MeasureError, ValueError, KeyError) as error:
        raise SystemExit(f"error: dynamics: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
