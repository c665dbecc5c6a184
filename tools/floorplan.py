#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# floorplan.py  unit positions of the MSB current-source array
# ---------------------------------------------------------------------------
import sys
import time

# ---------------------------------------------------------------- floor plan
SIDE = 32
QUADRANT = 16
GROUP = 8
UNARY = 31
BINARY = 5
UNITS_PER_UNARY = 32
RING = 1
CODES = (UNARY + 1) << BINARY

CELLS = [(f"U{t}", 32) for t in range(1, UNARY + 1)] + [(f"L{j}", 1 << j) for j in range(BINARY)]
SPARE = "DUMMY"

# Mirror of the lower left quadrant into each quadrant: (flip rows, flip columns)
QUADRANTS = [(False, False), (False, True), (True, False), (True, True)]

# Group slots (row, half) of the lower left quadrant. Half 0 holds columns 0 to 7 and half 1
# columns 8 to 15, so slot (15, 1) touches the array centre.
SLOTS = [(row, half) for row in range(QUADRANT) for half in range(2)]
BINARY_SLOT = (QUADRANT - 1, 1)

# Binary cells in the centre slot, one row of 8 units a quadrant. The last unit of each row is
# one of the four centre units: L1 takes two on one diagonal, L0 and the spare unit the other
# two. L1 is then point-symmetric, and L0 sits half a pitch off centre in x and y, where every
# gradient is smallest.
BINARY_ROWS = [
    ["L4", "L4", "L4", "L4", "L3", "L3", "L2", "L1"],
    ["L4", "L4", "L4", "L4", "L3", "L3", "L2", "L0"],
    ["L4", "L4", "L4", "L4", "L3", "L3", "L2", SPARE],
    ["L4", "L4", "L4", "L4", "L3", "L3", "L2", "L1"],
]

# Switching order of the unary groups, U1 first, as slots of the lower left quadrant.
# search_order() gives this table; make gradients fails if they differ.
SWITCHING_ORDER = [
    (3, 0),  (14, 1), (2, 0),  (10, 1), (5, 0),  (8, 1),  (6, 0),  (6, 1),
    (7, 0),  (7, 1),  (8, 0),  (4, 1),  (9, 0),  (5, 1),  (4, 0),  (9, 1),
    (10, 0), (2, 1),  (13, 0), (1, 1),  (12, 0), (11, 1), (0, 0),  (12, 1),
    (11, 0), (3, 1),  (14, 0), (0, 1),  (15, 0), (13, 1), (1, 0),
]


def slot_units(slot, quadrant):
    """Core positions (row, column) of one group slot mirrored into a quadrant."""
    row, half = slot
    flip_row, flip_column = QUADRANTS[quadrant]
    for offset in range(GROUP):
        column = half * GROUP + offset
        yield (SIDE - 1 - row if flip_row else row, SIDE - 1 - column if flip_column else column)


def placement(order=None):
    """Net of every unit position (row, column) in the 32 x 32 core.

    Unary cell U<n> takes slot n of the switching order in each quadrant, so every unary cell
    has four groups of 8 at mirror positions about the array centre and linear gradients cancel.
    The order comes from search_order(), which keeps the INL of quadratic gradients in x, in y
    and radially small at once. The binary cells share the slot at the array centre.
    """
    order = SWITCHING_ORDER if order is None else order
    units = []
    for quadrant in range(len(QUADRANTS)):
        for index, slot in enumerate(order):
            units += [(position, f"U{index + 1}") for position in slot_units(slot, quadrant)]
        units += list(zip(slot_units(BINARY_SLOT, quadrant), BINARY_ROWS[quadrant]))
    return check_counts(units)


def check_counts(nets):
    """Checks a placement (a dict or a list of (position, net) pairs) and returns it as a dict.

    Raises ValueError naming the first position or cell that is wrong.
    """
    pairs = list(nets.items()) if isinstance(nets, dict) else list(nets)
    expected = dict(CELLS)
    expected[SPARE] = 1

    placed = {}
    for (row, column), name in pairs:
        if not (0 <= row < SIDE and 0 <= column < SIDE):
            raise ValueError(f"position ({row}, {column}) of {name} lies outside the {SIDE} x {SIDE} core")
        if (row, column) in placed:
            raise ValueError(f"position ({row}, {column}) is placed twice ({placed[(row, column)]} and {name})")
        if name not in expected:
            raise ValueError(f"position ({row}, {column}) holds unknown net {name}")
        placed[(row, column)] = name

    for row in range(SIDE):
        for column in range(SIDE):
            if (row, column) not in placed:
                raise ValueError(f"position ({row}, {column}) holds no unit")

    counts = {name: 0 for name in expected}
    for name in placed.values():
        counts[name] += 1
    for name, units in expected.items():
        if counts[name] != units:
            raise ValueError(f"cell {name} has {counts[name]} units, expected {units}")
    return placed


# ---------------------------------------------------------------- gradient profiles
# Unit offsets are in pitches from the array centre, and HALF reaches the outermost unit
# centres. The radial profile reaches 1 % at the corner units, which makes it the mean of the
# two quadratic ones and gives the radial figures of the architecture plan, section 5. With
# 1 % at the edge midpoints instead, every radial INL doubles.
HALF = (SIDE - 1) / 2
LINEAR_LIMIT = 0.05
QUADRATIC_LIMIT = 0.25


def linear_x(x, y):
    return 0.01 * x / (2 * HALF)


def linear_y(x, y):
    return 0.01 * y / (2 * HALF)


def quadratic_x(x, y):
    return 0.01 * (x / HALF) ** 2


def quadratic_y(x, y):
    return 0.01 * (y / HALF) ** 2


def radial(x, y):
    return 0.01 * (x * x + y * y) / (2 * HALF * HALF)


PROFILES = [
    ("linear x 1 %",    linear_x,    LINEAR_LIMIT),
    ("linear y 1 %",    linear_y,    LINEAR_LIMIT),
    ("quadratic x 1 %", quadratic_x, QUADRATIC_LIMIT),
    ("quadratic y 1 %", quadratic_y, QUADRATIC_LIMIT),
    ("radial 1 %",      radial,      QUADRATIC_LIMIT),
]
QUADRATIC_PROFILES = [quadratic_x, quadratic_y, radial]


# ---------------------------------------------------------------- linearity
def unit_error(profile, position):
    row, column = position
    return profile(column - HALF, row - HALF)


def cell_weights(nets, profile):
    """Current of every cell in units, each unit carrying 1 + e(x, y)."""
    weights = {name: 0.0 for name, _ in CELLS}
    for position, name in nets.items():
        if name in weights:
            weights[name] += 1 + unit_error(profile, position)
    return weights


def levels(weights):
    """Output of every code: U1 to U<code >> 5> plus the binary bits."""
    thermometer = [0.0]
    for t in range(1, UNARY + 1):
        thermometer.append(thermometer[-1] + weights[f"U{t}"])
    binary = [sum(weights[f"L{j}"] for j in range(BINARY) if code >> j & 1) for code in range(1 << BINARY)]
    return [thermometer[code >> BINARY] + binary[code & ((1 << BINARY) - 1)] for code in range(CODES)]


def linearity(outputs):
    """Endpoint INL and DNL, each as the largest magnitude in LSB."""
    lsb = (outputs[-1] - outputs[0]) / (len(outputs) - 1)
    inl = [(level - outputs[0]) / lsb - code for code, level in enumerate(outputs)]
    dnl = [inl[code + 1] - inl[code] for code in range(len(inl) - 1)]
    return max(abs(value) for value in inl), max(abs(value) for value in dnl)


def gradient_table(nets):
    """(profile, INL, DNL, limit, met) for every profile."""
    rows = []
    for name, profile, limit in PROFILES:
        inl, dnl = linearity(levels(cell_weights(nets, profile)))
        rows.append((name, inl, dnl, limit, inl <= limit))
    return rows


# ---------------------------------------------------------------- switching order search
class OrderCost:
    """Peak INL of the quadratic profiles for a unary order, from slot sums alone.

    The output of a code is its thermometer part plus its binary part, and with the binary cells
    fixed the LSB does not depend on the order, so the INL peak is the largest sum of the two
    parts' own peaks. This gives what linearity() gives over all codes, far faster.
    """

    def __init__(self, profiles=QUADRATIC_PROFILES):
        nets = placement([slot for slot in SLOTS if slot != BINARY_SLOT])
        self.deviations = []
        self.binary_peaks = []
        for profile in profiles:
            weights = cell_weights(nets, profile)
            lsb = sum(weights.values()) / (CODES - 1)
            self.deviations.append({
                slot: sum(1 + unit_error(profile, position)
                          for quadrant in range(len(QUADRANTS))
                          for position in slot_units(slot, quadrant)) / lsb - UNITS_PER_UNARY
                for slot in SLOTS})
            binary = [sum(weights[f"L{j}"] / lsb - (1 << j) for j in range(BINARY) if code >> j & 1)
                      for code in range(1 << BINARY)]
            self.binary_peaks.append((max(binary), min(binary)))

    def peaks(self, order):
        result = []
        for deviation, (binary_high, binary_low) in zip(self.deviations, self.binary_peaks):
            level = high = low = 0.0
            for slot in order:
                level += deviation[slot]
                if level > high:
                    high = level
                elif level < low:
                    low = level
            result.append(max(high + binary_high, -(low + binary_low)))
        return result

    def key(self, order):
        peaks = self.peaks(order)
        return max(peaks), sum(peaks)


def improves(trial, current):
    """True if trial lowers the worst peak, or keeps it and lowers the sum of peaks.

    A margin of 1e-12 LSB keeps rounding from deciding a comparison.
    """
    if trial[0] < current[0] - 1e-12:
        return True
    return trial[0] <= current[0] + 1e-12 and trial[1] < current[1] - 1e-12


def greedy_order(cost, first):
    """Starts with slot first, then adds the slot that keeps the running deviations smallest."""
    remaining = [slot for slot in SLOTS if slot not in (BINARY_SLOT, first)]
    order = [first]
    running = [deviation[first] for deviation in cost.deviations]
    while remaining:
        best = min(remaining, key=lambda slot: max(abs(total + deviation[slot])
                                                   for total, deviation in zip(running, cost.deviations)))
        order.append(best)
        remaining.remove(best)
        running = [total + deviation[best] for total, deviation in zip(running, cost.deviations)]
    return order


def swap_search(cost, order):
    """Tries every pair in a fixed order and keeps each swap that improves, until a pass keeps none."""
    current = cost.key(order)
    improved = True
    while improved:
        improved = False
        for first in range(UNARY):
            for second in range(first + 1, UNARY):
                order[first], order[second] = order[second], order[first]
                trial = cost.key(order)
                if improves(trial, current):
                    current = trial
                    improved = True
                else:
                    order[first], order[second] = order[second], order[first]
    return current, order


def search_order():
    """Switching order of the 31 unary slots.

    A greedy start from each unary slot in turn is followed by the pairwise swap search, and the
    best result is kept (the earlier start on a tie). Nothing is random, so the result is
    reproducible. Single starts stop in local minima between 0.166 and 0.206 LSB, so one start
    is not enough.
    """
    cost = OrderCost()
    best = None
    for first in SLOTS:
        if first == BINARY_SLOT:
            continue
        result = swap_search(cost, greedy_order(cost, first))
        if best is None or improves(result[0], best[0]):
            best = result
    return best[1]


# ---------------------------------------------------------------- report
def main():
    try:
        nets = placement()
    except ValueError as error:
        print(f"floorplan: placement garbled: {error}")
        return 1

    start = time.process_time()
    searched = search_order()
    seconds = time.process_time() - start
    if searched != SWITCHING_ORDER:
        print("floorplan: SWITCHING_ORDER differs from what search_order() gives:")
        print(f"  committed {SWITCHING_ORDER}")
        print(f"  searched  {searched}")
        return 1
    print(f"switching order matches the search ({seconds:.1f} s CPU)")

    rows = gradient_table(nets)
    print(f"{'profile':<18}{'INL/LSB':>9}{'DNL/LSB':>9}{'INL limit':>11}  result")
    for name, inl, dnl, limit, met in rows:
        print(f"{name:<18}{inl:>9.4f}{dnl:>9.4f}{limit:>11.2f}  {'met' if met else 'MISSED'}")
    return 0 if all(row[4] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
