# ---------------------------------------------------------------------------
# test_floorplan.py  array placement, switching order and gradient INL
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import floorplan  # noqa: E402
from floorplan import (CELLS, SIDE, SLOTS, SWITCHING_ORDER, check_counts, gradient_table,  # noqa: E402
                       levels, linearity, placement)

SCRIPT = ROOT / "tools" / "floorplan.py"


def centre_outward_placement():
    """The former floor plan: U1 to U31 from the centre outward, binary cells in the outermost slot."""
    order = sorted(SLOTS, key=lambda slot: ((15 - slot[0]) ** 2 + (1 - slot[1]) ** 2, slot))
    binary_rows = [
        ["L4", "L4", "L4", "L4", "L3", "L3", "L2", "L1"],
        ["L4", "L4", "L4", "L4", "L3", "L3", "L2", "L0"],
        ["L4", "L4", "L4", "L4", "L3", "L3", "L2", "L1"],
        ["L4", "L4", "L4", "L4", "L3", "L3", "L2", "DUMMY"],
    ]
    units = []
    for quadrant in range(4):
        for index, slot in enumerate(order):
            names = [f"U{index + 1}"] * 8 if index < 31 else binary_rows[quadrant]
            units += list(zip(floorplan.slot_units(slot, quadrant), names))
    return check_counts(units)


def table(nets):
    return {name: (inl, dnl) for name, inl, dnl, _, _ in gradient_table(nets)}


# ---------------------------------------------------------------- known answers
def test_centre_outward_order_gives_the_former_figures():
    found = table(centre_outward_placement())
    assert found["quadratic y 1 %"][0] == pytest.approx(1.39, abs=0.005)
    assert found["radial 1 %"][0] == pytest.approx(0.73, abs=0.005)
    assert found["linear x 1 %"][0] == pytest.approx(0.005, abs=0.001)
    assert found["linear y 1 %"][0] == pytest.approx(0.005, abs=0.001)


@pytest.mark.parametrize("error", [0.5, -0.5])
def test_one_unit_off(error):
    # one unit of U1 carries 1 + error: the step into code 32 is the worst DNL and code 32
    # the worst INL, whatever the sign
    nets = placement()
    position = next(position for position, name in nets.items() if name == "U1")

    def profile(x, y):
        row, column = position
        return error if (x, y) == (column - floorplan.HALF, row - floorplan.HALF) else 0.0

    inl, dnl = linearity(levels(floorplan.cell_weights(nets, profile)))
    full_scale = 1023 + error
    assert inl == pytest.approx(991 * abs(error) / full_scale, rel=1e-9)
    assert dnl == pytest.approx(1022 * abs(error) / full_scale, rel=1e-9)


@pytest.mark.parametrize("outputs, inl", [
    ([0, 1.5, 2, 3], 0.5),
    ([0, 0.5, 2, 3], 0.5),
    ([0, 1.2, 1.7, 3], 0.3),
    ([0, 0.7, 2.2, 3], 0.3),
])
def test_worst_code_is_found_at_either_sign(outputs, inl):
    assert linearity(outputs)[0] == pytest.approx(inl)


@pytest.mark.parametrize("order", [SWITCHING_ORDER, SWITCHING_ORDER[::-1]])
def test_order_cost_agrees_with_all_codes(order):
    cost = floorplan.OrderCost()
    nets = placement(order)
    direct = [linearity(levels(floorplan.cell_weights(nets, profile)))[0]
              for profile in floorplan.QUADRATIC_PROFILES]
    assert cost.peaks(order) == pytest.approx(direct, abs=1e-9)


@pytest.mark.parametrize("trial, current, better", [
    ((0.20, 0.50), (0.21, 0.40), True),
    ((0.21, 0.40), (0.20, 0.50), False),
    ((0.20, 0.40), (0.20, 0.50), True),
    ((0.20, 0.50), (0.20, 0.40), False),
    ((0.20, 0.50), (0.20, 0.50), False),
])
def test_search_comparison_both_ways(trial, current, better):
    assert floorplan.improves(trial, current) is better


# ---------------------------------------------------------------- switching order
def test_committed_order_is_the_search_result():
    assert floorplan.search_order() == SWITCHING_ORDER


def test_order_meets_the_limits():
    for name, inl, _, limit, met in gradient_table(placement()):
        assert met, (name, inl, limit)


def test_four_mirrored_groups_per_unary_cell():
    nets = placement()
    for name, units in CELLS[:31]:
        positions = {position for position, net in nets.items() if net == name}
        assert {(SIDE - 1 - row, column) for row, column in positions} == positions
        assert {(row, SIDE - 1 - column) for row, column in positions} == positions


def test_small_binary_cells_are_point_symmetric():
    nets = placement()
    l1 = sorted(position for position, name in nets.items() if name == "L1")
    l0 = [position for position, name in nets.items() if name == "L0"]
    spare = [position for position, name in nets.items() if name == "DUMMY"]
    assert l1 == [(15, 15), (16, 16)]
    assert (SIDE - 1 - l0[0][0], SIDE - 1 - l0[0][1]) == spare[0]


# ---------------------------------------------------------------- garbled placements
def units():
    return list(placement().items())


def replace(pairs, index, pair):
    return pairs[:index] + [pair] + pairs[index + 1:]


def test_unit_too_many():
    pairs = units()
    index = next(i for i, (_, name) in enumerate(pairs) if name == "U8")
    with pytest.raises(ValueError, match=r"cell U7 has 33 units, expected 32"):
        check_counts(replace(pairs, index, (pairs[index][0], "U7")))


def test_unit_too_few():
    pairs = units()
    index = next(i for i, (_, name) in enumerate(pairs) if name == "L3")
    with pytest.raises(ValueError, match=r"cell L3 has 7 units, expected 8"):
        check_counts(replace(pairs, index, (pairs[index][0], "DUMMY")))


def test_position_outside_the_core():
    pairs = units()
    with pytest.raises(ValueError, match=r"position \(32, 0\) of .* lies outside the 32 x 32 core"):
        check_counts(replace(pairs, 0, ((32, 0), pairs[0][1])))


def test_duplicate_position():
    pairs = units()
    with pytest.raises(ValueError, match=r"position .* is placed twice"):
        check_counts(pairs + [pairs[5]])


def test_duplicate_slot_in_order():
    order = SWITCHING_ORDER[:30] + [SWITCHING_ORDER[0]]
    with pytest.raises(ValueError, match=r"placed twice"):
        placement(order)


def test_unknown_net():
    pairs = units()
    with pytest.raises(ValueError, match=r"unknown net U32"):
        check_counts(replace(pairs, 0, (pairs[0][0], "U32")))


# ---------------------------------------------------------------- command line
def test_script_prints_the_table_and_passes():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count(" met") == 5


def run_patched(tmp_path, old, new):
    text = SCRIPT.read_text()
    assert old in text
    patched = tmp_path / "floorplan.py"
    patched.write_text(text.replace(old, new))
    return subprocess.run([sys.executable, str(patched)], capture_output=True, text=True)


def test_script_fails_on_a_garbled_table(tmp_path):
    result = run_patched(tmp_path, "    (3, 0),  (14, 1),", "    (3, 0),  (3, 0),")
    assert result.returncode == 1
    assert "placement garbled: position (3, 0) is placed twice" in result.stdout


def test_script_fails_on_a_missed_limit(tmp_path):
    result = run_patched(tmp_path, "QUADRATIC_LIMIT = 0.25", "QUADRATIC_LIMIT = 0.10")
    assert result.returncode == 1
    assert "MISSED" in result.stdout
