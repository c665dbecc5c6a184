#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dynamics.py  switching dynamics of the cells for the model
# ---------------------------------------------------------------------------
"""Dynamic parameters of the Python model at one corner and sample, written to dynamics.json.

    python3 benches/dynamics.py      (a command bench: $SIGNOFF_DIR, $SIGNOFF_HEADER, ...)

The model bench calls run(folder, header, netlist, dvdd) itself. Three ngspice runs are made:

small_signal  The bias and trim DAC at trim code 16 with four unary cells, VBN and VCAS loaded
              as in the handoff bench by the rest of the array. Cells A and B sit at full scale
              on outputs held at AVDD - 0.1 V, for .noise of the sum and of the difference of
              their currents. A cell steered onto its P output, a cell steered away from it and
              a bare output bus wire each sit behind 1 ohm to one level and take an AC current,
              for the output capacitance. The noise runs are made at AVDD - 0.05 V, and the
              level is then stepped by alter from AVDD - 0.15 V to AVDD + 0.025 V with one AC
              analysis at each. Its operating point sets the VBN and VCAS sources of the other
              two runs.
array         The clock buffer and every cell with its two drivers, in the order of the macro's
              top level, with each cell's units as one device of m = units. Outputs are held at
              AVDD - 0.05 V. Pair A starts with both gates high; the first falling edge raises
              both gates of pair B and the second both gates of pair A, so every one of the 144
              gates rises once and both edges see the same load. Each falling edge follows a
              rising edge that loads the data, the first one too, which on a matched circuit
              at tt brought pair A and pair B from 0.5 ps apart to 0.1 ps. Only gates and CLK
              are read.
sizes         One cell of each size (32, 1, 2, 4, 8 and 16 units) with its own two drivers and
              one unit device of m = units, on the VBN and VCAS of the small_signal run. The
              clock buffer carries the clock inputs of the other 60 drivers as the handoff
              bench does. Each output of each cell reaches its held level through its own
              0 V source, whose current is integrated in the deck. A lead edge hands the
              current from BN to AP, and four measured falling edges then hand it
              AP-BP-AN-BN-AP, which makes a same-side and an opposite-side handoff into each
              side, once with P at AVDD and N at AVDD - 0.1 V and once the other way round.

Budget and draws. The bench must stay within 0.6 CPU-minute at tt. An earlier cut of the array
run that expanded the current-source array ahead of the drivers, for the whole circuit's draws,
took 40 CPU-seconds alone at tt against 25 without it, so the array run leaves the
current-source array out, and its clock buffer and drivers draw their own mismatch for the
sample, not the whole circuit's. The bias comes first in the small_signal run, as in the whole
circuit, so VBN and VCAS carry the whole circuit's bias draws. The sizes run draws its
own mismatch again, so the charges are a size's, not a cell's: every cell of a size takes that
size's charges, and every switch of a side takes the side's value, since a pair A against pair B
difference drawn in the sizes run would belong to another circuit. Pair A against pair B timing
comes from the array run alone. Every transient runs at reltol 1e-3 times reltol_scale, and at
tt a run at reltol_scale 0.1 moved the skews by up to 1.5 ps and delay_s by 3.0 ps. With the
charges integrated in the deck, the sizes run alone at reltol_scale 0.1 moved its charges by up
to 0.06 fC and its offsets by up to 2.2 ps.

Definitions, in SI units, with cells in the order of netlists.CELLS and switches AP, AN, BP, BN:

skew_s       The time at which the entering gate crosses DVDD/2 after the falling edge (array
             run), plus the size's offset, less the mean of all 144 entries. The offset runs from
             that gate crossing to the centroid of the differential current step in the sizes
             run (mean of its opposite-side handoffs at both levels), and offset_s lists it.
             Current crossings are not used, because gate-drain feedthrough of a few hundred uA
             and the make-before-break plateau at half current move them by tens of ps with
             the time step.
delay_s      The mean of the same 144 times, from the falling CLK at the macro pin crossing
             DVDD/2.
charge_*_c   Charge into the output the cell ends on less the charge into the other output, each
             beyond an ideal step at the gate crossing plus the size's offset, over 5 ns from
             1 ns before the falling edge of the clock source, which ends before the next rising
             edge. Each step runs from the output's current at the start of that window to its
             current at the end. Charges carry the sign of the output current (into the pin). The
             model takes P less N, so both outputs are needed: the charge into the other output
             reached 0.19 fC for a 32-unit cell at ss_cold. The shape is [cell][switch][level], and
             the level is that of the output the cell ends on (level_v holds AVDD and
             AVDD - 0.1 V), with the other output at the other level, as at the two ends of the
             code range. charge_other_*_c holds the charge into the other output alone.
c_out_f      The fixed part is the bare output bus wire. per_unit_on and per_unit_off are what
             one unit adds to an output when steered onto it or away from it, as the mean of 10
             to 50 MHz, at AVDD - 0.05 V. by_voltage holds the same three at every output level
             of voltage_v, which is what the model reads. The fixture's 1 pF pad is not included.
noise_a2_hz  An estimate from .noise: the mean one-sided PSD of the differential output current
             at full scale from 1 to 50 MHz (noise_spectrum has the points). The difference of
             cells A and B holds twice one cell's own noise (units, cascode, switch), which
             scales with the 1023 units at full scale. The sum adds four times the bias noise
             that both cells take in phase through the mirror, which scales with the square of
             the units. Above about 15 MHz the sum falls slightly below the difference, and
             the bias noise is taken as zero wherever it does.
"""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402
from measure import beyond_step, crossing, span, step_charge, step_time, window  # noqa: E402,F401
from spicerun import BenchError, netlists  # noqa: E402

MeasureError = measure.MeasureError

# ---------------------------------------------------------------- timing and levels
PERIOD = stimulus.PERIOD_NS * 1e-9
CLOCK_EDGE = stimulus.EDGE_NS * 1e-9
DATA_EDGE = 60e-12
FIRST_RISE = 1e-9
LEAD = 1e-9
WINDOW = 5e-9
SETTLED = 1.5e-9
FULL_SCALE_DROP = 0.1
LEVEL_DROPS = [0.0, FULL_SCALE_DROP]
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
UNITS = dict(netlists.CELLS)
SIZES = list(dict.fromkeys(units for _, units in netlists.CELLS))

# Gate states (AP, AN, BP, BN) before the first falling edge and after each one
ARRAY_STATES = [(1, 1, 0, 0), (0, 0, 1, 1), (1, 1, 0, 0)]
HANDOFFS = ["BP", "AN", "BN", "AP"]

# The sizes run starts on BN and hands the current to AP at a lead edge, which is not measured.
# Started on AP, the first opposite handoff at ss_cold split 0.26 fC between the P and N charges
# of a 32-unit cell with the edge rather than the side, and a lead cycle removed the split.
SIZES_LEAD = ["BN", "AP"]
SIZES_STATES = [tuple(int(switch == name) for switch in SWITCHES) for name in [*SIZES_LEAD, *HANDOFFS]]

FILE = "dynamics.json"
RELTOL = 1e-3
TIME_STEP = 1e-9
MINUTES = {"small_signal": 5, "array": 15, "sizes": 10}


# ---------------------------------------------------------------- measurements
def read_record(path, names):
    """Columns of a wrdata file by name, with an increasing scale of at least two points."""
    columns = measure.read_columns(path, names)
    scale = columns.get("x")
    if scale is None or scale.size < 2 or np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the scale is not an increasing record")
    return columns


# ---------------------------------------------------------------- common deck parts
def rise_time(edge):
    """Start of the clock source's rising edge before falling edge number edge (1, 2, ...)."""
    return FIRST_RISE + (edge - 1) * PERIOD


def fall_time(edge):
    return rise_time(edge) + PERIOD / 2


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


def driven_cell(name, units, outputs, states):
    """A cell with its two drivers, gate wires and unit device, as the macro's top level has them,
    and the initial conditions of its drivers."""
    gates = [f"G{switch}_{name}" for switch in SWITCHES]
    lines = [f"XDRVA_{name} DVDD 0 CLKD CLKDB QAP QAN {gates[0]} {gates[1]} driver",
             f"XDRVB_{name} DVDD 0 CLKD CLKDB QBP QBN {gates[2]} {gates[3]} driver",
             f"XCELL_{name} SRC_{name} VCAS {' '.join(gates)} {outputs} 0 dac_cell units={units}",
             *unit_source(name, f"SRC_{name}", units),
             *(f"XW{gate} {gate} 0 cparasitic c={netlists.GATE_ROUTE_FF}f" for gate in gates)]
    initial = (driver_state(f"xdrva_{name}", gates[:2], [state[:2] for state in states])
               + driver_state(f"xdrvb_{name}", gates[2:], [state[2:] for state in states]))
    return lines, initial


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


# ---------------------------------------------------------------- array
def array_deck(header, netlist, bias):
    body = supplies(bias) + [
        *clock(netlists.CLOCK_ROUTE_FF, netlists.CLOCK_ROUTE_FF),
        *data_sources(ARRAY_STATES),
        f"VDROPP AVDD OUTP {FULL_SCALE_DROP / 2:g}",
        f"VDROPN AVDD OUTN {FULL_SCALE_DROP / 2:g}",
    ]
    states = []
    for name, units in netlists.CELLS:
        cell, initial = driven_cell(name, units, "OUTP OUTN", ARRAY_STATES)
        body += cell
        states += initial
    body += states + [transient_options()]
    vectors = "v(clk) " + " ".join(f"v({gate.lower()})" for gate in netlists.gate_names())
    stop = fall_time(len(ARRAY_STATES) - 1) + SETTLED + 0.2e-9
    control = [f"save {vectors}", f"tran {TIME_STEP:g} {stop:g} 0 {PERIOD / 2:g}", f"wrdata array.dat {vectors}"]
    return deck("qsdac driver array timing", header, netlist, body, control)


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


def rise_times(columns, states, dvdd, name):
    """Gate crossings of DVDD/2 after the falling edge at which each gate rises, from that edge."""
    times = {}
    for edge in range(1, len(states)):
        for index, switch in enumerate(SWITCHES):
            if states[edge][index] and not states[edge - 1][index]:
                node = f"v(g{switch.lower()}_{name.lower()})"
                times[switch] = gate_rise(columns, node, edge, dvdd) - fall_time(edge)
    return times


def array_times(folder, dvdd):
    names = [name for name, _ in netlists.CELLS]
    vectors = ["v(clk)"] + [f"v({gate.lower()})" for gate in netlists.gate_names()]
    columns = read_record(folder / "array.dat", vectors)
    columns["cells"] = names
    check_gates(columns, ARRAY_STATES, dvdd, check_times(len(ARRAY_STATES)))
    cells = [rise_times(columns, ARRAY_STATES, dvdd, name) for name in names]
    if any(set(cell) != set(SWITCHES) for cell in cells):
        raise MeasureError("the array pattern does not raise every gate")
    times = np.array([[cell[switch] for switch in SWITCHES] for cell in cells])
    clock = [crossing(columns["x"], columns["v(clk)"], dvdd / 2, fall_time(edge), fall_time(edge) + SETTLED,
                      rising=False) - fall_time(edge) for edge in range(1, len(ARRAY_STATES))]
    return times, float(np.mean(clock))


# ---------------------------------------------------------------- sizes
def size_name(units):
    return f"SIZE{units}"


def sizes_deck(header, netlist, bias):
    missing = 2 * (len(netlists.CELLS) - len(SIZES))
    clkd, clkdb = (netlists.CLOCK_ROUTE_FF + missing * load for load in CLOCK_LOAD_PER_DRIVER_FF)
    body = [*supplies(bias), *clock(clkd, clkdb), *data_sources(SIZES_STATES),
            "VDROPP AVDD OUTP 0", f"VDROPN AVDD OUTN {FULL_SCALE_DROP:g}"]
    states = []
    for units in SIZES:
        name = size_name(units)
        cell, initial = driven_cell(name, units, f"P_{name} N_{name}", SIZES_STATES)
        body += cell + [f"VP_{name} OUTP P_{name} 0", f"VN_{name} OUTN N_{name} 0"]
        for side in "PN":
            body += integrator(f"V{side}_{name}", f"Q{side}_{name}")
            states.append(f".ic v(Q{side}_{name})=0")
        states += initial
    body += states + [transient_options()]
    vectors = " ".join(size_vectors())
    stop = fall_time(len(SIZES_STATES) - 1) - LEAD + WINDOW + 0.2e-9
    transient = f"tran {TIME_STEP:g} {stop:g} 0 {PERIOD / 2:g}"
    control = [f"save {vectors}", transient, f"wrdata sizes_p_high.dat {vectors}",
               f"alter vdropp dc = {FULL_SCALE_DROP:g}", "alter vdropn dc = 0", transient,
               f"wrdata sizes_p_low.dat {vectors}"]
    return deck("qsdac handoffs of one cell of each size", header, netlist, body, control)


def integrator(source, node):
    """The running integral of the current through source, as the voltage of node times INTEGRATOR_F.

    The charges come from these rather than from the written current samples. At reltol 1e-3
    the gate feedthrough lobes of about 17 fC were too coarsely sampled for a trapezoid sum, which
    read the same-side charge of a 32-unit cell as -0.28 fC against about 0 at 10 ps steps. The
    capacitor is integrated with the simulator's own formula, so the charge is conserved. The
    resistor is there for the operating point only.
    """
    return [f"F{node} 0 {node} {source} 1", f"C{node} {node} 0 {INTEGRATOR_F:g}", f"R{node} {node} 0 1e15"]


def size_vectors():
    names = []
    for units in SIZES:
        name = size_name(units).lower()
        names += [f"v(g{switch.lower()}_{name})" for switch in SWITCHES] + [f"i(vp_{name})", f"i(vn_{name})"]
        names += [f"v(qp_{name})", f"v(qn_{name})"]
    return names


def output_span(columns, output, name, start, end, sign=1):
    """span() of the current into one output of a size, or of sign times P less N for output "pn"."""
    current = {side: columns[f"i(v{side}_{name})"] for side in "pn"}
    charge = {side: columns[f"v(q{side}_{name})"] * INTEGRATOR_F for side in "pn"}
    if output == "pn":
        return span(columns["x"], sign * (current["p"] - current["n"]), start, end,
                    sign * (charge["p"] - charge["n"]))
    return span(columns["x"], current[output], start, end, charge[output])


def handoff_windows():
    """Edge, entering switch, previous switch and window of each measured falling edge of the
    sizes run, which follow the lead edge."""
    previous = [SIZES_LEAD[-1], *HANDOFFS[:-1]]
    return [(edge, entering, leaving, fall_time(edge) - LEAD, fall_time(edge) - LEAD + WINDOW)
            for edge, (entering, leaving) in enumerate(zip(HANDOFFS, previous), start=len(SIZES_LEAD))]


def gate_rise(columns, gate, edge, dvdd):
    start = fall_time(edge)
    return crossing(columns["x"], columns[gate], dvdd / 2, start, start + SETTLED)


def size_offsets(records, dvdd):
    """Per size, the mean time from the entering gate's DVDD/2 crossing to the centroid of the
    differential current step, over the opposite-side transitions of both runs."""
    offsets = {}
    for units in SIZES:
        name = size_name(units).lower()
        spans = []
        for columns in records.values():
            for edge, entering, leaving, start, end in handoff_windows():
                if entering[1] == leaving[1]:
                    continue
                sign = 1 if entering[1] == "P" else -1
                gate = gate_rise(columns, f"v(g{entering.lower()}_{name})", edge, dvdd)
                spans.append(step_time(*output_span(columns, "pn", name, start, end, sign), start, end) - gate)
        offsets[units] = float(np.mean(spans))
    return offsets


def size_charges(records, offsets, dvdd):
    """Charges per size and kind as [switch][level], every switch of a side taking that side's value.

    Kinds same and opposite hold the charge into the output the cell ends on less that into the
    other output, and other_same and other_opposite the charge into the other output alone.
    """
    kinds = ("same", "opposite", "other_same", "other_opposite")
    charges = {units: {kind: np.full((len(SWITCHES), len(LEVEL_DROPS)), np.nan) for kind in kinds} for units in SIZES}
    for run, columns in records.items():
        for units in SIZES:
            name = size_name(units).lower()
            for edge, entering, leaving, start, end in handoff_windows():
                side, other = entering[1].lower(), "n" if entering[1] == "P" else "p"
                kind = "same" if entering[1] == leaving[1] else "opposite"
                ending = output_span(columns, side, name, start, end)
                if kind == "opposite" and not abs(ending[1]) < 0.1 * abs(ending[2]):
                    raise MeasureError(f"{size_name(units)} did not hand its current into {entering} at "
                                       f"edge {edge} ({ending[1]:.3g} A to {ending[2]:.3g} A)")
                step = gate_rise(columns, f"v(g{entering.lower()}_{name})", edge, dvdd) + offsets[units]
                level = 0 if (side == "p") == (run == "p_high") else 1
                switches = [index for index, switch in enumerate(SWITCHES) if switch[1] == entering[1]]
                into_other = beyond_step(*output_span(columns, other, name, start, end), start, end, step)
                into_ending = beyond_step(*ending, start, end, step)
                for target, value in ((kind, into_ending - into_other), (f"other_{kind}", into_other)):
                    if not np.all(np.isnan(charges[units][target][switches, level])):
                        raise MeasureError(f"the handoff pattern repeats a {target} transition of size {units}")
                    charges[units][target][switches, level] = value
    for units, values in charges.items():
        for kind, table in values.items():
            if np.any(np.isnan(table)):
                raise MeasureError(f"the handoff pattern left {kind} charges of size {units} unmeasured")
    return charges


def sizes_figures(folder, dvdd):
    records = {}
    for run in ("p_high", "p_low"):
        columns = read_record(folder / f"sizes_{run}.dat", size_vectors())
        columns["cells"] = [size_name(units) for units in SIZES]
        check_gates(columns, SIZES_STATES, dvdd, check_times(len(SIZES_STATES)))
        records[run] = columns
    offsets = size_offsets(records, dvdd)
    return offsets, size_charges(records, offsets, dvdd)


# ---------------------------------------------------------------- bench
def run(folder, header, netlist, dvdd):
    """Runs the three decks in folder, writes dynamics.json there and returns its contents.

    header is the text of the corner's header and netlist the path of the cells' netlist.
    """
    folder = Path(folder)
    iref = spicerun.reference_current()

    # noise, capacitance and bias
    spicerun.simulate(folder, "small_signal", small_signal_deck(header, netlist, iref), MINUTES["small_signal"])
    bias, c_out, noise = small_signal_figures(folder)

    # charges and offsets per size
    spicerun.simulate(folder, "sizes", sizes_deck(header, netlist, bias), MINUTES["sizes"])
    offsets, charges = sizes_figures(folder, dvdd)

    # driver timing
    spicerun.simulate(folder, "array", array_deck(header, netlist, bias), MINUTES["array"])
    rises, clock = array_times(folder, dvdd)

    # per cell
    names = [name for name, _ in netlists.CELLS]
    moved = rises + np.array([[offsets[UNITS[name]]] * len(SWITCHES) for name in names])
    per_cell = {kind: [charges[UNITS[name]][kind].tolist() for name in names]
                for kind in ("same", "opposite", "other_same", "other_opposite")}
    vdd = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", header)
    if not vdd:
        raise BenchError("the header sets no vdd")
    result = {
        "bench": "dynamics",
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "cells": names,
        "units": [UNITS[name] for name in names],
        "switches": SWITCHES,
        "skew_s": (moved - moved.mean()).tolist(),
        "delay_s": float(moved.mean() - clock),
        "charge_same_c": per_cell["same"],
        "charge_opposite_c": per_cell["opposite"],
        "charge_other_same_c": per_cell["other_same"],
        "charge_other_opposite_c": per_cell["other_opposite"],
        "level_v": [round(float(vdd[1]) - drop, 9) for drop in LEVEL_DROPS],
        "charge_source": "per size: one cell of each size with its own two drivers and its own mismatch draws; "
                         "every cell of a size takes that size's charges",
        "skew_source": "array run: every driver with the clock buffer, drawing their own mismatch for the "
                       "sample; offset_s per size from the sizes run",
        "offset_s": {str(units): offsets[units] for units in SIZES},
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
    return {
        "skew_sigma_ps": float(skew.std() * 1e12),
        "skew_range_ps": float(np.ptp(skew) * 1e12),
        "pair_skew_max_ps": float(pair.max() * 1e12),
        "delay_ps": result["delay_s"] * 1e12,
        "charge_same_min_fc": float(same.min() * 1e15),
        "charge_same_max_fc": float(same.max() * 1e15),
        "charge_opposite_min_fc": float(opposite.min() * 1e15),
        "charge_opposite_max_fc": float(opposite.max() * 1e15),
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
