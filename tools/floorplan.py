#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# floorplan.py  unit positions of the MSB current-source array
# ---------------------------------------------------------------------------
"""Net of every unit in the 32 x 32 core, shared by the netlist generator and the layout script."""

# ---------------------------------------------------------------- floor plan
SIDE = 32
QUADRANT = 16
GROUP = 8
UNARY = 31
BINARY = 5
UNITS_PER_UNARY = 32
RING = 1

CELLS = [(f"U{t}", 32) for t in range(1, UNARY + 1)] + [(f"L{j}", 1 << j) for j in range(BINARY)]


def group_order():
    """Group slots of one quadrant (16 x 16 units, 32 groups of 8), nearest the array centre first.

    A group is 8 adjacent units in one row. The quadrant drawn here is the lower left one, so its
    array-centre corner is the top right; the other quadrants mirror it about the centre lines.
    """
    slots = [(row, half) for row in range(QUADRANT) for half in range(2)]
    return sorted(slots, key=lambda slot: ((QUADRANT - 1 - slot[0]) ** 2 + (1 - slot[1]) ** 2, slot))


def placement():
    """Net of every unit position (row, column) in the 32 x 32 core.

    Unary cell U1 takes the group slot nearest the centre in each quadrant, U2 the next, and so on,
    so the thermometer order runs from the centre outward and every cell has four groups at mirror
    positions. The last slot of each quadrant holds the binary cells: 4 units of L4 in a row, 2 of L3,
    1 of L2, and L0, L1 or the spare unit, so that each binary cell has a quarter of its units in each
    quadrant where it can.
    """
    order = group_order()
    nets = {}
    binary_slot = order[UNARY]
    binary_rows = [
        ["L4", "L4", "L4", "L4", "L3", "L3", "L2", "L1"],
        ["L4", "L4", "L4", "L4", "L3", "L3", "L2", "L0"],
        ["L4", "L4", "L4", "L4", "L3", "L3", "L2", "L1"],
        ["L4", "L4", "L4", "L4", "L3", "L3", "L2", "DUMMY"],
    ]
    for quadrant, (flip_row, flip_column) in enumerate([(False, False), (False, True), (True, False), (True, True)]):
        for index, (row, half) in enumerate(order[:UNARY + 1]):
            names = [f"U{index + 1}"] * GROUP if index < UNARY else binary_rows[quadrant]
            for offset, name in enumerate(names):
                column = half * GROUP + offset
                r = SIDE - 1 - row if flip_row else row
                c = SIDE - 1 - column if flip_column else column
                nets[(r, c)] = name
    assert binary_slot in order
    return nets


def check_counts(nets):
    counts = {}
    for name in nets.values():
        counts[name] = counts.get(name, 0) + 1
    for name, units in CELLS:
        assert counts.get(name) == units, (name, counts.get(name), units)
    assert counts.get("DUMMY") == 1


