# ---------------------------------------------------------------------------
# test_model_benches.py  tests of the cell, pair and agreement benches
# ---------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))

import agreement  # noqa: E402
import cells  # noqa: E402
import measure  # noqa: E402
import oplevels  # noqa: E402
import spicerun  # noqa: E402
from test_benches import run_small_deck  # noqa: E402


# ---------------------------------------------------------------- agreement codes
def test_agreement_codes_are_fixed_and_unused():
    codes = agreement.unused_codes()
    assert codes == agreement.unused_codes()
    assert len(codes) == len(set(codes)) == 64
    assert not set(codes) & (set(measure.required_codes()) | set(oplevels.HELD_OUT))
    assert all(0 < code < 1023 for code in codes)


def test_endpoint_inl_of_a_known_bow():
    levels = {code: 2.0 * code + 0.5 * np.sin(np.pi * code / 1023) for code in range(1024)}
    inl, lsb = agreement.endpoint_inl(levels, [0, 511, 1023])
    assert lsb == pytest.approx(2.0)
    assert inl == pytest.approx([0.0, 0.25 * np.sin(np.pi * 511 / 1023), 0.0])


# ---------------------------------------------------------------- pair B drive
@pytest.mark.parametrize("pair", ["A", "B"])
def test_q_levels_put_the_code_on_one_pair(pair):
    q = np.array(spicerun.q_levels(0b10001, 1.0, pair)).reshape(36, 4)
    active, idle = (q[:, :2], q[:, 2:]) if pair == "A" else (q[:, 2:], q[:, :2])
    assert not idle.any()
    assert active[31].tolist() == [1.0, 0.0] and active[32].tolist() == [0.0, 1.0]
    assert active[0].tolist() == [0.0, 1.0]


def test_static_drive_puts_every_code_on_pair_b(tmp_path):
    columns = [f"v(qs{index})" for index in range(144)]
    lines = ["VDVDD DVDD 0 1", f'.include "{ROOT}/benches/static_drive_b.inc"', "VCODE CODE 0 0"]
    table = run_small_deck(tmp_path, lines, "dc VCODE 0 1023 31", columns)
    for row, code in enumerate(range(0, 1024, 31)):
        assert [table[column][row] for column in columns] == spicerun.q_levels(code, 1.0, "B"), code


def test_pair_b_ties_each_b_latch_to_its_own_sources():
    lines = spicerun.force_resistors("B").splitlines()
    assert "RF_xdrvb_L0_mp xdut.xdrvb_L0.mp QS126 1k" in lines
    assert "RF_xdrva_L0_mpb xdut.xdrva_L0.mpb DVDD 1k" in lines


def test_pair_b_is_refused_in_a_sweep():
    with pytest.raises(spicerun.BenchError):
        spicerun.op_deck("", "x", [0, 1], 16, "100u", "", pair="B")


# ---------------------------------------------------------------- cell bench files
def test_vss_profile_missing_or_garbled_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cells, "VSS_PROFILE", tmp_path / "missing.json")
    with pytest.raises(cells.BenchError):
        cells.vss_profile()
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"cells": {"U1": "low"}}))
    monkeypatch.setattr(cells, "VSS_PROFILE", garbled)
    with pytest.raises(cells.BenchError):
        cells.vss_profile()


def cell_table(path, vdd=1.2, dvdd=1.2, edit=None):
    """A cells.dat in the layout of the deck, each cell k at (k + 1) uA plus the point's index in nA."""
    rows = []
    for index, (outp, gap, gbp, step) in enumerate(cells.point_levels(vdd, dvdd)):
        currents = [(k + 1) * 1e-6 + index * 1e-9 for k in range(len(cells.netlists.CELLS))]
        rows.append([float(index), outp, gap, gbp, 0.45 + step, 0.45, *currents])
    if edit:
        edit(rows)
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_cell_points_give_the_currents_of_each_point(tmp_path):
    cell_table(tmp_path / "cells.dat")
    currents = cells.read_points(tmp_path / "cells.dat", 1.2, 1.2)
    assert currents.shape == (len(cells.POINTS), 36)
    assert currents[:, 0] == pytest.approx([1e-6 + index * 1e-9 for index in range(len(cells.POINTS))])
    assert currents[4, 35] == pytest.approx(36e-6 + 4e-9)
    assert [pair for pair, _, _ in cells.POINTS] == ["A", "A", "A", "A", "B"]


@pytest.mark.parametrize("edit, message", [
    (lambda rows: rows.pop(), "indices"),
    (lambda rows: rows[1].__setitem__(1, 1.15), "point 1 ran OUTP"),
    (lambda rows: rows[4].__setitem__(3, 0.0), "point 4 ran OUTP, GAP, GBP"),
    (lambda rows: rows[3].__setitem__(4, 0.45), "point 3"),
])
def test_a_cell_sweep_of_wrong_length_or_level_fails(tmp_path, edit, message):
    cell_table(tmp_path / "cells.dat", edit=edit)
    with pytest.raises(cells.BenchError, match=message):
        cells.read_points(tmp_path / "cells.dat", 1.2, 1.2)


def test_a_garbled_or_missing_cell_sweep_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        cells.read_points(tmp_path / "cells.dat", 1.2, 1.2)
    cell_table(tmp_path / "cells.dat", edit=lambda rows: rows[2].__setitem__(7, float("nan")))
    with pytest.raises(measure.MeasureError, match="nan"):
        cells.read_points(tmp_path / "cells.dat", 1.2, 1.2)


def test_cell_index_sources_set_every_point(tmp_path):
    text = cells.deck("", "cells.spice", 1.2, 1.2, "100u")
    sources = text.split("* ---------------------------------------------------------------- sweep index")[1]
    sources = sources.split("* ---------------------------------------------------------------- cells")[0]
    lines = ["VBIAS VBN_BIAS 0 0.45", *sources.strip().splitlines()]
    table = run_small_deck(tmp_path, lines, f"dc VINDEX 0 {len(cells.POINTS) - 1} 1", cells.LEVEL_COLUMNS)
    for index, (outp, gap, gbp, step) in enumerate(cells.point_levels(1.2, 1.2)):
        found = [table[column][index] for column in cells.LEVEL_COLUMNS]
        assert found == pytest.approx([outp, gap, gbp, 0.45 + step, 0.45], abs=1e-9), index
