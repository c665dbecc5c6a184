#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cs_array.py  draws the MSB current-source array
# ---------------------------------------------------------------------------
import json
import re
import sys
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from floorplan import CELLS, RING, SIDE, placement  # noqa: E402

UNIT_GDS = ROOT / "build" / "layout" / "cs_unit_nmos.gds"
UNIT_NAME = "cs_unit_nmos"
SCHEMATIC = ROOT / "spice" / "cs_array.spice"
OUTPUT = ROOT / "build" / "layout" / "cs_array.gds"
PROFILE = ROOT / "build" / "layout" / "cs_array_vss.json"

# ---------------------------------------------------------------- layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TEXT = {METAL3: (30, 25), METAL5: (67, 25)}

# ---------------------------------------------------------------- floor plan (um)
COLUMN_PITCH = 4.0
PAIR_PITCH = 4.8            # two mirrored rows about one tie row
DEVICE_WIDTH = 3.18
DEVICE_HEIGHT = 1.2
VIA = 0.19

TIE_OFFSET = -0.6           # tie row centre below the upright row's Activ
STRAP_WIDTH = 0.4           # Metal1 VSS strap over the tie
STACK_OFFSET = 0.15         # VSS via stack, over the source strip
STACK_PITCH = 0.44          # two vias a level

TRACK_SLOTS = (1.0, 1.9, 2.8)
TRACK_WIDTH = 0.24
DRAIN_LINE = (0.45, 0.75)   # Metal2, upright row
GATE_LINE = (1.33, 1.73)    # Metal2 VBN, upright row

M4_WIDTH = 1.0
M5_WIDTH = 1.6
RING_WIDTH = 1.5
CHANNEL_PITCH = 0.8
CHANNEL_WIDTH = 0.3

# ---------------------------------------------------------------- VSS estimate
# Sheet and via resistances are the typical ones of $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf
# (RPSQ of Metal1, Metal4 and Metal5, RPV of Via1 to Via4).
SHEET_METAL1 = 0.110
SHEET_METAL4 = 0.088
SHEET_METAL5 = 0.088
VIA_OHMS = 9.0
UNIT_CURRENT = 3.91e-6
DROP_LIMIT_MV = 0.25


def fail(message):
    sys.exit(f"cs_array.py: {message}")


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y):
    rectangle(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def via_pair(cell, layer, x, y):
    for dx in (-STACK_PITCH / 2, STACK_PITCH / 2):
        via(cell, layer, x + dx, y)


# ---------------------------------------------------------------- inputs

def schematic_ports():
    if not SCHEMATIC.exists():
        fail(f"schematic {SCHEMATIC.relative_to(ROOT)} is missing (run make netlists)")
    match = re.search(r"^\.subckt\s+cs_array\s+(.+)$", SCHEMATIC.read_text(), re.MULTILINE)
    if not match:
        fail(f"no .subckt cs_array line in {SCHEMATIC.relative_to(ROOT)}")
    return match.group(1).split()


def array_nets():
    """Net of every position, dummy ring included, after checking the floor plan."""
    nets = placement()
    expected = {(row, column) for row in range(SIDE) for column in range(SIDE)}
    if set(nets) != expected:
        fail(f"placement() gives {len(nets)} positions, not the {SIDE} x {SIDE} core")
    counts = {}
    for name in nets.values():
        counts[name] = counts.get(name, 0) + 1
    for name, units in CELLS:
        if counts.get(name) != units:
            fail(f"placement() gives {counts.get(name, 0)} units of {name}, not {units}")
    extra = set(counts) - {name for name, _ in CELLS} - {"DUMMY"}
    if extra:
        fail(f"placement() names unknown nets {sorted(extra)}")
    full = {}
    for row in range(-RING, SIDE + RING):
        for column in range(-RING, SIDE + RING):
            full[(row, column)] = nets.get((row, column), "DUMMY")
    return full


def load_unit(library):
    if not UNIT_GDS.exists():
        fail(f"{UNIT_GDS.relative_to(ROOT)} is missing; make it with layout/unit_pcell.py (make layout)")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(UNIT_GDS)).cells}
    if UNIT_NAME not in cells:
        fail(f"{UNIT_GDS.relative_to(ROOT)} holds no cell {UNIT_NAME}")
    (x0, y0), (x1, y1) = cells[UNIT_NAME].bounding_box()
    if abs(x1 - x0 - DEVICE_WIDTH) > 1e-3 or abs(y0 + 0.18) > 1e-3:
        fail(f"{UNIT_NAME} spans {x1 - x0:.3f} um, not the {DEVICE_WIDTH} um device this script was drawn for")
    library.add(cells[UNIT_NAME])
    return cells[UNIT_NAME]


# ---------------------------------------------------------------- geometry

def column_x(column):
    return column * COLUMN_PITCH


def pair_of(row):
    return (row + RING) // 2


def pair_y(pair):
    return pair * PAIR_PITCH


def upright(row):
    return (row + RING) % 2 == 1


def row_span(row, low, high):
    """Absolute y span of a band given in upright-row coordinates."""
    base = pair_y(pair_of(row))
    if upright(row):
        return base + low, base + high
    return base - DEVICE_HEIGHT - high, base - DEVICE_HEIGHT - low


def tie_y(pair):
    return pair_y(pair) + TIE_OFFSET


def unit_cell(device):
    cell = gdstk.Cell("cs_unit")
    cell.add(gdstk.Reference(device))

    # gate head and VBN via
    rectangle(cell, GATPOLY, 0.34, 1.2, 2.84, 1.68)
    for x in (1.0, 2.2):
        rectangle(cell, CONT, x - 0.08, 1.45, x + 0.08, 1.61)
    rectangle(cell, METAL1, 0.72, 1.40, 2.48, 1.66)
    via(cell, VIA1, 1.59, 1.53)

    # source strip down to the tie row
    rectangle(cell, METAL1, 0.07, TIE_OFFSET + STRAP_WIDTH / 2, 0.23, 0.0)

    # drain via
    rectangle(cell, METAL1, 2.88, 0.45, 3.18, 0.75)
    via(cell, VIA1, 3.03, sum(DRAIN_LINE) / 2)
    return cell


# ---------------------------------------------------------------- drain tracks

def runs_of(nets):
    """Runs of equal nets in each row, split at the array's vertical centre line."""
    halves = [(-RING, SIDE // 2 - 1), (SIDE // 2, SIDE - 1 + RING)]
    runs = []
    for row in range(-RING, SIDE + RING):
        for first, last in halves:
            start = first
            for column in range(first, last + 1):
                if column == last or nets[(row, column + 1)] != nets[(row, start)]:
                    runs.append((nets[(row, start)], row, start, column))
                    start = column + 1
    return runs


def assign_tracks(runs):
    """One Metal3 track for each cluster of runs that a single column can serve."""
    by_half = {}
    for run in runs:
        half = 0 if run[2] < SIDE // 2 else 1
        by_half.setdefault((half, run[0]), []).append(run)

    demands = []
    for (half, net), group in by_half.items():
        group.sort(key=lambda run: run[3])
        cluster = []
        for run in group + [None]:
            if run is None or (cluster and run[2] > cluster[0][3]):
                low = max(member[2] for member in cluster)
                demands.append((cluster[0][3], -low, half, net, cluster))
                cluster = []
            if run is not None:
                cluster.append(run)

    # Each half fills from the centre line outward, so that a net's two tracks lie close together.
    taken = set()
    track_of_run = {}
    tracks = []
    left = sorted((demand for demand in demands if demand[2] == 0), key=lambda demand: (demand[1], -demand[0]))
    right = sorted((demand for demand in demands if demand[2] == 1), key=lambda demand: demand[:2])
    for high, negative_low, half, net, cluster in left + right:
        free = [(column, slot) for column in range(-negative_low, high + 1) for slot in range(len(TRACK_SLOTS))
                if (column, slot) not in taken]
        if not free:
            fail(f"no free track for {net} over columns {-negative_low} to {high}; the floor plan is too dense here")
        choice = free[-1] if half == 0 else free[0]
        taken.add(choice)
        x = column_x(choice[0]) + TRACK_SLOTS[choice[1]]
        tracks.append((net, x))
        for run in cluster:
            track_of_run[run] = x
    return tracks, track_of_run


# ---------------------------------------------------------------- VSS drop

def vss_drop(nets, extent):
    """Source voltages of every unit over the VSS grid, the ring at 0 V; returns (drop in mV, worst pair)."""
    pairs = pair_of(SIDE - 1 + RING) + 1
    columns = list(range(-RING, SIDE + RING))
    layers = 3
    size = layers * pairs * len(columns)

    def node(layer, pair, index):
        return (layer * pairs + pair) * len(columns) + index

    conductance = np.zeros((size, size))
    to_ring = np.zeros(size)

    def resistor(a, b, ohms):
        conductance[a, a] += 1 / ohms
        conductance[b, b] += 1 / ohms
        conductance[a, b] -= 1 / ohms
        conductance[b, a] -= 1 / ohms

    bottom, top, left, right = extent
    stack = 3 * VIA_OHMS / 2
    for pair in range(pairs):
        for index, column in enumerate(columns):
            strap, mesh4, mesh5 = (node(layer, pair, index) for layer in range(layers))
            resistor(strap, mesh4, stack)
            resistor(mesh4, mesh5, VIA_OHMS / 2)
            if index + 1 < len(columns):
                resistor(strap, node(0, pair, index + 1), SHEET_METAL1 * COLUMN_PITCH / STRAP_WIDTH)
                resistor(mesh5, node(2, pair, index + 1), SHEET_METAL5 * COLUMN_PITCH / M5_WIDTH)
            if pair + 1 < pairs:
                resistor(mesh4, node(1, pair + 1, index), SHEET_METAL4 * PAIR_PITCH / M4_WIDTH)
            if pair == 0:
                to_ring[mesh4] += M4_WIDTH / (SHEET_METAL4 * (tie_y(pair) - bottom))
            if pair == pairs - 1:
                to_ring[mesh4] += M4_WIDTH / (SHEET_METAL4 * (top - tie_y(pair)))
            x = column_x(column) + STACK_OFFSET
            if index == 0:
                to_ring[mesh5] += M5_WIDTH / (SHEET_METAL5 * (x - left))
            if index == len(columns) - 1:
                to_ring[mesh5] += M5_WIDTH / (SHEET_METAL5 * (right - x))
    conductance[np.diag_indices(size)] += to_ring

    current = np.zeros(size)
    units = []
    for (row, column), net in nets.items():
        position = node(0, pair_of(row), columns.index(column))
        if net != "DUMMY":
            current[position] += UNIT_CURRENT
            units.append(((row, column), position))
    voltage = np.linalg.solve(conductance, current)
    high = max(units, key=lambda unit: voltage[unit[1]])
    low = min(units, key=lambda unit: voltage[unit[1]])
    sources = {place: float(voltage[position]) for place, position in units}
    return (voltage[high[1]] - voltage[low[1]]) * 1e3, high[0], low[0], current.sum(), sources


def write_profile(nets, sources):
    """Mean source voltage of each cell's units at full scale, for the model's gradient term."""
    cells = {}
    for place, volts in sources.items():
        cells.setdefault(nets[place], []).append(volts)
    missing = [name for name, _ in CELLS if name not in cells]
    if missing:
        fail(f"no units of cells {missing} in the VSS profile")
    data = {"generated": "layout/cs_array.py (make layout); VSS grid estimate at full scale, volts",
            "unit_current_a": UNIT_CURRENT,
            "cells": {name: float(np.mean(cells[name])) for name, _ in CELLS}}
    PROFILE.write_text(json.dumps(data, indent=1) + "\n")


# ---------------------------------------------------------------- top cell

def main():
    ports = schematic_ports()
    nets = array_nets()
    library = gdstk.Library("cs_array", unit=1e-6, precision=1e-9)
    device = load_unit(library)
    unit = unit_cell(device)
    library.add(unit)
    top = gdstk.Cell("cs_array")
    library.add(top)

    rows = range(-RING, SIDE + RING)
    columns = range(-RING, SIDE + RING)
    pairs = range(pair_of(SIDE - 1 + RING) + 1)
    x_first = column_x(columns[0])
    x_last = column_x(columns[-1]) + DEVICE_WIDTH

    # units
    for row in rows:
        base = pair_y(pair_of(row))
        for column in columns:
            if upright(row):
                top.add(gdstk.Reference(unit, (column_x(column), base)))
            else:
                top.add(gdstk.Reference(unit, (column_x(column), base - DEVICE_HEIGHT), x_reflection=True))

    # tie rows and VSS straps
    for pair in pairs:
        y = tie_y(pair)
        rectangle(top, ACTIV, x_first - 0.3, y - 0.15, x_last + 0.3, y + 0.15)
        rectangle(top, PSD, x_first - 0.4, y - 0.25, x_last + 0.4, y + 0.25)
        rectangle(top, METAL1, x_first - 0.3, y - STRAP_WIDTH / 2, x_last + 0.3, y + STRAP_WIDTH / 2)
        for column in columns:
            for offset in (0.6, 1.6, 2.6, 3.6):
                x = column_x(column) + offset
                if x + 0.08 < x_last + 0.23:
                    rectangle(top, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            x = column_x(column) + STACK_OFFSET
            for layer in (VIA1, VIA2, VIA3, VIA4):
                via_pair(top, layer, x, y)
            for layer in (METAL2, METAL3):
                rectangle(top, layer, x - 0.4, y - 0.25, x + 0.4, y + 0.25)

    # VBN lines and straps
    vbn_left = x_first - 1.0
    vbn_right = x_last + 0.8
    gate_lines = []
    for row in rows:
        low, high = row_span(row, *GATE_LINE)
        if upright(row) and row + 1 in rows:
            high = row_span(row + 1, *GATE_LINE)[1]
        elif not upright(row) and row - 1 in rows:
            continue
        rectangle(top, METAL2, vbn_left - 0.5, low, vbn_right + 0.5, high)
        gate_lines.append((low + high) / 2)

    # drain lines and tracks
    runs = runs_of(nets)
    tracks, track_of_run = assign_tracks(runs)
    for run in runs:
        net, row, first, last = run
        low, high = row_span(row, *DRAIN_LINE)
        rectangle(top, METAL2, column_x(first) + 0.7, low, column_x(last) + 3.35, high)
        via(top, VIA2, track_of_run[run], (low + high) / 2)
    track_bottom = min(row_span(row, *DRAIN_LINE)[0] for row in rows) - 0.1

    # VSS mesh and ring
    ring_bottom = min(row_span(row, *GATE_LINE)[0] for row in rows) - 0.6
    ring_top = max(row_span(row, *GATE_LINE)[1] for row in rows) + 0.8
    ring_left = vbn_left - 0.9
    ring_right = vbn_right + 0.9
    outer = (ring_left - RING_WIDTH, ring_bottom - RING_WIDTH, ring_right + RING_WIDTH, ring_top + RING_WIDTH)
    for layer in (METAL4, METAL5):
        rectangle(top, layer, outer[0], outer[1], ring_left, outer[3])
        rectangle(top, layer, ring_right, outer[1], outer[2], outer[3])
        rectangle(top, layer, outer[0], outer[1], outer[2], ring_bottom)
        rectangle(top, layer, outer[0], ring_top, outer[2], outer[3])
    for x in np.arange(outer[0] + 0.4, outer[2] - 0.3, 1.0):
        for y in (ring_bottom - RING_WIDTH / 2, ring_top + RING_WIDTH / 2):
            via(top, VIA4, x, y)
    for y in np.arange(ring_bottom + 0.4, ring_top - 0.3, 1.0):
        for x in (ring_left - RING_WIDTH / 2, ring_right + RING_WIDTH / 2):
            via(top, VIA4, x, y)
    for column in columns:
        x = column_x(column) + STACK_OFFSET
        rectangle(top, METAL4, x - M4_WIDTH / 2, ring_bottom, x + M4_WIDTH / 2, ring_top)
    for pair in pairs:
        y = tie_y(pair)
        rectangle(top, METAL5, ring_left, y - M5_WIDTH / 2, ring_right, y + M5_WIDTH / 2)

    # channel above the ring: a Metal2 line a net joins its tracks
    names = [name for name, _ in CELLS] + ["DUMMY"]
    channel = outer[3] + 1.0
    line_of = {}
    for index, name in enumerate(names):
        y = channel + index * CHANNEL_PITCH
        own = [x for net, x in tracks if net == name]
        rectangle(top, METAL2, min(own) - 0.3, y, max(own) + 0.3, y + CHANNEL_WIDTH)
        line_of[name] = y + CHANNEL_WIDTH / 2
    edge = channel + len(names) * CHANNEL_PITCH + 1.0
    for net, x in tracks:
        rectangle(top, METAL3, x - TRACK_WIDTH / 2, track_bottom, x + TRACK_WIDTH / 2, edge)
        via(top, VIA2, x, line_of[net])
    for x in (vbn_left, vbn_right):
        rectangle(top, METAL3, x - 0.4, min(gate_lines) - 0.4, x + 0.4, edge)
        for y in gate_lines:
            via_pair(top, VIA2, x, y)

    # port labels
    labelled = {}
    for net, x in tracks:
        labelled.setdefault(net, (METAL3, x, edge - 0.3))
    labelled["VBN"] = (METAL3, vbn_left, edge - 0.3)
    labelled["VSS"] = (METAL5, outer[0] + RING_WIDTH / 2, (outer[1] + outer[3]) / 2)
    missing = [port for port in ports if port not in labelled]
    if missing:
        fail(f"no shape to label for ports {missing}")
    for port in ports:
        layer, x, y = labelled[port]
        top.add(gdstk.Label(port, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
    for x, y in ((outer[2] - RING_WIDTH / 2, (outer[1] + outer[3]) / 2),
                 ((outer[0] + outer[2]) / 2, outer[1] + RING_WIDTH / 2),
                 ((outer[0] + outer[2]) / 2, outer[3] - RING_WIDTH / 2)):
        top.add(gdstk.Label("VSS", (x, y), layer=TEXT[METAL5][0], texttype=TEXT[METAL5][1]))

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"cs_array.py: wrote {OUTPUT.relative_to(ROOT)}, {x1 - x0:.2f} x {y1 - y0:.2f} um, "
          f"pitch {COLUMN_PITCH} x {PAIR_PITCH / 2} um, {len(tracks)} drain tracks")

    # VSS drop
    drop, high, low, total, sources = vss_drop(nets, (ring_bottom, ring_top, ring_left, ring_right))
    write_profile(nets, sources)
    print(f"cs_array.py: VSS at {total * 1e3:.2f} mA: worst source difference {drop:.4f} mV, "
          f"between unit (row {high[0]}, column {high[1]}) and unit (row {low[0]}, column {low[1]})")
    if drop > DROP_LIMIT_MV:
        fail(f"VSS drop {drop:.4f} mV exceeds {DROP_LIMIT_MV} mV; widen the mesh")


if __name__ == "__main__":
    main()
